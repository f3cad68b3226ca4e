=======================================
Fine-gain stage: harmonic distortion
=======================================

1 Measurement
=============

The thd bench drives the stage at code 15 with a coherent sine of 5 cycles
in 32 samples at 1 MS/s (156.25 kHz), 1 Vpp differential at the output, and
takes 32 samples after 3 start cycles. The THD figure sums harmonics 2 to 9
of the next stage's held samples, read 20 ns after the amplify phase. The
bench's post command also lists harmonics 2 to 5 of the held samples and,
from the same record, the THD and harmonics 2 to 5 of the stage's own
outputs 2 ns before the end of the amplify phase. A harmonic that the
outputs carry is made by the stage, and one that only the held samples
carry is added by the next stage's sampling model.

The specification's limit is -66 dBc at every corner, and the project's
stretch row thd_stretch asks for -70 dBc. Every figure below is in dBc at
an input common mode of 0.9 V unless its row says otherwise. It comes from
the stage with the extracted capacitor array (``make extraction``), the
gate-level register in transistors and the schematics of the other blocks,
run with ``signoff sim signoff/finegain.toml thd --corner CORNER --samples
0``. A run named as a copy used a copy of a bench deck outside the project,
changed as its row says, and was not committed.

2 Before the change
===================

At revision f5cbefb the stretch row was missed at ss_cold. The harmonics at
ss_cold and tt are listed in the next table.

==========  ==============  ================  ==========  ===========
Figure      ss_cold, held   ss_cold, outputs  tt, held    tt, outputs
==========  ==============  ================  ==========  ===========
THD         -69.85          -70.09            -81.15      -87.99
H2          -97.93          -98.59            -89.55      -89.07
H3          -70.50          -70.77            -82.16      -94.60
H4          -105.17         -107.79           -109.32     -120.46
H5          -78.78          -78.85            -93.69      -128.49
==========  ==============  ================  ==========  ===========

The ss_cold figures were read with ``python3 -m finegain.post thd --record``
from a copy of the bench deck that saved more nodes (section 3). It gave
the bench run's THD of -69.847 dBc. At ss_cold the stage's outputs carry
the third and fifth harmonics, so the stage makes them. At tt the held
samples' H3 lies 12 dB above the outputs', which the next stage's model
adds.

3 Isolation at ss_cold
======================

The copy of the ss_cold deck also saved the input pins (behind the bench's
2 kOhm resistors), the bottom plates of the fixed sampling units and p1e.
The harmonics of each differential voltage, sampled 5 ns before p1e falls
in every cycle, are listed in the next table.

===============  ========  ========
Node             H3        H5
===============  ========  ========
Input pins       -98.0     -107.1
Bottom plates    -72.2     -80.3
===============  ========  ========

The bottom plates carry nearly all of the stage's distortion while they
track, before any switch opens, so it is made in the input gates. The
voltage across the fixed input gate of side P, divided by the input's
slope, gives the lag of its bottom plate, which is listed against the input
level in the next table.

==========  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
Level (V)   0.72  0.76  0.80  0.84  0.88  0.92  0.96  1.00  1.04  1.08
Lag (ns)    0.04  0.05  0.10  0.23  0.61  1.23  1.10  0.59  0.31  0.23
==========  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====

Two more copies separated the input gates (the fixed and the group sample
gates) from the rest of the stage. Their results are compared with the deck
as drawn in the next table.

==================================================  ==========  ============  ============
Copy of the ss_cold deck                            THD, held   THD, outputs  H3, outputs
==================================================  ==========  ============  ============
As drawn                                            -69.85      -70.09        -70.77
Input gates as linear switches, 100 uS a unit gate  -90.27      -106.94       -108.13
Input-gate PMOS bodies on inp and inn               -76.89      -77.31        -78.21
==================================================  ==========  ============  ============

With linear switches (ngspice sw elements) in place of the input gates, the
rest of the stage stays below -105 dBc at the outputs. The P-to-N share
gates, the amplifier's gain over its swing, the top-plate switches and
their charge injection are therefore not the cause at ss_cold. Moving the
body of the input gates' PMOS from vdd to the input they pass removes most
of the distortion.

4 Cause
=======

An input gate is an lvt NMOS with its gate on vdd beside a PMOS with its
gate on vss. At ss, 1.62 V and -20 C the NMOS loses its drive above about
0.9 V. The PMOS, whose body on vdd sits 0.7 V above its source at the input
common mode, takes over only above about 1.0 V. Between the two, the gate's
conductance falls by a factor of 38 over the input swing of 0.72 to 1.08 V.
The lag it gives is even in the input level, so it does not cancel between
the sides and it appears as odd harmonics, mostly H3.

The DC conductance of one fixed input unit of three unit gates (lvt NMOS
3/0.15 um, PMOS 4.5/0.15 um) at ss, 1.62 V and -20 C is listed in the next
table, from a DC sweep with 1 mV across the gate in a deck outside the
project.

==========  =================  ======================
Level (V)   PMOS body on vdd   PMOS body on the input
==========  =================  ======================
0.72        633.5 uS           635.7 uS
0.81        170.4 uS           179.6 uS
0.90        23.0 uS            57.5 uS
0.93        16.7 uS            67.2 uS
0.99        31.0 uS            122.0 uS
1.08        119.2 uS           253.2 uS
==========  =================  ======================

Without body effect the least conductance rises from 16.7 to 57.5 uS, and
its ratio over the swing falls from 38 to 11.

5 Change
========

The PMOS of every input gate sits in an n-well island of its side's well
net (wellp or welln). Two unit transmission gates a side switch the well:
one joins it to the input in p1, and one joins it to vdd in p2. In the
sampling phase the PMOS therefore works without body effect. In the amplify
phase the well is back on vdd, so the drains on the floating bottom plates
stay reverse-biased. The other PMOS of the array keep their wells on vdd.

In the drawn array, each island lies 1.27 um from the vdd wells. Its tap
passes under the row's vdd rail without a contact and joins the well's
channel line through a pad across the PMOS. The four well gates sit at
the right end of the lowest rows, which adds a fourth switch row, and the
array grows from 170.0 to 181.5 um in height (20334 um2). Magic extracts
about 62 fF from each well net to vss.

A later revision replaced the joins to vdd, which charged each input from
vdd every cycle: the two sides' wells are now shorted in the amplify
phase, and each merged group has a well of its own by its role (design
failure note 42). THD at ss_cold read -77.2 dBc on that array.

Two attempts were drawn, extracted and run with the thd and settling
benches. They are compared in the next table.

========================================  ============  ================  ====
Attempt                                   THD, ss_cold  Settling, ss_hot  Kept
========================================  ============  ================  ====
1 Wells tied to the input                 -76.89        0.0236%           no
2 Wells switched, input in p1, vdd in p2  -76.92        0.0112%           yes
========================================  ============  ================  ====

In attempt 1 the wells were tied to the input for good. In the amplify
phase the bottom plates rest near the input common mode while the input
keeps its level, so the drain junctions of the side with the lower input
were forward-biased by up to 0.18 V at full scale. At ss_hot one fixed input
gate then draws 8 nA from the floating bottom plates (DC operating point of
the gate outside the project), and the settling error at ss_hot rose from
0.0114% to 0.0236% (settling bench). A copy of the settling deck with the
wells switched by ideal sources gave 0.0110%, which led to attempt 2.

6 Results
=========

With the switched wells, the thd bench gave the figures of the held samples
in the next table.

==========  ==========  ==========  ==========  ==========
Figure      tt          ss_cold     ss_hot      ff_hot
==========  ==========  ==========  ==========  ==========
THD         -82.26      -76.92      -80.92      -83.11
H2          -99.40      -92.19      -118.09     -104.99
H3          -82.68      -78.30      -80.97      -83.23
H4          -113.80     -105.51     -113.40     -109.54
H5          -94.93      -84.37      -101.69     -103.17
==========  ==========  ==========  ==========  ==========

The stage's own outputs in the same runs gave the figures in the next table.

==========  ==========  ==========  ==========  ==========
Figure      tt          ss_cold     ss_hot      ff_hot
==========  ==========  ==========  ==========  ==========
THD         -92.10      -77.48      -91.49      -98.46
H2          -94.50      -92.06      -108.08     -102.61
H3          -95.84      -78.46      -91.68      -100.69
H4          -127.52     -105.57     -128.01     -126.36
H5          -121.80     -86.10      -108.36     -122.40
==========  ==========  ==========  ==========  ==========

The stretch row with 1 dB of margin (-71 dBc) is met at every corner, with
5.9 dB to spare at ss_cold, where the input gates still set H3 and H5. At
ss_cold with the input common mode at 1.0 V (row thd_high_common_mode, the
bench's second point at that corner) the THD is -85.08 dBc in the held
samples and -88.53 dBc at the outputs. At tt, ss_hot and ff_hot the held
samples' H3 lies 11 to 17 dB above the outputs', from the next stage's
model as before.

The other benches run after the change gave the figures in the next table.
The figures before the change come from copies of the same decks with the
previous extracted array, or from the datasheet's clean-clone run of
revision 7058db2 where the row says so.

=====================================  ==========  ===========  ======================  ===========
Bench and figure                       Corner      Limit        Before                  After
=====================================  ==========  ===========  ======================  ===========
function, gain error                   tt, 1.8 V   0.1 dB       0.0124 dB (datasheet)   0.01246 dB
function, gain error                   ss_cold     0.1 dB       0.01077 dB (copy)       0.01078 dB
function, gain error                   ss_hot      0.1 dB       not run                 0.01079 dB
function, gain error                   ff_hot      0.1 dB       0.0150 dB (datasheet)   0.01466 dB
function, output common-mode error     tt, 1.8 V   30 mV        1.2 mV (datasheet)      0.681 mV
function, output common-mode error     ss_cold     30 mV        0.333 mV (copy)         1.135 mV
function, output common-mode error     ss_hot      30 mV        not run                 0.104 mV
function, output common-mode error     ff_hot      30 mV        1.8 mV (datasheet)      1.197 mV
settling, error at 400 ns              tt          0.05%        0.0010% (datasheet)     0.00092%
settling, error at 400 ns              ss_cold     0.05%        0.00140% (copy)         0.00108%
settling, error at 400 ns              ss_hot      0.05%        0.01135% (copy)         0.01117%
switches, worst gate RC                tt          no row       not run                 0.079 ns
switches, worst gate RC                ss_cold     2.5 ns       2.197 ns (copy)         2.197 ns
array, merged groups, worst of three   ff_hot      1%           0.53% (datasheet)       0.522%
power, supply power                    tt, 1.8 V   250 uW       132.2 uW (datasheet)    133.95 uW
model, against transistors per code    tt          0.01 dB      0.0004 dB (datasheet)   0.00035 dB
code_change, first sample              tt          0.01 dB      not run                 0.00001 dB
code_change, first sample              ss_hot      0.01 dB      0.0002 dB (datasheet)   0.00018 dB
=====================================  ==========  ===========  ======================  ===========

The worst gate of the switches bench is a group feedback gate, which the
change does not touch. The merged-group figure comes from ``signoff run
signoff/capacitor_array.toml`` (tt, ss_cold and ff_hot), which also passed
DRC, LVS and its planted layout fault and read SIGNOFF PASS. The power
rises by 1.7 uW. Charging about 0.3 pF of well a side by some 0.9 V from
vdd in every cycle accounts for about 1 uW of it (estimate).

At tt and at ss_hot, ``signoff sim`` printed the row output_common_mode as
not measured, because figures of 0.681 and 0.104 mV lie below what it takes
for a figure printed in mV. The run of attempt 1 at ss_cold (0.619 mV)
showed the same. The figures are in mV, and the row is met in the runs at
ss_cold and ff_hot.

In a copy of the ss_cold deck that saved the well nets, each well settled
within 5 mV of its input 30 to 95 ns into the sampling phase and lay within
2 mV of it 5 ns before p1e fell.

7 Runs not made
===============

The mismatch rows, the linearity, noise, stability and startup benches and
the block benches of the other blocks were not run on the changed array,
and neither was a whole ``signoff run`` of the stage. The model bench at tt
ran the whole stage at every code. The step from the input to vdd on the
wells in the amplify phase couples into the floating bottom plates of each
side, which the P-to-N share gates then join, so it moves only their common
level. A group in feedback holds its plates at the shorted outputs in the
sampling phase while its sample gate's well follows the input, which
forward-biases that PMOS's drain when the input lies below the outputs. The
function bench reaches 0.2 V of it at code 0, and its gain of code 0 stays
at 0.0125 dB at tt. Larger inputs at code 0 were not simulated.
