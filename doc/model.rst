======================================
Fine-gain stage: error and noise model
======================================

1 Model
=======

The model gives the gain of every code and the noise of the stage from the
charge balance of the merged array, the amplifier's transfer curve and its
settling. It is the Python package gainmodel (numpy). Its parameters come
from the netlists and from block runs in ngspice at the corner that
sign-off gives, never from a table of figures. The kit gives the unit's
capacitance and its mismatch.

Two command benches of the sign-off configuration run it, as listed in the
next table. Both run their block decks (benches/model) one after the other
on one thread.

============  ==================================================  ===========================================
Bench         Runs                                                Figures
============  ==================================================  ===========================================
model         OTA, noise and next-stage decks, then the whole     gain_difference_db, model and transistor
              stage at every code (benches/linearity.sp)          gain per code, error terms at codes 0 and 15
model_yield   OTA, noise and next-stage decks                     yields over 10,000 draws, SNDR, segment
                                                                  stage comparison
============  ==================================================  ===========================================

2 Gain per code
===============

The gain of code k is the product of four terms,

.. math::

   G(k) = G_C(k)\,\frac{1}{1 + 1/(\beta(k) A)}\,\bigl(1 - \varepsilon_s(k)\bigr)\,\bigl(1 + \varepsilon_r(k)\bigr)

which are the capacitor network with an ideal amplifier, finite amplifier
gain, incomplete settling and the next stage's read.

2.1 Capacitor network
---------------------

In the amplify phase each sampled element j (the fixed sampling units with
their half unit, and each group whose bit is 1) shares its charge with its
twin on the other side through the share switch. Each pair therefore
delivers the series value of its two sides,

.. math::

   G_C(k) = \sum_j \frac{a_{j,P}\,a_{j,N}}{a_{j,P} + a_{j,N}}
            \left(\frac{1}{C_{f,P}(k)} + \frac{1}{C_{f,N}(k)}\right),
   \qquad a_j = n_j C_u (1 + \delta_j) + F_j - X_j

where n_j is the element's count of units, delta_j its relative error in a
mismatch draw, F_j the wiring from the summing node to its plate and X_j
the wiring from the summing node to the other side's plate. Cf holds the
fixed feedback units, the half unit and the groups whose bit is 0, with
the coupling to the other side's output subtracted. The half units and the
wiring terms are those of the error budget (Fine-gain stage: gain-error
budget, section 5). For equal sides G_C is Cs/Cf, and for an ideal array
it is (87.5 + k)/(87.5 - k) exactly.

2.2 Finite gain
---------------

The feedback factor is beta(k) = Cf(k)/C_sum, where C_sum is all the
capacitance of a summing node against a differential signal: the array
with its wiring, the other summing node counted twice, the amplifier's
input and the top-level wire load. A is the secant gain of the
amplifier's transfer curve between plus and minus the bench's output
amplitude (0.4 V differential).

2.3 Settling
------------

Each output drives C_L(k), the fixed load (amplifier, common-mode feedback
in the amplify phase, next stage, wiring) and the feedback network's
series value Cf (C_sum - Cf)/C_sum. The time constant and slew rate are

.. math::

   \tau(k) = \frac{C_L(k)}{\beta(k)\,g_m}, \qquad S(k) = \frac{2 I_{slew}}{C_L(k)}

with g_m the transconductance that gives the OTA run's closed-loop time
constant on its own test network. A step V of the differential output
slews until S tau is left, then settles linearly, so at the end of the
amplify window T

.. math::

   \varepsilon_s = \frac{\min(V, S\tau)}{V}\,
                   \exp\!\left(-\frac{T - t_{slew}}{\tau}\right), \qquad
   t_{slew} = \frac{\max(V - S\tau, 0)}{S}

Every amplify phase starts from shorted outputs, so V is the whole output.

2.4 Next stage's read
---------------------

The benches read the held sample of the next stage, which is
(1 + epsilon_r) times the stage's output (Fine-gain stage: gain-error
budget, section 4). The next-stage run gives epsilon_r at codes 0 and 15,
driven through the stage's closed-loop output resistance 1/(beta g_m) and
from its output capacitance, and the model takes it linear in k between
them. The term belongs to the testbench, so the yields and the SNDR leave
it out.

3 Noise and SNDR
================

The kT/C held on both summing nodes as p1e opens is, at the input,

.. math::

   v_{ktc}^2 = \frac{2 k T\,C_{sum,p1}}{C_s^2}

with C_sum,p1 from the noise run. The amplifier's noise in the amplify
phase (amplifier, switches and bias) is the noise run's .noise at the
output at codes 0 and 15. Both are estimates from .noise plus kT/C,
because ngspice has no periodic noise analysis.

The SNDR is that of a coherent record of 2^14 samples with 1021 sine
cycles at code 15 and 1 Vpp differential output, on the draw with the
worst step linearity. Each sample is the input with its kT/C, passed
through the charge balance

.. math::

   v + \frac{e(v)}{\beta} = G_C\,v_{in}

where e(v) is the amplifier's error voltage, a polynomial of degree 5
fitted to its transfer curve. It then loses its settling error at its own
level and gains the amplifier's noise. The noise generators use the fixed
seed 1. The SNDR counts every bin but DC and the signal.

4 Mismatch
==========

The unit's relative sigma is that of the kit's model of
sky130_fd_pr__cap_mim_m3_1 in
$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice,

.. math::

   \sigma_u = \frac{m_f\,\mathrm{sw\_mm\_cmim}}{\sqrt{(w + d_w)(l + d_w)}}

with sw_mm_cmim from models_global.spice, d_w (sw_cap_mim_dw) from the
corner's capacitor parameters and m_f the header's mismatch_factor. Every
unit gets its own draw, and an element's error is the mean of its units'
errors, which has the spread that the kit gives a group of N units drawn
with m=N mult=N. The 10,000 draws use numpy's default generator with the
fixed seed 1.

A draw's gain error is the largest distance of 20 log(G(k)/G_ideal(k))
from zero over the 16 codes, and its step linearity the largest deviation of the 16 codes
from their least-squares line in dB. The yields count the draws within
0.1 dB, 0.04 dB and the stretch of 0.02 dB, each with the stage's own gain
at 0.4 V differential output.

Beside each yield the model states its one-sided 95% lower confidence
bound from the count of passing draws (Clopper-Pearson, scipy.stats.beta):
the yield at which passing at least that many of the 10,000 draws has a
chance of 5%. It is printed rounded down to 0.01% as gain_yield_lower_pct,
linearity_yield_lower_pct and linearity_stretch_yield_lower_pct, and the
project rows judge it against their 99%. With every draw passing it is
0.05^(1/10,000), 99.97%, and with none passing 0%.

5 Parameters
============

The parameters and their sources are listed in the next table, with their
values at tt from the model run of section 6.

==========================  ==============  ============================================================
Parameter                   tt              Source
==========================  ==============  ============================================================
Unit C_u                    10.035 fF       kit MIM model at the corner, w and l of the array netlist
Unit sigma                  0.210%          kit, sw_mm_cmim and sw_cap_mim_dw
Wiring F, X, half units     see source      extracted array ($SIGNOFF_NETLIST), gain-error budget 5.2
C_sum                       2100 fF         array netlist, OTA input (OTA run) and top-level wire load
A                           76.13 dB        OTA run, transfer curve (23 points from -0.55 to 0.55 V)
g_m                         244 uS          OTA run, closed-loop time constant (small-signal 230 uS)
I_slew                      13.96 uA        OTA run, outputs held and the input pair steered
beta, codes 0 and 15        0.441, 0.366    array netlist and C_sum
C_L, codes 0 and 15         2660, 2312 fF   OTA run (output), cmfb and next-stage netlists, array netlist
tau, codes 0 and 15         24.7, 25.9 ns   from the rows above
T                           393.3 ns        next-stage run, p2 closing to strobe falling
epsilon_r                   475 ppm         next-stage run, held sample at 0.4 V differential
C_sum,p1                    2114.5 fF       noise run, differential current into the summing nodes
Amplifier noise, code 15    178.5 uV rms    noise run, .noise at the output
==========================  ==============  ============================================================

6 Results
=========

6.1 Agreement with the transistors
----------------------------------

The model's gain against the whole stage on transistors is listed in the
next table, from the model bench in the clean-clone sign-off run of
revision 7058db2, with the CPU time that the bench printed while eight
runs shared the machine. The transistor gains come from the
extracted array with the schematics of the other blocks, and the model's
from the same corner's block runs. The limit is the specification's 0.01
dB at every code.

=========  ======================  ===========  =================  ===============
Corner     Largest difference      Worst code   Code 0, model /    CPU time
                                                transistors (dB)
=========  ======================  ===========  =================  ===============
tt         0.00040 dB              4            0.01273 / 0.01238  502 s
ss_cold    0.00047 dB              0            0.01124 / 0.01077  553 s
ss_hot     0.00103 dB              8            0.01130 / 0.01056  499 s
ff_hot     0.00037 dB              7            0.01531 / 0.01503  505 s
=========  ======================  ===========  =================  ===============

The model's terms at tt are listed in the next table, from the same run.

=====================  ===========  ===========
Term                   Code 0       Code 15
=====================  ===========  ===========
Capacitor network      +0.01168 dB  +0.00847 dB
Finite gain            -0.00307 dB  -0.00371 dB
Settling               0.13 ppm     0.26 ppm
Next stage's read      +0.00412 dB  +0.00413 dB
=====================  ===========  ===========

At ss_hot the model reads 0.0006 to 0.0010 dB above the transistors at
every code. Its settling error there is 9 ppm at code 15, where the
settling bench reads 0.0114% for a full-scale step, so incomplete settling
that the single-pole form misses is the likely rest. That was not run
apart.

6.2 Yields and SNDR
-------------------

The figures of the model over 10,000 mismatch draws are listed in the next
table. Each line is one ``signoff sim signoff/finegain.toml model_yield
--corner CORNER`` on the extracted array (model), and the clean-clone
sign-off run of revision 7058db2 gave the same figures.

=========  ===========  ===========  ===========  ===========  ===========  ===========  ========
Corner     Gain yield   Linearity    Stretch      Worst gain   Worst        SNDR         CPU time
                        yield        yield        error        linearity
=========  ===========  ===========  ===========  ===========  ===========  ===========  ========
tt         100%         100%         100%         0.01606 dB   0.00916 dB   63.15 dB     30 s
ss_cold    100%         100%         100%         0.01415 dB   0.00913 dB   64.49 dB     38 s
ss_hot     100%         100%         100%         0.01361 dB   0.00914 dB   63.06 dB     30 s
ff_hot     100%         100%         100%         0.01814 dB   0.00919 dB   61.52 dB     30 s
=========  ===========  ===========  ===========  ===========  ===========  ===========  ========

The run ``signoff sim signoff/finegain.toml model_yield --corner tt`` of
revision f2bbc3c, which prints the lower bounds, gave the figures of the tt
line again, with all 10,000 draws within each of the three limits and so
a lower bound of 99.97% on each yield (model).

The gain function alone lies 0.0082 dB from its line, and the median draw
reads 0.0082 dB at every corner, so mismatch adds at most 0.001 dB. The
SNDR is set by noise. The amplifier's transfer curve gives a THD of -91.6
to -94.6 dBc, and at ff_hot the noise at code 15 is 148 uV rms of kT/C at the
input and 214 uV rms of amplifier noise at the output.

7 Capacitor-segment stage
=========================

The merged stage is compared with the capacitor-segment stage of "A 12b 50
MS/s 0.18 um CMOS ADC with highly linear variable gain amplifier" (section
Proposed VGA scheme, version 1). There, code k puts segments C0 to Ck on
the input, all segments go to signal ground in the amplify phase, and the
gain is their sum over a fixed CF. The model builds it of the same 10 fF
unit for the same gains, with the assumptions below.

* CF is 87 units and a series half unit with the 15 merged units, which is
  the merged stage's feedback at code 0.
* C0 is the merged stage's fixed sampling capacitance, 87 units and a
  series half unit.
* C1 to C15 are whole units (2 or 3 each, 36 in all), chosen so that C0 to
  Ck make 87.5 G(k) rounded to a whole unit.
* The two stages are the same at code 0, unit for unit, and share each
  draw's unit errors there. The segments take further units of the draw.
* Each segment unit loads the driver as a merged group unit does in the
  drawn array.

The figures of the two stages are listed in the next table, from the
model_yield runs of section 6.2 at tt and ff_hot (model).

=============================================  ==========  ==========  ==========  ==========
Figure                                         Merged, tt  Segment,    Merged,     Segment,
                                                           tt          ff_hot      ff_hot
=============================================  ==========  ==========  ==========  ==========
Units a side, series pairs counted as two      178         214         178         214
Step-linearity yield, 0.04 dB                  100%        100%        100%        100%
Step-linearity yield, 0.02 dB                  100%        0%          100%        0%
Worst step linearity over the draws            0.00916 dB  0.03550 dB  0.00919 dB  0.03553 dB
Sampling capacitance on each side, code 0      1301 fF     1301 fF     1138 fF     1138 fF
Sampling capacitance on each side, code 15     1777 fF     2443 fF     1587 fF     2214 fF
=============================================  ==========  ==========  ==========  ==========

The segment stage's deviation of 0.0347 dB is that of its segments rounded
to whole units, and mismatch adds little to it. The merged stage moves one
unit a step from feedback to sampling, so its gains are exact ratios of
whole units, and at code 15 the driver sees 27% less capacitance. The
sampling capacitance counts the MIM units and the extracted wiring of the
input, bottom plates and groups, with the other side counted twice. The
switches' junctions are left out.
