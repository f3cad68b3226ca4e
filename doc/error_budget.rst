=======================================
Fine-gain stage: gain-error budget
=======================================

1 Gain function
===============

The stage gives G(k) = (87.5 + k)/(87.5 - k) for the static code k. The
sampling capacitance is Cs = 87.5 + k units and the feedback capacitance
Cf = 87.5 - k units of 10 fF, because merged capacitor switching moves the
bit-1 groups of the 15 merged units from feedback to sampling. Over 16 codes
the gain runs from 0 dB to +3.008 dB, and the exact function itself lies
within 0.0082 dB of its least-squares line in dB.

Two specification rows bound the gain. The function rows allow 0.1 dB of
absolute gain error at codes 0, 5, 10 and 15. The step linearity row allows
0.04 dB of deviation of all 16 codes from their own fitted line, before trim,
which removes any error that is linear in k (a gain offset or a slope).

2 Contributions
===============

The contributions below were computed by ``python3 doc/error_budget.py``
(analysis with closed-form expressions, and 20,000 Monte Carlo draws of unit
mismatch with seed 1). They are not transistor results. A contribution's
line deviation is the deviation of its own error in dB from a straight line,
so the parts add at worst.

===================================  ===============  =================  ===========
Contributor                          Gain error (dB)  Line dev. (dB)     Budget (dB)
===================================  ===============  =================  ===========
Gain function against its line       0                0.0082             0.0082
Unit mismatch, worst of 20,000       0.0088           0.0022             0.003
Finite OTA gain, 70 dB               0.0070           below 0.0001       0.002
Incomplete settling, 0.05% at k=15   0.0043           0.0005             0.002
Parasitics (half-unit middle node)   0.0004           below 0.0001       0.010
Charge injection                     offset only      0                  0.004
Margin                                                                   0.011
Total                                                                    0.040
===================================  ===============  =================  ===========

The unit mismatch is the kit's MIM figure of 0.47% over the square root of
the area, which is 0.21% for a 2.09 um unit. A group of N units is one kit
instance with ``m=N mult=N``, which draws the spread of N units once.

Finite OTA gain lowers every gain by 1/(beta A). The feedback factor beta
falls from 0.47 at code 0 to 0.39 at code 15 with about 100 fF on each
summing node, so the error grows with k, but almost linearly, and the line
fit removes nearly all of it. The drawn array puts about 370 fF on each
summing node at ss_hot, amplifier input included, and beta at code 15 is
then 0.369 (section 6), which leaves the line fit's argument unchanged. The same holds for incomplete settling, whose
error shrinks as beta grows.

Parasitic capacitance on the summing nodes changes beta only. Bottom-plate
parasitics of the sampling units are driven by the input in the sampling
phase and meet at the input common mode in the amplify phase, so they move
no signal charge. Bottom-plate parasitics of the feedback units load the
outputs. The middle node of a half unit does enter the gain, because its
capacitance to substrate shrinks the series pair. Both half units shrink
alike, which moves the centre of the gain function from 87.5 by a
fraction of a unit and gives a smooth, nearly linear error.

The top-plate switches open first, on p1e, with the summing nodes at
vcmtop whatever the input. Their charge therefore does not depend on the
signal or the code, and it appears as an output offset, which the benches
cancel by reading each code at a positive and a negative input.

3 Absolute gain error
=====================

The function rows are 25 times looser than the sum of the contributions
above (about 0.02 dB), so the absolute gain is set by the capacitor ratio
and the OTA gain, and the budget leaves room for the extracted layout's
parasitics. The function bench adds a term of its own, from the next stage's
sampling, which section 4 gives.

4 Gain read through the next stage
==================================

The function bench reads each gain from the next stage's held samples, the
voltage across its 1 pF sampling capacitors 20 ns after the amplify phase.
The held sample is not exactly the stage's output. With the next stage's
first bottom-plate switch (8/0.15 um) it was 0.10% larger at tt, which
added about 0.009 dB to every code and was the whole gain offset seen at
code 0, where the capacitor ratio is exactly 1. With the 1/0.15 um switch
now used the term is 0.0042 to 0.0053 dB at every corner.

4.1 Mechanism
-------------

The next stage opens its bottom-plate switch as strobe falls and its
top-plate transmission gate (lvt NMOS 8/0.15 um, PMOS 16/0.15 um) about
1.2 ns later. Once both are open, the two plates see only the junction and
overlap capacitance of the switches. The channel charge that the
transmission gate releases as it opens depends on the output level, and it
lifts the floating pair by about +90 mV on the high side and -110 mV on the
low side. The drain capacitance of the bottom-plate switch turns part of
that lift into a change of the voltage across the capacitor, in the
direction of the signal. With the 8 um switch the ratio of the two steps
put that capacitance near 7 fF. A smaller step of the opposite sign occurs
at the bottom-plate edge itself, which the stage's own p2 edge follows by
about 0.1 ns. That step also vanishes when the transmission gate is made
ideal, and its cause was not isolated further.

The differential sample at code 0 moved as listed in the next table (8 um
switch, the odd part of a positive and a negative step, 0.4 V differential
output).

=======================================  ==============  ==================
Instant                                  Sample (mV)     Against output
=======================================  ==============  ==================
Before strobe (output 399.824 mV)        399.824         0
Bottom-plate switch open                 398.823         -0.25%
Transmission gate open, as read          400.259         +0.109%
=======================================  ==============  ==================

4.2 Runs
--------

The runs below are the function bench at tt on the schematic with the 8 um
bottom-plate switch, and copies of it in which the next stage's switches
were replaced by ideal ngspice switches (500 Ohm for the gate, 50 Ohm for
the bottom-plate switch, no charge and no junction). The stage itself is
the same in every run. The gain errors against G(k) are listed in the next
table, in dB. The stage's output is read 2 ns before the end of the amplify
phase.

=========================================  =========  =========  =========  =========
Run                                        Code 0     Code 5     Code 10    Code 15
=========================================  =========  =========  =========  =========
Function bench, held sample                +0.00562   +0.00412   +0.00468   +0.00418
Function bench, stage output               -0.00386   -0.00396   -0.00414   -0.00433
Ideal transmission gate, held sample       -0.00368   -0.00381   -0.00396   -0.00415
Ideal bottom-plate switch, held sample     -0.00472   -0.00481   -0.00496   -0.00516
Both ideal, held sample                    -0.00388   -0.00402   -0.00415   -0.00434
=========================================  =========  =========  =========  =========

With an ideal transmission gate the held sample lies within 0.0002 dB of the
output at every code, and code 0 reads -0.0037 dB. The stage's output alone
agrees with finite OTA gain within 0.0002 dB (section 4.3), so no other
mechanism of that size is left in the stage.

The same mechanism set the third harmonic of the held samples at ss_hot,
which a 1 um switch moved from -67.3 to -80.7 dBc (thd bench). The function
bench with the present stage (OTA with a 28 uA tail and 0.2 pF output
load, 1 um bottom-plate switch) on the schematic array gives the errors
listed in the next table, in dB, from the held sample and from the stage's
output in the same run. The extracted array reads about 0.012 dB higher
at every code in the clean-clone sign-off run, and its read term was not
taken apart in the same way.

=========  ========================  ========================  ===============
Corner     Held, codes 0 and 15      Output, codes 0 and 15    Read, range
=========  ========================  ========================  ===============
tt         +0.00092, +0.00067        -0.00327, -0.00378        0.0042 to 0.0045
ss_cold    +0.00140, +0.00118        -0.00294, -0.00322        0.0043 to 0.0044
ss_hot     +0.00151, +0.00096        -0.00349, -0.00403        0.0050
ff_hot     +0.00132, +0.00079        -0.00395, -0.00440        0.0051 to 0.0053
=========  ========================  ========================  ===============

4.3 Form for the model
----------------------

The gain that the function bench reads at code k is, to within 0.0007 dB at
the four codes above (8 um switch, tt),

.. math::

   G_{read}(k) = \frac{87.5 + k}{87.5 - k}
                 \left(1 - \frac{175 + p}{(87.5 - k)\,A}\right)(1 + \varepsilon)

where the middle factor is finite OTA gain with the feedback factor
(87.5 - k)/(175 + p), and the last is the next stage's read. The values at
tt with the 8 um switch are given in the next table.

=========  ==========  ================================================
Symbol     Value       Source
=========  ==========  ================================================
A          4930        ota bench, 73.8 dB at +/-0.25 V a side, tt
p          10 units    summing-node capacitance, 100 fF, estimate
epsilon    1.0e-3      function bench, held sample against output, tt
=========  ==========  ================================================

With the 1 um switch, epsilon is 0.49e-3 at tt, 0.50e-3 at ss_cold,
0.58e-3 at ss_hot and 0.60e-3 at ff_hot (the mean read term of the last
table), and it differs by at most 0.00015 dB between codes. The read term
belongs to the testbench's model of the next stage, not to the stage, and a
real next stage that transfers the charge of its bottom plate would see a
different term. It is about half of the specification's limit of 0.01 dB on
the model's agreement per code, so the model must carry it per corner. It
was measured at 0.4 V differential output only.

5 Gain offset of the extracted array
====================================

The extracted array reads 0.0115 dB above the schematic at code 0 and
0.0082 dB above it at code 15 at tt. These differences take the
schematic's held-sample errors of section 4.2 and the extracted array's
from the clean-clone sign-off run (function bench).

The offset is the capacitance of the summing-node wiring to the other
side's plates, as the merged extraction (``make extraction``) gives it.
Each summing node couples to the other side's output (1.49 fF from sump to
outn and 1.76 fF from sumn to outp). That output moves against the node's
own output in the amplify phase, so the coupling acts as a negative
feedback capacitance and shrinks Cf. The same wiring couples each summing
node to the other side's bottom plates (0.82 and 0.71 fF), which take away
sampled charge. The plate edges add about 0.58 fF to each fixed unit and
0.55 fF to each group unit, so the groups, which sit in feedback at low
codes, tilt the ratio. The middle nodes of the half units carry about
4.5 fF each to fixed nets, which shrinks both half units alike.

5.1 Form for the model
----------------------

With the wiring read from the extracted netlist, each side's sampled and
feedback capacitances are

.. math::

   C_s(k) = n_s(k)\,C_u + F_s(k) - X_s(k) + h_s, \qquad
   C_f(k) = n_f(k)\,C_u + F_f(k) - X_f(k) + h_f

where n_s and n_f are the whole units on each side, F the fringe from the
summing node to its own plates, X the coupling from the summing node to the
other side's plates, and h the half unit,

.. math::

   h = \frac{(C_u + f_{low})(C_u + f_{high})}{2 C_u + f_{low} + f_{high} + c_m}

with f the wiring beside its two units and c_m the rest of its middle
node's capacitance. The stage's gain with an ideal amplifier is then
C_s/C_f for equal sides. The model keeps the two sides apart (Fine-gain
stage: error and noise model, section 2).

5.2 Contributions
-----------------

The contribution of each kind of wiring, alone on the schematic's units,
is listed in the next table. The figures come from the model bench,
``signoff sim signoff/finegain.toml model --corner tt``, on the extracted
array (model).

================================================  ===========  ===========
Wiring                                            Code 0 (dB)  Code 15 (dB)
================================================  ===========  ===========
Summing node to the other side's output           +0.01610     +0.01944
Summing node to the other side's bottom plates    -0.00721     -0.00675
Plate-edge fringe to the own plates               +0.00291     -0.00508
Middle nodes of the half units                    +0.00038     +0.00165
All together                                      +0.01168     +0.00847
================================================  ===========  ===========

The total lies within 0.0003 dB of the difference that the transistors
read, so no other mechanism of that size is left in the array.

6 Settling on the extracted array
=================================

The settling bench reads 0.0114% at ss_hot with the extracted array and
0.0023% with the schematic array, both well inside the 0.05% limit. The
difference is the time constant of the linear settling, 37.8 ns against
32.0 ns, which the drawn array's wiring sets through a lower feedback
factor and a larger output load. It is no fault, and the circuit is not
changed.

6.1 Runs
--------

The figures below come from ``signoff sim signoff/finegain.toml settling
--corner ss_hot`` on the stage of revision f5cbefb, with the extracted
array and again with ``--schematic``. Copies of the bench that also saved
the summing nodes and the amplifier's bias, tail and folding nodes gave the
same errors (0.01135% and 0.00226%), and their waveforms are the source of
the time constants. A copy of the extracted run at reltol=1e-5 read
0.01140%, so the figure is not the simulator's error. The summing-node capacitance is the noise bench's
total_ff at ss_hot on each array, the transconductance is the ota bench's
at ss_hot (199.9 uS), and the wiring is the merged extraction's (``make
extraction``). The waveform figures take each phase's output 397 ns after
clk falls against the output at the end of the 5 us phase with the same
input. The figures of the negative step, the worse of the two, are listed
in the next table.

=============================================  ==========  ==========
Quantity                                       Schematic   Extracted
=============================================  ==========  ==========
Settling error, bench                          0.00226%    0.01135%
Time constant, 2% to 0.05% of error            32.0 ns     37.8 ns
Slew rate 20 to 40 ns into the phase, diff.    11.0 V/us   9.7 V/us
Error 100 ns into the phase                    21.5%       28.1%
Summing-node capacitance, differential         2268 fF     2497 fF
Feedback capacitance                           881.5 fF    922.1 fF
Feedback factor at code 15                     0.389       0.369
Load, time constant x factor x gm              2.49 pF     2.79 pF
Fitted exponential at the start of the phase   491%        399%
Fitted exponential at the read                 0.0020%     0.0109%
=============================================  ==========  ==========

6.2 Feedback factor
-------------------

The extracted netlist adds 229 fF to each summing node for a differential
step, which equals the growth of the noise bench's summing-node
capacitance from one array to the other (229.1 fF). The largest parts are 64 to
69 fF to vss, 24.3 fF to the other summing node (which counts twice for a
differential step), 51 fF of plate-edge fringe to the node's own bottom
plates, 42 fF to its own output, and 17 fF to the group lines, vcmtop, the
middle nodes and the phase lines. The fringe to the own output also adds
to the feedback capacitance. With 12.16 fF units at ss_hot the feedback
factor at code 15 falls from 881.5/2268 = 0.389 to 922.1/2497 = 0.369,
which lengthens the time constant by 5.3%. The coupling of each summing
node to the other side's output (1.49 and 1.76 fF) takes 0.2% off the
feedback factor, which matters for the gain (section 5) and not for the
settling.

6.3 Output load
---------------

For a differential step the extracted array adds about 300 fF to each
output. The largest parts are 72 to 75 fF to the own bottom plates, 57 to
60 fF to vss, 36.6 fF to the other output (counted twice), 60 to 70 fF
to the group lines and the other side's bottom plates, and 25 to 35 fF to
vdd and the phase lines, all of which sit at a fixed level for a
differential step in the amplify phase. The feedback network's share of
the load, C_F(1 - beta), grows by 43 fF, so the netlist adds 341 fF. The
time constants with the feedback factors and the ota bench's
transconductance imply 302 fF. Taken from the netlist, the 341 fF predict
38.3 ns for the extracted array against the 37.8 ns measured, so the
feedback factor (5.3%) and the load (12%) account for the whole change of
the time constant.

6.4 Slewing and the bench's own step
------------------------------------

Over the first 60 to 80 ns of the phase the amplifier slews (the output
moves slower than the linear settling would move it), at 9.7 V/us on the
extracted array and 11.0 V/us on the schematic, the same ratio as the
loads. The extracted array is left with 1.3 times the error at 100 ns.
From there to the read the error falls by exp(297/37.8) on the extracted
array and by exp(297/32.0) on the schematic, a ratio of 4.2, and the two
factors give 5.4 against the bench's 5.0. The exponential fitted between
2% and 0.05% of error, taken back to the start of the phase and forward to
the read, gives 0.0109% and 0.0020%, within 4% and 12% of the bench.

The bench's normal step is larger than a full-scale step. As strobe rises,
the next stage joins its 1 pF, which still holds the previous sample, to
the output. The negative normal step follows the positive 5 us phase, so
its fitted exponential starts at 399% against 121% for the 5 us phase
that follows a sample of its own sign, and the 5 us phase reads 0.0039%
at the same instant. vbp moves by 0.2 mV in the first 100 ns and by less
than 0.01 mV after 150 ns, and the output of the 5 us phase lies within
0.001% of its final value from 500 ns on, so no slow part of the settling
reaches the read.
