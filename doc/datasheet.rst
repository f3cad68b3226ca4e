======================================================
foyer-gain: fine-gain switched-capacitor amplifier IP
======================================================

1 Description
=============

foyer-gain is a fully differential switched-capacitor gain stage with an
intrinsic sample-and-hold for the column readout of a low-power image
sensor, in SKY130 with 1.8 V devices. It gives 0 to +3.008 dB in steps of
0.1985 to 0.2041 dB on a 4-bit code k, with the approximated-log gain

.. math::

   G(k) = \frac{87.5 + k}{87.5 - k}

at 1 MS/s from one supply of 1.62 to 1.98 V, at -20 to 85 C.

The gain is a ratio of 10 fF MIM units. Each side holds 87.5 fixed
sampling units, 72.5 fixed feedback units and 15 merged units in groups of
1, 2, 4 and 8. A group whose code bit is 1 samples the input beside the
sampling units, and a group whose bit is 0 stays in the feedback path, so
the sampling capacitance is 87.5 + k units and the feedback capacitance
87.5 - k. This merged capacitor switching needs 15 switched units a side
where separate sampling and feedback segments need 30, and a unit's
mismatch moves one step by a fraction of that unit. The half unit is a
series pair of units whose middle node is reset in the sampling phase.

The amplifier is a PMOS-input folded-cascode OTA with switched-capacitor
common-mode feedback, biased from a 5 uA bench current through a cascode
bias network. Its input common mode sits near 0.25 V, so the top-plate
switches are NMOS. The bottom-plate switches are transmission gates with
low-threshold NMOS. A non-overlapping phase generator makes the phases
from the clock, and a register of kit standard cells holds the code, so a
code may change while a sample is amplified. A power-down mode turns the
stage off between frames and in columns that are not read (section 12).

The block diagram is shown below.

::

   clk ──► phase_generator ──► p1e p1 p1d p2 (and complements) ───────┐
     │          ▲          └─► strobe (to the next stage)             │
     │          park_sample, park_amplify                             │
   pd ────► stage_control ──► standby (bias), hold (cmfb)             │
   gain[3:0] ─► (register  ─► code_driver ×4 ─► sample, share,        │
   reset_n ───►  on p1)                          feedback ────────────┤
                                                                      ▼
   inp, inn ──► capacitor_array (drawn) ──► sump, sumn ──► ota ──┬──► outp, outn
                      ▲  feedback units and bit-0 groups ────────┘       │
   ibias ──► bias ──► vbp vbpc vbnc vbn vbncm vcmtop                     │
   vocm ──► cmfb ◄── outp, outn      cmfb ──► vcmfb ──► ota ◄────────────┘

2 Ports
=======

The ports of the ``finegain`` subcircuit (cells/finegain.spice) are listed
in the next table.

=============  =========  ==================================================================
Port           Direction  Description
=============  =========  ==================================================================
vdd, vss       supply     1.62 to 1.98 V
inp, inn       input      differential input, common mode 0.9 V (0.8 to 1.0 V), full scale
                          1 Vpp/G(k) differential
outp, outn     output     common mode 0.9 V, 1 Vpp differential full scale, valid at the
                          end of the amplify phase, 1 pF sampling load a side through a
                          sampling switch at least as strong as an lvt NMOS 8/0.15 um
                          beside a PMOS 16/0.15 um
clk            input      1 MHz, high 600 ns (sampling), low 400 ns (amplify)
gain3..gain0   input      code k, gain3 the most significant bit
reset_n        input      asynchronous reset of the gain register to code 0 and of the
                          power-down synchronizer to normal operation, active low
pd             input      power-down, active high, CMOS levels, taken at the falling edges
                          of clk, may change at any point of the clock (section 12)
ibias          input      5 uA bias current into an NMOS diode
vocm           input      0.9 V output common-mode reference
strobe         output     buffered copy of the amplify phase for the next stage's sampling
                          switch, which must open as strobe falls
=============  =========  ==================================================================

3 Timing
========

The sampling phase p1 starts a few ns after clk rises and the amplify
phase p2 a few ns after clk falls. The gain register takes the gain pins
as p1 rises, so a code takes effect from the sample that starts at that
edge, and the sample being amplified or held keeps its code. The next
table gives the timing at the ports, from the phases bench at the corners
named in the clean-clone sign-off run of revision 7058db2 (schematic phase
generator and code drivers on the extracted array).

=============================================  ==================  ==============================
Parameter                                      Value               Source
=============================================  ==================  ==============================
clk rising to p1 rising (register clock)       4.1 ns (ff_hot) to  phases bench, clk_to_p1_ns
                                               7.3 ns (ss_hot)
p1e opening ahead of p1 at the falling edge    1.5 ns or more      row phase_early_lead
Sampling and amplify phases apart              2 ns or more        row phase_nonoverlap
Output short closing after strobe falls        4 ns or more        row phase_strobe_gap
Gain pins stable around the rising clk edge    from 2 ns before    from clk_to_p1_ns with the
                                               to 15 ns after      flip-flop's setup and hold
=============================================  ==================  ==============================

The gain pins may change at any other time, and the benches change them
200 ns into the amplify phase. reset_n clears the code at once. The
sample that is in its amplify phase while reset_n falls is invalid, and
the first valid sample after reset_n rises is the one whose sampling phase
starts at the next rising edge of clk.

4 Gain per code
===============

The gain of every code is listed in the next table, in dB: the ideal
G(k), the stage with the schematic array, the stage with the extracted
array, and the model at the same corner. The transistor gains are read from
the next stage's held samples of a positive and a negative input at 0.4 V
differential output. The schematic's come from ``signoff sim
signoff/finegain.toml linearity --corner tt --samples 0 --schematic``, and
the extracted array's and the model's from the model bench at tt in the
clean-clone sign-off run (``.ci/run``) of revision 7058db2.

====  =======  =========  =========  =======  =================
Code  Ideal    Schematic  Extracted  Model    Model - extracted
====  =======  =========  =========  =======  =================
0     0.00000  0.00076    0.01238    0.01273  +0.00035
1     0.19854  0.19929    0.21076    0.21101  +0.00025
2     0.39714  0.39778    0.40897    0.40934  +0.00037
3     0.59584  0.59662    0.60762    0.60778  +0.00016
4     0.79469  0.79548    0.80598    0.80638  +0.00040
5     0.99376  0.99439    1.00489    1.00518  +0.00029
6     1.19308  1.19367    1.20412    1.20425  +0.00013
7     1.39272  1.39327    1.40355    1.40363  +0.00008
8     1.59272  1.59343    1.60302    1.60339  +0.00037
9     1.79315  1.79370    1.80333    1.80356  +0.00023
10    1.99406  1.99454    2.00404    2.00421  +0.00017
11    2.19550  2.19595    2.20529    2.20540  +0.00011
12    2.39752  2.39824    2.40713    2.40717  +0.00004
13    2.60020  2.60075    2.60956    2.60959  +0.00003
14    2.80357  2.80410    2.81282    2.81272  -0.00010
15    3.00772  3.00820    3.01662    3.01661  -0.00001
====  =======  =========  =========  =======  =================

The extracted array reads about 0.012 dB above the schematic at code 0 and
0.008 dB at code 15. The summing-node wiring couples each summing node to
the other side's output, which acts as a negative feedback capacitance
(Fine-gain stage: gain-error budget, section 5). The model carries that
wiring from the extracted netlist, with finite OTA gain, settling and the
next stage's read, and agrees with the transistors within 0.0011 dB at
every code and corner. The gain curve and its deviation from the fitted
line are plotted below for the nominal run and the eight mismatch samples
at tt of the clean-clone sign-off run of revision 39b2c6e (extracted
array), with the model of that run.

.. image:: datasheet_gain.png

5 Specification
===============

The figures of the specification's rows are listed in the next table,
with the limit, the typical figure, the worst corner and the margin. They
come from the clean-clone sign-off run (``.ci/run``) of revision 43e6f37.
The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V,
85 C) and ff_hot (1.98 V, 85 C), with the kit's
high or low capacitor and resistor corners beside the slow and fast
devices. Every whole-stage figure comes from the stage with the extracted
array and the schematics of the other blocks.

=====================================  ===============  ==========  ===================  =========  ===============
Row                                    Limit            tt          Worst, corner        Margin     Source
=====================================  ===============  ==========  ===================  =========  ===============
Gain error, codes 0, 5, 10 and 15      0.1 dB           0.0127 dB   0.0155 dB, ff_hot    0.084 dB   extracted array
Output common-mode error               30 mV            0.5 mV      0.5 mV, ff_hot       29 mV      extracted array
Step linearity, 16 codes, before       0.04 dB          0.0086 dB   0.0089 dB, ss_hot    0.031 dB   extracted array
trim, 8 mismatch samples a corner      (stretch 0.02)
Settling error at 400 ns, code 15      0.05%            0.0015%     0.0127%, ss_hot      0.037%     extracted array
THD, 1 Vpp differential, code 15,      -66 dBc          -82.6 dBc   -77.2 dBc, ss_cold   11.2 dB    extracted array
156 kHz                                (stretch -70)
Input-referred noise, code 0, 85 C     300 uV rms       234 uV      257 uV, ff_hot       43 uV      extracted array,
                                       (stretch 270)                                                estimate
Phase margin, differential loop        60 deg           88.7 deg    88.3 deg, ff_hot     28 deg     extracted array
Phase margin, common-mode loop         55 deg           88.1 deg    88.1 deg, tt         33 deg     extracted array
Common-mode error after start-up       30 mV            0.5 mV      0.5 mV, ss_hot       29 mV      extracted array
Supply power, 1.8 V, 27 C              250 uW           134.9 uW    tt only              115 uW     extracted array
                                       (stretch 150)
Model against transistors, per code    0.01 dB          0.0004 dB   0.0009 dB, ss_hot    0.009 dB   model
Register and power-down bench          0                0           no corner            0          RTL, Icarus
failures
Unknown outputs after reset            0                0           no corner            0          RTL, Icarus
Flow violations                        0                0           one run              0          routed layout
Worst slack, slow corner, 5% derate    0 ns or more     0.62 ns     one run              0.62 ns    routed layout
Worst slack, fast corner, 5% derate    0 ns or more     0.13 ns     one run              0.13 ns    routed layout
=====================================  ===============  ==========  ===================  =========  ===============

The project's own rows on mismatch, crossings and the register gave the
figures in the next table, from the same run.

================================================  ===========  =========================  ===============
Row                                               Limit        Worst, corner              Source
================================================  ===========  =========================  ===============
Gain error, 8 mismatch samples at tt, ss_hot      0.1 dB       0.0144 dB, tt sample 2     extracted array
Output common-mode error, 8 mismatch samples      30 mV        8.2 mV, tt sample 7        extracted array
at tt and ss_hot
Gain error at ff_hot, supply at 1.62 V            0.1 dB       0.0140 dB                  extracted array
THD at ss_cold, input common mode 1.0 V           -66 dBc      -85.7 dBc                  extracted array
First sample after a code change, against         0.01 dB      0.0002 dB, ss_hot          extracted array
the next pair
Cycles to recover from a supply step of           3            0 at every corner          extracted array
1.62 to 1.98 V in 100 ns, and back
Step overshoot, code 15 (60 deg or more)          8.77%        -0.005%, tt                extracted array
Register, clock to code                           5 ns         1.22 ns, ss_cold           cells' layouts
                                                                                          extracted
Register, wrong codes, code kept through a        0            0 at every corner          cells' layouts
power-down                                                                                extracted
Merged groups against their side's unit           1%           0.53%, ff_hot              extracted array
Standby supply current, clock running             1 uA         0.45 uA, ff_hot            extracted array
DC current from the supplies into the inputs,     10 nA        0.34 nA, ss_hot            extracted array
mid-scale, codes 0 and 15
Glitch on a gate line while it holds              0.25 V       0.164 V, ff_hot            extracted array
Held outputs in power-down, from 0.9 V            30 mV        0.35 mV, ss_cold           extracted array
Cycles to wake from power-down, code 15           10           6 at every corner          extracted array
The same after a supply ramp with pd high         10           6 at every corner          extracted array
p1 and p2 while parked                            100 mV       0.12 mV, ss_hot            extracted array
First p1 to first p2 after power-down             590 ns       605 ns, ff_hot             extracted array
Preset released ahead of the first p2             2 ns         5.2 ns, ff_hot             extracted array
================================================  ===========  =========================  ===============


The settling of the full-scale step at tt and ss_hot and the spectrum of
the held samples at tt are plotted below, from the records of the same run
(extracted array).

.. image:: datasheet_settling.png

.. image:: datasheet_thd.png

6 Power and noise
=================

The stage draws 134.9 uW from 1.8 V at 27 C at the typical corner
(power bench, four cycles at 1 MS/s, the 5 uA bias current included, the
clean-clone sign-off run of revision 43e6f37), against the
specification's 250 uW and its stretch of 150 uW. In power-down it draws
0.195 uA at the same corner (section 12).

The input-referred noise at code 0 and 85 C is an estimate from .noise
plus kT/C, because ngspice has no periodic noise analysis. It is split as
the next table gives, from the noise bench in the clean-clone sign-off run
of revision 39b2c6e.

=========  ================  ===========  ===========  ===========
Corner     Summing node,     kT/C         Amplifier    Total
           as p1e opens
=========  ================  ===========  ===========  ===========
tt         2108 fF           164.4 uV     167.0 uV     234.4 uV
ss_cold    2497 fF           147.7 uV     157.3 uV     215.8 uV
ss_hot     2497 fF           147.7 uV     157.3 uV     215.8 uV
ff_hot     1783 fF           185.3 uV     178.5 uV     257.3 uV
=========  ================  ===========  ===========  ===========

The noise row is taken at 85 C at every corner, so ss_cold and ss_hot give
the same run.

The kT/C term is the sampled noise of the summing nodes, from their whole
capacitance as p1e opens, which the deck reads in the extracted array. The
amplifier term integrates the amplifier's, the switches' and the bias
network's noise at the output over the amplify phase, referred to the
input by the gain.

The supply rejection of the held amplify phase (psrr bench, 1 V of ripple
on vdd, worse of codes 0 and 15) and the response to a supply step
(supply_step bench, 1.62 to 1.98 V in 100 ns and back, code 15) are
listed in the next table, from the same run. The rejection is the ripple
over the output, so a larger figure is better. The differential rejection
comes from the extracted array's asymmetry, and the supply document
(Fine-gain stage: supply steps and supply rejection) gives its spread
with mismatch.

==========================================  =========  =========  =========  =========
Figure                                      tt         ss_cold    ss_hot     ff_hot
==========================================  =========  =========  =========  =========
Differential rejection, 10 kHz              69.1 dB    69.6 dB    70.5 dB    67.2 dB
Differential rejection, 1 MHz               58.0 dB    58.8 dB    57.5 dB    56.4 dB
Common-mode rejection, 10 kHz               44.2 dB    33.4 dB    40.0 dB    46.8 dB
Common-mode rejection, 1 MHz                23.1 dB    19.6 dB    21.5 dB    22.1 dB
Cycles to recover from a supply step        0          0          0          0
Common-mode error after a step              3.3 mV     3.6 mV     3.5 mV     3.7 mV
Gain error after a step                     0.0050 dB  0.0042 dB  0.0032 dB  0.0052 dB
==========================================  =========  =========  =========  =========

7 Input charge and driver
=========================

The driver of inp and inn charges the bottom plates of the sampling units
and of the groups that sample, the input gates and their wells, once a
cycle. The charge that it delivers into each input over a whole cycle
rises with the input's own level at the slope listed in the next table,
per side, from the input-charge bench (benches/input_charge.sp: 2 kOhm a
side, three settled levels a code over full scale, ``signoff sim
signoff/finegain.toml input_charge`` on revision dafc49e, extracted
array). The model's figure is the capacitor network of the same
extraction (MIM units, wiring and the wells' capacitance) as the
model_yield bench reads it (model, revision 53a9b07).

=========  ===============  ===============  ===============  ===============
Corner     Bench, code 0    Model, code 0    Bench, code 15   Model, code 15
=========  ===============  ===============  ===============  ===============
tt         2.19 pF          1.48 pF          3.16 pF          2.04 pF
ss_cold    2.30 pF          1.67 pF          3.27 pF          2.26 pF
ss_hot     2.38 pF          1.67 pF          3.37 pF          2.26 pF
ff_hot     2.06 pF          1.32 pF          2.99 pF          1.85 pF
=========  ===============  ===============  ===============  ===============

The two differ by 0.6 to 0.7 pF at code 0 and 1.1 pF at code 15, and the
model does not carry the difference. It counts capacitors, and the rest
belongs to the input gates as devices: the channel charge that each gate
leaves on its plate as it opens and the junctions of its diffusions on the
plate. The amplify phase shares the plates of side P and side N, so that
charge moves to the other side every cycle and the driver replaces it,
in proportion to the signal. A driver therefore settles about 3.2 pF a
side at code 15 and 2.2 pF at code 0 at tt.

Merged capacitor switching moves one unit a step from feedback to the
sampling side, so a capacitor-segment stage of the same unit and range
(the version 1 stage of "A 12b 50 MS/s 0.18 um CMOS ADC with highly
linear variable gain amplifier", section Proposed VGA scheme), as the
model builds it (Fine-gain stage: error and noise model, section 7),
places 0.79 pF more of capacitor network on each input at code 15 at tt
(2.83 pF against 2.04 pF), and twice the switched units. On what the
driver delivers, the merged stage's 3.16 pF stands against at least
3.95 pF for the segment stage, 20% less, and the array needs 178 units a
side against 214.

At mid-scale the mean of the two inputs' currents, which the supplies
deliver, is listed in the next table beside the difference between them
(the same runs). The row input_supply_current holds the mean within
10 nA at every corner. The mean is the junction leakage of the input
gates' diffusions and wells to the substrate. The wells of the groups in
feedback sit on vdd and reach an input's well only through the off role
switch, 0.5 um long, which leaks about 1 pA at ff_hot. The difference
flows from one input to the other through the plates and wells shared in
the amplify phase, and the drawn lines couple unequally to the two sides
(design failure note 44).

=========  ====================  ========================
Corner     Mean current, worst   Difference, worst code
           code
=========  ====================  ========================
tt         0.18 nA               27.2 nA
ss_cold    0.21 nA               29.4 nA
ss_hot     0.34 nA               26.7 nA
ff_hot     0.28 nA               28.2 nA
=========  ====================  ========================

A slow driver first costs gain, not distortion. The bottom plates start
each sampling phase at the sampled common mode, so the driver settles a
step in proportion to the signal through its own impedance into the
charge above. The worst change of the gain of codes 0, 5, 10 and 15
against the same stage driven through 2 kOhm a side is listed in the next
table, from ``make driver SWEEP_JOBS=3`` on revision 43e6f37 (function
bench, extracted array).

===========  ===========  ===========  ===========  ===========
Source       tt           ss_cold      ss_hot       ff_hot
===========  ===========  ===========  ===========  ===========
10 kOhm      0.00009 dB   0.00009 dB   0.00003 dB   0.00045 dB
14 kOhm      0.00034 dB   0.00022 dB   0.00025 dB   0.00036 dB
16 kOhm      0.00059 dB   0.00068 dB   0.00085 dB   0.00072 dB
18 kOhm      0.00148 dB   0.00192 dB   0.00236 dB   0.00123 dB
20 kOhm      0.00339 dB   0.00438 dB   0.00540 dB   0.00266 dB
===========  ===========  ===========  ===========  ===========

At 16 kOhm a side the same sweep ran the linearity and thd decks at every
corner, and the figures are listed in the next table beside the
linearity deck's own figure at 2 kOhm. Every one of the 16 codes stays
within 0.002 dB of its gain at 2 kOhm, the step linearity within
0.02 dB and THD within -70 dBc, so the driver may have a source
impedance of up to 16 kOhm a side (SIGNOFF PASS, ``python3 -m
finegain.driver``). At 18 kOhm codes 0 to 15 lose 0.0024 dB at ss_hot,
and THD alone would have allowed far more. THD falls by 4 dB at
ss_cold between 2 and 16 kOhm.

=========  ================  ================  ================  ==========
Corner     16 codes against  Step linearity,   Step linearity,   THD,
           2 kOhm            2 kOhm            16 kOhm           16 kOhm
=========  ================  ================  ================  ==========
tt         0.00058 dB        0.00826 dB        0.00804 dB        -76.9 dBc
ss_cold    0.00066 dB        0.00834 dB        0.00813 dB        -73.1 dBc
ss_hot     0.00083 dB        0.00840 dB        0.00820 dB        -77.6 dBc
ff_hot     0.00063 dB        0.00848 dB        0.00818 dB        -81.7 dBc
=========  ================  ================  ================  ==========

8 Model yield and SNDR
======================

The model draws 10,000 fixed-seed mismatch samples of every unit from the
kit's MIM mismatch and reads each draw's gain error and step linearity.
It also computes the SNDR of a coherent record of 2^14 samples at code 15
and 1 Vpp differential output, with kT/C and amplifier noise, the worst
draw's mismatch and the amplifier's transfer curve from a block run. The
figures are listed in the next table, from the model_yield bench in the
clean-clone sign-off run of revision 7058db2 (model).

=========  ==========  ===========  ==========  ===========  ===========  =========  ==============
Corner     Gain        Linearity    Stretch     Worst gain   Worst        SNDR       Segment stage,
           yield       yield        yield       error        linearity               stretch yield
=========  ==========  ===========  ==========  ===========  ===========  =========  ==============
tt         100%        100%         100%        0.0161 dB    0.0092 dB    63.2 dB    0%
ss_cold    100%        100%         100%        0.0142 dB    0.0091 dB    64.5 dB    0%
ss_hot     100%        100%         100%        0.0136 dB    0.0091 dB    63.1 dB    0%
ff_hot     100%        100%         100%        0.0181 dB    0.0092 dB    61.5 dB    0%
=========  ==========  ===========  ==========  ===========  ===========  =========  ==============

The yields are judged against 0.1 dB of gain error, 0.04 dB of step
linearity and its stretch of 0.02 dB. The project rows judge each yield's
one-sided 95% lower confidence bound from its count of passing draws
(Clopper-Pearson), against 99%. In the clean-clone sign-off run of
revision 39b2c6e every bound is 99.97% at every corner, with every draw
within each limit, and the SNDR is 63.15, 64.50, 63.07 and 61.53 dB at tt,
ss_cold, ss_hot and ff_hot (model). The
SNDR is set by noise, and the amplifier's transfer curve gives -91.6 to
-94.6 dBc of distortion in it.

The merged stage's step linearity over the draws is that of the
approximated-log gain function itself (0.0082 dB for an ideal array)
with little spread from mismatch, while the segment stage's is set by
rounding its segments to whole units. The histogram of the draws at tt
from the clean-clone sign-off run of revision 39b2c6e is plotted below
(model).

.. image:: datasheet_yield.png

9 Layout
========

The capacitor array with its switches is the drawn core, 112.0 by
187.1 um (0.021 mm2), with 356 units and 84 dummies in a common-centroid
grid (foyer-gain: fine-gain switched-capacitor amplifier, section 6). It
passes KLayout and Magic DRC and matches its schematic in netgen
(signoff/capacitor_array.toml), and every whole-stage
bench simulates its extraction. The gain register and the power-down
synchronizer are routed by the stock OpenROAD flow as a block of their
own. The other blocks are schematics with
estimated wire loads.

.. image:: capacitor_array_layout.png

10 Gain register and power-down control
=======================================

The stage's logic, stage_control, holds the gain register and the
power-down synchronizer. The register's four sky130_fd_sc_hd__dfrtp_1
flip-flops are clocked by p1. The synchronizer holds four flip-flops on
clk (three on its falling edge, one on its rising edge), an AND and an OR
gate. The flow builds a clock tree of three clkbuf_1 cells for each clock
and places two clkbuf_2 cells as hold buffers, with no port buffers,
because the ports connect to the stage's own gates. It leaves out the
kit's delay cells (design failure note 40). The netlist holds 19 cells and
302 transistors. The figures of the benches and the flow are listed in the
next table, from the clean-clone sign-off run of revision 5e7b0a4, and
the counts of checks from ``make logic`` on the same logic.

==========================  ==================================  ======================
Figure                      Value                               Source
==========================  ==================================  ======================
Register bench              0 mismatches in 53,063 checks       RTL in Icarus
                            over 10,000 cycles
Power-down bench            0 state mismatches, wrong codes,    RTL in Icarus
                            runt phases or glitches in 34,312
                            checks over 10,146 cycles, 1,274
                            entries and 1,179 exits, pd rising
                            and falling at every ns of the
                            clock (998 offsets) and 24 times
                            within 100 ps of an edge
Reset test                  0 unknown output bits               RTL in Icarus
Routing                     0 violations (routing, antenna,     routed layout
                            DRC, slew, capacitance)
Slack, slow and fast        0.62 ns and 0.13 ns, hold binding   routed layout,
corners                                                         extracted parasitics
Clock to code               0.69 ns (tt), 1.22 ns (ss_cold),    netlist, cells'
                            1.13 ns (ss_hot), 0.49 ns (ff_hot)  layouts extracted
Code through a power-down   kept, p1 parked below 75 uV, at     netlist, cells'
                            every corner                        layouts extracted
==========================  ==================================  ======================

11 Matching across a column array
=================================

A sensor holds one stage a column, so the figures that mismatch sets are
given at four standard deviations. The next table gives them from the
column run of 200 fixed-seed draws at tt and 199 at ss_hot (sweeps/column.toml
on revisions 53a9b07 and 43e6f37, extracted array, mismatch runs,
section 4), as the mean's magnitude plus four times the 95% upper
confidence bound of sigma.

===============================  ==========  ==========  ==========
Figure                           tt          ss_hot      Limit
===============================  ==========  ==========  ==========
Output common-mode error         13.7 mV     25.1 mV     30 mV
Gain error, code 0               0.021 dB    0.023 dB    0.1 dB
Gain error, code 15              0.018 dB    0.016 dB    0.1 dB
===============================  ==========  ==========  ==========

At ss_hot two draws read 33.4 and 32.5 mV of common-mode error, beyond the
30 mV that each draw must hold, and one draw found no operating point.
That row stands open (design failure note 47). At tt the worst draw is
10.8 mV.

The differential offset is column fixed-pattern noise. Its sigma is listed
in the next table from the same run. It is removed by the readout's
correlated double sampling, so no limit is set on it.

===============================  ==========  ==========
Offset sigma                     tt          ss_hot
===============================  ==========  ==========
Output, code 0                   4.06 mV     4.01 mV
Output, code 15                  4.90 mV     4.84 mV
Input-referred, code 0           4.05 mV     4.00 mV
Input-referred, code 15          3.46 mV     3.42 mV
===============================  ==========  ==========

12 Power-down
=============

An image sensor powers its column readout down between frames, and a
windowed readout powers down the columns that it does not read. Pin pd
puts the stage in power-down. It may change at any point of the clock,
because the stage takes it only at clock edges. The clock must keep
running in power-down, since the synchronizer counts its edges.

The synchronizer in stage_control (logic/power_down.sv) samples pd on the
falling edges of clk through two flip-flops. park_sample changes only just
after a falling edge, while the phase generator holds the p1 request low,
and park_amplify only just after a rising edge, while it holds the p2
request low, so no phase is ever cut short and p1, which clocks the gain
register, rises only on clk. The stage enters power-down at a rising edge
of clk, after the amplify phase in flight has ended and strobe has fallen,
so the next stage keeps the last sample. On the way out, standby ends two
falling edge before p1 is released, because the bias network takes more
than a microsecond to restart (design failure note 36). The first sampling phase after power-down then presets
the sense capacitors of the common-mode feedback as the settled loop holds
them, with the outputs on vocm and vcmfb on vbncm. The edges at which each
part moves are listed in the next table, counted from the first falling
edge of clk after pd changes.

=========================================  ==================================================
Event                                      Edge of clk
=========================================  ==================================================
pd rises                                   taken at the first falling edge
p1, p1e and p1d parked                     from the rising edge after the third falling edge
p2 and strobe parked, standby and hold up  the same rising edge, after p2 and strobe have
                                           ended
pd falls                                   taken at the first falling edge
standby down, bias restarts                second falling edge
First sampling phase, preset               rising edge after the third falling edge
hold down                                  falling edge at the end of that phase, 5 ns or
                                           more before p2 (row wake_up_preset_gap)
First sample of the next stage             rising edge after that
=========================================  ==================================================

The state of each port and internal node in power-down is listed in the
next table.

==============================  ================================================================
Node                            In power-down
==============================  ================================================================
p1, p1e, p1d, p2, strobe        low, and their complements high
Code drivers                    sample and share gates off, feedback gates on as the code sets
gain_register                   keeps its code; reset_n still clears it
ibias                           about 30 mV, the bench current led to vss
vbp                             vdd, every PMOS branch of the bias and the OTA off
vbn, vbncm                      about 30 mV, with ibias
vbnc, vbpc                      held by their diodes near 0.5 V and 1.0 V, no current
vcmtop                          vss, through its resistor
vcmfb                           on vbncm through a plain nfet_01v8, the sinks off
outp, outn                      on vocm through transmission gates
Summing nodes, bottom plates,   floating; reset in the first sampling phase
half-unit middle nodes
Input-gate wells                vdd
inp, inn                        off input gates only
clk                             reaches the synchronizer's flip-flops and the phase
                                generator's input inverters
==============================  ================================================================

Note that reset_n low also returns the synchronizer to normal operation,
as at power-on, so a stage held in reset runs. With pd high, the stage
parks again from the third falling edge after reset_n rises.

The standby current and the wake-up are listed in the next table at each
corner, from ``signoff sim signoff/finegain.toml BENCH`` on revision
a49828a (the stage with the drawn array's extraction). Standby is the
supply current in power-down with the clock running, averaged over four
clock periods from 2 us after the stage has parked, the bench current
from a source of its own. Wake-up counts clock cycles from pd falling to
the first sample at code 15 with its output common mode within 30 mV of
0.9 V and its gain, from a pair of +x and -x, within 0.1 dB of G(15), with
every later sample in the record within both. In the wake_up deck the
stage starts in power-down and pd falls 10 ns after a falling edge of
clk, the worst point of the wake-up sweep below. In the wake_up_ramp deck
pd is high through a supply ramp of 5 us from 0 V, and falls at the same
point of the clock.

======================================  ==========  ==========  ==========  ==========  ==========
Figure                                  Limit       tt          ss_cold     ss_hot      ff_hot
======================================  ==========  ==========  ==========  ==========  ==========
Standby supply current                  1 uA        0.195 uA    0.170 uA    0.177 uA    0.472 uA
Held outputs from 0.9 V                 30 mV       0.08 mV     0.18 mV     0.12 mV     0.12 mV
Wake-up                                 10 cycles   6           6           6           6
Common mode, counted sample             30 mV       1.2 mV      27.0 mV     3.0 mV      0.9 mV
Gain error, counted sample              0.1 dB      0.0087 dB   0.0089 dB   0.0080 dB   0.0097 dB
Wake-up after a supply ramp             10 cycles   6           6           6           6
Preset released ahead of p2             2 ns        6.3 ns      8.6 ns      9.0 ns      5.2 ns
======================================  ==========  ==========  ==========  ==========  ==========

At ss_cold the bias network has not quite settled when the first
sampling phase presets the common-mode loop, so the first counted sample
is 27 mV off and the next 13 mV off. The bench current of 5 uA is led to
vss with ibias at 28 to 47 mV, and the held outputs return about 1 nA to
vocm.

In normal operation the power-down devices are off. The switch from vcmfb
to vbncm is a plain nfet_01v8 1 um wide, whose drain and source differ
only by the loop's correction. An operating point of that device alone at
ff_hot, with its drain at 0.70 V and 20 to 50 mV across it, gives 1.2 pA,
most of it the drain junction, against the plan's 0.3 nA.

The supply current of each block in power-down at ff_hot is listed in
the next table, from ``make leakage`` on the same revision, which puts a
0 V meter in each block's supply (schematic blocks, drawn array
extracted).

=====================================  ===========
Block                                  ff_hot
=====================================  ===========
stage_control (clock running)          211 nA
Code drivers, four                     101 nA
Phase generator                        58 nA
Bias network                           41 nA
Common-mode feedback                   37 nA
Capacitor array                        26 nA
OTA                                    -3 nA
Total                                  472 nA
=====================================  ===========

Most of it is the logic's clock load and the subthreshold current of the
drivers' PMOS that are off in power-down, which are 0.18 um long for that
reason (design failure note 37). At tt, ss_cold and ss_hot stage_control
takes 155 to 175 nA of the 170 to 195 nA in all.

The clock point at which pd falls was swept with ``make wake_up``
(sweeps/wake_up.toml, revision a49828a, SIGNOFF PASS), the clock rising
at 5 us and falling at 5.6 us, at 5.05, 5.3, 5.595, 5.5995, 5.6005, 5.605,
5.8 and 5.995 us. Every corner gave 5 cycles for a fall up to 0.5 ns
before the falling edge and 6 cycles from 0.5 ns after it to the end of
the amplify phase, because a fall in the sampling phase is taken at the
edge that ends it. The wake_up deck puts the fall 10 ns after a falling
edge.

13 Known limits
===============

The limits known at this revision are listed below.

* Continuous integration took 44 min 36 s on 8 cores with nothing else
  running (clean clone of revision f70752c), against the 30 minutes it
  aims at. The same circuits took 52 min 59 s and 67 min 40 s in the
  clean-clone runs of revisions eaeba63 and 43e6f37, and revision 5e7b0a4,
  before the input-gate wells were shorted P to N, took 48 min 14 s. Runs
  of the same circuits on this machine kind have differed by a factor of
  1.52 in wall time and of up to 1.82 in a bench's CPU-minutes (foyer-gain:
  fine-gain switched-capacitor amplifier, section 3). The benches of the
  stage took 279 CPU-minutes, about half of them the 32 step-linearity
  runs with mismatch (8 samples at each corner, 16 codes at both input
  polarities, 33 us each), and every whole-stage run simulates the
  extracted array and the 302 transistors of the register and the
  power-down synchronizer. Four attempts are recorded.
  The THD record was halved to 35 us (5 cycles in 32 samples). The
  register's netlist lost its port buffers and its 8x clock tree (226 to
  124 transistors). Solver settings were timed on 4 us of the function
  bench at tt (KLU 24.2 s against 25.5 s, gear 28.3 s, trtol of 10 16%
  faster with the held sample 2e-5 off, device bypass no change, maximum
  steps of 20 and 50 ns 3 and 7% faster), and none was taken. The
  linearity deck lost two of its three warm-up cycles, 17% less CPU time a
  run at tt on the earlier array with each figure within 0.00006 dB, and
  KLU, which cut its factoring time on that array, did not finish at tt on
  the present one (design failure note 46). One polarity a code with
  offsets from zero-input samples was rejected, because on the records of
  5e7b0a4 it differed from the two-polarity gain by up to 0.00096 dB.
* In power-down the summing nodes, the bottom plates and the half-unit
  middle nodes float, and the first sampling phase after it resets them.
  The benches hold the stage in power-down for 3.6 to 6 us, and no run
  covers a power-down long enough for junction leakage to take those
  nodes to a rail.
* At ss_cold the first sample that wake_up counts is 27 mV from 0.9 V,
  against 30 mV, because the bias network has not quite settled at the
  preset. Beyond 30 mV the count would be one cycle more, 7 against 10.
* reset_n low returns the synchronizer to normal operation, so a stage
  held in reset draws its full current whatever pd is.
* The input gates' junctions are forward-biased for about 1 ns at the
  phase edges: up to 160 mV between an input and its side's well at
  ss_cold as p1 rises (code 0, full scale, input common mode 0.8 V,
  ``make input_range`` on revision 53a9b07), and 326 to 461 mV between a
  side's well and group 0's well as p1 falls at code 15 (thd deck of the
  clean-clone run of 43e6f37). Through the amplify phase every junction is
  reverse-biased by 0.29 V or more. The current moves charge between an
  input and a floating well, and it stands open on the pending list
  (design failure note 45).
* The two inputs' currents differ by up to 27 nA at mid-scale, from one
  input to the other through the shared bottom plates and wells (design
  failure note 44), an input offset current that gives 54 uV across
  2 kOhm.
* The p1e lead is 1.631 ns at the crossing ff_cold_high (fast, 1.98 V,
  -20 C) against the 1.5 ns of its row, 0.13 ns of margin (crossings
  record, revision 53a9b07).
* The amplifier, common-mode feedback, bias, phase generator and code
  drivers are schematics with estimated wire loads. Only the capacitor
  array is drawn and extracted.
* Noise is an estimate from .noise plus kT/C.
* The next stage in the benches is a model of a bottom-plate sampler with
  1 pF a side. Its read term (about 0.0045 dB) belongs to that model and
  is carried by the stage's model, not by the stage. Its sampling switch
  is an lvt NMOS 8/0.15 um beside a PMOS 16/0.15 um. A standard-Vt gate
  of half that width is nearly off near 0.9 V at ss_cold and leaves THD
  failing the specification's -66 dBc there (thd deck at ss_cold with
  that gate in a copy of the next stage, revision eaeba63, extracted
  array).
* The fast Liberty corner of the register's flow is at 1.95 V, 30 mV
  below the stage's 1.98 V, which the 5% derate is taken to cover.
* The output common mode overshoots on an instant supply step (Fine-gain
  stage: design failures and fixes, note 17). The row supply_step_recovery
  covers a step of 1.62 to 1.98 V in 100 ns while the stage runs, and no
  row covers an instant step.
