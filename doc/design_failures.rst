===========================================
Fine-gain stage: design failures and fixes
===========================================

Each failure met while building the stage is noted below with its cause and
its fix. The runs named are ``signoff sim signoff/finegain.toml BENCH
--corner CORNER`` on the schematic unless a note says otherwise.

1 Gain read 0.08 dB high through the next stage
===============================================

The first function run at tt read every code 0.08 dB above G(k). The next
stage's model sampled each output on 1 pF through a transmission gate that
opened last, and the channel charge of that gate depends on the signal, so
it added about 0.9% to every held sample. The next stage now samples on its
bottom plate first and opens the transmission gate about 0.5 ns later, as a
real sampling front end would, and the held sample is the voltage across its
capacitor. The error fell to 0.011 dB at code 0.

2 Output common mode started 0.8 V high
=======================================

The function run at tt read an output common-mode error of 110 mV. The
initial operating point left vcmfb near 0 V, because in the sampling phase
it touches only capacitors and open switches, so the sense capacitors of the
common-mode feedback started with the wrong charge. The refresh capacitors
halve such an error every cycle, and ten cycles were not enough. The
transient benches now compute the operating point once, set vcmfb to vbncm
and the outputs to 0.9 V as initial conditions, and start from there. The
error fell to 2.2 mV. The startup bench still starts from every node at
0 V, which is the case this shortcut must not hide.

3 Summing nodes pulled off by leakage in the small-signal decks
===============================================================

With plain 10 GOhm paths from vcmtop, the stability deck put the summing
nodes 7.4 mV below vcmtop at tt, because the junctions of the top-plate
switches leak about 0.7 pA. At 85 C the leakage is many times larger. Each
floating node is now held by a bench source that servoes it to its
sampling-phase voltage through the 10 GOhm, which leaves 0.07 mV.

4 Input-referred noise over its limit at 85 C
=============================================

The noise estimate at 85 C was 314 uV at tt and 337 uV at ff_hot against
300 uV. The sampled kT/C of the summing nodes gives 153 uV at tt, as
budgeted, but the amplifier and its switches gave 275 uV at the output
against 150 uV budgeted. Most of it was the drain-current noise of the
folded cascode's NMOS sinks (about 130 uV from the sinks on vbn and 89 uV
from those on vcmfb, each side), whose transconductance (gm/Id of 17 to 20)
was 2.4 times the input pair's. Note 12 gives the fix.

5 PMOS reference current 9% high
================================

The NMOS sink that feeds the bias network's PMOS reference had no cascode
and sat at 0.7 V drain-source voltage, so it drew 1.09 uA for 1 uA. The OTA
took 58 to 61 uA for 52 uA, and the balance point of vcmfb moved away from
vbncm. That sink is now cascoded on vbnc. A cascoded loop can rest at zero
current, so a start-up device (XN8, w = 0.42 um, l = 4 um) from vbp to vcmtop
with its gate on ibias was added. It is below threshold in normal operation.
The bias bench's supply ramp shows no second operating point at any corner.

6 OTA DC gain 68 dB
===================

The first OTA gave 68.1 dB at tt. Its NMOS sinks (l = 1 um, drains near
0.2 V) had 6.3 uS of output conductance, which held the folding side to
about 12.5 MOhm. The sinks were lengthened to l = 2 um and the NMOS cascodes
to l = 1 um, and the triode device that sets the fold nodes was lengthened
so that the fold nodes rose to about 0.29 V. The gain became 72.5 dB at tt
and 70.1 dB at ss_hot (ota bench). Note 12 changed the sinks again.

7 Common-mode feedback too slow at ss_cold
==========================================

With sense capacitors of 16 units and refresh capacitors of 8 units, the
common-mode error at the tenth amplify phase was 23.9 mV at ss_cold (cmfb
bench). The start-up transient clips the outputs for two cycles and leaves
about 260 mV, which a refresh of half the sense capacitance shrinks by only
a third each cycle. Both are now 12 units, the same 240 fF a side, so the
error halves each cycle and reads 4.7 mV.

8 OTA bench stalled under signoff
=================================

signoff runs ngspice in its "hs a" compatibility mode, and there a DC sweep
of the OTA's input fell into gmin and source stepping at every point at
ss_hot and ff_hot (more than 6 minutes, stopped by hand), where plain
ngspice took 4 s. The OTA bench now holds the differential output at 0 V or
+/-0.5 V with a slow bench servo on the input and reads the gain by AC at
1 Hz, in about 2 s a corner.

9 Merged groups read 1.2% high in the array bench
=================================================

The first array bench integrated the summing-node source current after the
run, and group 1 read 10.12 fF, failing the 1% row. The integration lost
accuracy at the switch-edge breakpoints. The bench now integrates inside the
simulation, with a current-controlled source into a 1 pF capacitor, and
reads the model's 10.035 fF.

10 Strobe fell only 30 ps ahead of p2 at ff_hot
===============================================

The strobe buffer was slower than the p2 buffer, so at ff_hot strobe fell
only 30 ps ahead of p2. Its stages were enlarged (first stage 1/2 um, last
3/6 um), which gives 61 ps (phases bench).

11 Figures parsed from error messages
=====================================

The sign-off tool reads every ``name = value`` line that a post script
prints, on either stream. A numerical warning or a Python traceback quotes
a source line such as ``gain = ...``, which would have been read as a
figure. The post command now turns numerical warnings into errors, catches
every exception, and prints one sentence with no equals sign before it exits
with a non-zero status.

12 Sinks moved into strong inversion for noise
==============================================

To cure note 4 the NMOS sinks are now nfet_01v8_lvt units of w = 1 um,
l = 6 um (gm/Id of 7 to 9), 13 on vbn and 13 on vcmfb a side, and the bias
network's reference devices use the same unit so that the mirrors match.
Their drain noise fell to 68 uV a side from each half, and the estimate to
260 uV at tt and 279 uV at ff_hot (noise bench, 85 C). Strong inversion
needs more drain voltage, so the triode device that sets the fold nodes was
lengthened to l = 9 um, which puts them at 0.35 to 0.44 V, about 0.2 V
above the sinks' saturation voltage and 0.2 V below the lowest output.
Twelve versions were tried in all. Plain nfet_01v8 sinks in strong
inversion raised vbncm until the common-mode feedback failed at ss_cold
(note 13), longer low-threshold sinks (l = 8 um) left it 20.9 mV off at
ss_cold, shorter ones (w = 0.6 um, l = 3.6 um) broke settling at ss_cold,
and a wider input pair or a larger tail gained less than 10 uV.

13 Common-mode feedback stuck when vbncm is high
================================================

One version with nfet_01v8 sinks in strong inversion raised vbncm to 0.85 V
at ss_cold. The minimum-size NMOS gate-side switches of the common-mode
feedback then measure about 22 MOhm, the refresh capacitors never charged,
and the output common mode stayed near the rail (413 mV of error, cmfb
bench). Low-threshold sinks keep vbncm at 0.71 V at ss_cold, where those
switches are about 0.3 MOhm.

14 Settling at ss_cold tracks vbncm
===================================

With the low-threshold sinks the settling error at ss_cold rose from
0.0007% to 0.015%, still inside 0.05%. A version with vbncm 18 mV higher
gave 0.150%, with a slow common-mode transient of about 70 ns after the
negative step. The cause was the refresh current through the
high-resistance gate-side switches of the common-mode feedback, minimum
nfet_01v8 devices with vbncm near their threshold. They are now minimum
nfet_01v8_lvt devices, and the settling error at ss_cold fell to 0.0001%
(settling bench).

15 THD at ss_cold, first from the next stage's model
====================================================

The first full run gave -60.0 dBc at ss_cold against -66 dBc, mostly third
order. The held samples differed from the outputs 2 ns before the end of
the amplify phase by up to 0.85 mV at full scale. In the next stage's model
the lvt NMOS of the top-plate gate turned off early in the fall of its
delayed drive (its source sits at the output), before the bottom-plate
switch had opened, so the top plate opened first on a signal-dependent
edge. The gate's drive now passes two slow inverters (l = 1 um and
0.5 um), which opens it 0.4 to 1 ns after the bottom-plate switch.

16 THD at ss_cold from the input gates
======================================

With the next stage mended, THD at ss_cold was -65.2 dBc. Four times wider
input gates moved the stage's own third harmonic from -66.5 to -75.9 dBc,
so the signal-dependent on-resistance of the input transmission gates near
0.9 V, where both devices are weak at 1.62 V and -20 C, made the bottom
plates lag the input by a level-dependent amount at the sampling instant.
The fixed input gates and the group sample gates are now three unit gates
per 10 fF (lvt NMOS 3/0.15 um and PMOS 4.5/0.15 um), with the p1 and p1b
drivers and the code drivers' sample outputs three times wider. THD at
ss_cold is -74.3 dBc at 0.9 V and -77.1 dBc at 1.0 V of input common mode,
and the phase timing still meets its rows (thd and phases benches).

17 vcmtop overshoot on a supply step (open)
===========================================

When the supply steps on at once rather than ramping, vbp starts at 0 V and
vcmtop overshoots to 1.24 V, then takes about 5 us to settle at ss_cold
(seen in a version of the cmfb bench with a supply step). The startup row ramps the supply over
10 us, as the specification's start-up case does, and is met at every
corner. The cmfb bench ramps its supply over 1 us. A faster supply step has
not been made a row, and the overshoot is not mended yet.

18 THD at ss_hot from the next stage's bottom node
==================================================

THD at ss_hot was -67.3 dBc, 1.3 dB inside the limit. The OTA bench over
the output swing at ss, 85 C and 1.62 V showed no cause in the amplifier.
Its gain fell from 73.9 dB at zero to 70.6 dB at +/-0.5 V differential,
because the PMOS cascodes (at the top of the swing) and the NMOS cascodes
(at the bottom) lose output resistance, and that curve accounts for a
third harmonic near -94 dBc. A thd run at ss_hot that also saved the
amplifier's outputs 2 ns before the end of the amplify phase read
-89.4 dBc there, against -67.3 dBc in the next stage's held samples. The
held samples differed from the outputs by +0.4% of gain and a cubic term of
0.8 mV at full scale. In the next stage's model, the transmission gate's
channel charge moves the hold and bottom nodes together once the
bottom-plate switch has opened, and the bottom node's own capacitance
(mostly the 8 um bottom-plate switch) turns that level-dependent kick into
held charge. A 2 um switch gave -76.7 dBc, and the 1 um switch now used
gives -80.7 dBc at ss_hot (thd bench). The same mechanism had added about
0.005 dB to every gain at tt.

Although the amplifier was not the cause, its PMOS cascodes were
lengthened to l = 1 um (w = 4 um), which raised its gain at ss_hot from
70.6 to 71.9 dB (ota bench).

19 Summing-node capacitance under-counted in the noise estimate
===============================================================

The noise deck took the kT/C of the summing nodes from the capacitor units
plus the input capacitance of a second OTA and a 30 fF wire estimate, which
gave 59 fF of parasitic at ff_hot. The input pair's gate capacitance alone
is 0.1 pF a side (cgg of the operating point), and the probe had read
28 fF. The deck now drives the summing nodes with a differential test
current in the sampling configuration as p1e opens and reads their whole
capacitance, 147 fF of parasitic at ff_hot, which raised the kT/C part from
169.5 to 174.4 uV. The same reading will hold the drawn array's parasitics.
The deck also loaded the outputs with the next stage's switches, whose
noise (66 uV at ff_hot) is the next stage's own kT/C, so it now loads each
output with the next stage's 1 pF alone.

20 Noise margin at ff_hot
=========================

With the corrections of note 19 the estimate at ff_hot would have been
274 uV against 300 uV, too little margin for the drawn array. The sampled
amplifier noise goes as kT over the output load, whatever the
transconductance, so a larger tail or a wider input pair gains little
(note 12). A 0.2 pF kit MIM a side now loads the OTA's outputs, and the
tail was raised to 28 uA (14 uA a branch) to keep the time constant at
ss_hot at 36.4 ns against 40 ns. The NMOS cascodes were kept at 4/1 um,
because 6/1.5 um added 6 uV through their gate capacitance on the folding
node. The estimate is 264 uV at ff_hot and 241 uV at tt (noise bench, 85 C),
and power at tt rose from 122 to 129 uW (power bench).

21 Non-overlap under 2 ns at ff, -20 C and 1.98 V
=================================================

The crossing of the fast process, -20 C and 1.98 V gave a smallest
non-overlap gap of 1.958 ns against the 2 ns row (phases bench, ``make
crossings``). The gaps are set by the phase generator's return delays,
which are fastest there, and no corner of the specification runs the fast
process cold. Each return chain now has eight inverters of l = 1 um instead
of six. The gap is 2.68 ns at that crossing and 3.22 ns at ff_hot, and the
largest gap is 5.62 ns at ss_cold against its 8 ns row (phases bench).

22 Output common mode with mismatch near its limit
==================================================

With eight fixed-seed mismatch samples, the output common-mode error
reached 24.6 mV at tt against 30 mV (function bench). The switched-capacitor
common-mode feedback holds the sense capacitors at vocm - vbncm, so the
output common mode moves one for one with whatever offset vcmfb needs to
balance the OTA's currents. The largest imbalance came from the PMOS
current sources (tail, loads and the bias network's references, units of
2/1 um at 1 uA), whose threshold mismatch moves every PMOS current against
the NMOS sinks. The cmfb bench reproduced the spread (8.9 to 27.9 mV in
eight samples). Every PMOS current source is now a 4/2 um unit, the same
W/L with twice the area, which gave 4.4 to 14.4 mV in the cmfb bench and
0.3 to 10.6 mV in the function bench at tt. Its gain at ss_hot is 72.5 dB
and its noise at ff_hot 263.7 uV (ota and noise benches).

23 Merged groups read 6 to 8% high on the extracted array
=========================================================

The first extraction of the drawn array gave group_error_pct = 8.1% at tt
in the array bench, which read each group against a fixed 10.0 fF unit.
Magic's extraction adds about 0.56 fF from each unit's top plate to its own
bottom plate outside the MIM device, so every unit, fixed or merged, reads
near 10.6 fF. Group 0 on side N read 1.6% above the mean fixed unit
besides, because the bottom-plate tracks of each column ran 0.6 um from the
next column's summing-node strap. The bench now reads each group against
its own side's mean unit from the 160 fixed units, which is the ratio the
gain depends on, and the group tracks run under a vss met4 shield. A
shield over every track of the whole array brought the error to 0.14% at
tt but added about 90 fF from each summing node to vss. The shield now
covers only the group columns up to their highest group unit, which leaves
0.43% at tt and about 20 fF added.

24 THD bench past its time limit on the extracted array
=======================================================

With the extracted array, ``signoff sim signoff/finegain.toml thd --corner
ss_hot`` stopped at signoff's 30-minute limit for a run, with no figure.
The extracted netlist holds each finger of the switches and each MIM unit
as its own device (772 MOSFETs and 440 units), where the schematic holds
76 instances with m, and the function bench at tt took 301 s of CPU
time against 57 s on the schematic. By the same ratio the thd bench, 284 s
on the schematic at tt, would take about 25 minutes at tt, and at ss_hot it
took more than 30. The fix is given in note 25.

25 Stage benches five times slower on the extracted array
=========================================================

Magic's extraction of the array, which every whole-stage bench simulated,
holds each switch finger and each MIM unit as its own device (772 MOSFETs
and 440 units, against 76 instances in the schematic). The function bench
at tt took 296 s of CPU time on it against 57 s on the schematic, which is
the cause of note 24.

The stage benches now simulate the same extraction with parallel devices
merged, which ``make extraction`` builds with layout/reduce_netlist.py.
MOSFETs of one model and size on the same nets (drain and source in either
order) become one instance with m and mult equal to their count, and their
drain and source areas and perimeters are averaged, so the totals are
kept. MIM units on the same plates are merged alike. Magic already gives
one wiring capacitor for each pair of nets, so the 1105 of them are kept.
The merged netlist holds 56 MOSFET and 21 MIM instances, and signoff
matches it to the schematic before it is simulated.

Both netlists were run with ``signoff sim signoff/finegain.toml BENCH
--corner CORNER``, the function bench with ``--samples 0 --at vdd=1.8``, and
the results are compared in the next table. The CPU times are those of the
whole command, which includes Magic's extraction and the match.

=========================================  ===========  ===========
Run and figure                             Unmerged     Merged
=========================================  ===========  ===========
function, tt, 1.8 V, CPU time              296 s        81 s
function, gain of code 0                   0.017263 dB  0.017263 dB
function, gain of code 5                   1.008526 dB  1.008526 dB
function, gain of code 10                  2.007541 dB  2.007544 dB
function, gain of code 15                  3.020646 dB  3.020646 dB
stability, tt, CPU time                    69 s         15 s
stability, differential phase margin       88.27 deg    88.27 deg
stability, common-mode phase margin        87.76 deg    87.76 deg
stability, output operating point error    1.4627 mV    1.4631 mV
noise, ff_hot, 85 C, CPU time              26 s         8.5 s
noise, input-referred                      257.66 uV    257.66 uV
=========================================  ===========  ===========

On the merged netlist, ``signoff sim signoff/finegain.toml thd --corner tt``
and ``--corner ss_hot`` each finished both of their points (0.9 and 1.0 V
of input common mode) in 380 to 450 s of CPU time a point. THD at 0.9 V
was -83.8 dBc at tt and -67.5 dBc at ss_hot. A whole ``signoff run`` has
not been made on the merged netlist yet. The runs of notes 23 to 25 were
made on the stage as it stood before the changes of notes 18 to 22 (the
first next stage, OTA and noise deck).

26 Start-up run stalled at ss_cold
==================================

With eight return stages in the phase generator (note 21), the startup
bench at ss_cold stopped 6.01 us into the supply ramp with "timestep too
small" in the bias network. Its bench current was an ideal 5 uA source from
vdd, and while the reference was still off early in the ramp it drove
ibias to 14 V (vdd was 0.97 V). Any change of the phase timing near that
instant could then stall the run, and the first generator had passed by
chance. The bench current now has the compliance of a mirror's output
(5 uA times tanh of its headroom over 50 mV), which holds ibias below
vdd. The run converges at every corner, and the common-mode error at the
tenth amplify phase is 0.41 mV at ss_cold (startup bench, schematic).

27 Share lines slow on the extracted array
==========================================

The first sign-off run on the extracted array missed the phase_edges row:
the share outputs of the code drivers for groups 0 and 1 (h0, h1) fell in
6.96 ns at ss_hot against 2 ns. Their output stages were one or two units
of 0.5/1 um, sized for the one or two share gates of their group, and the
extraction gives each share line about 30 fF of wiring across the array.
The share output stages now have at least four units, and the slowest
edge is 0.66 ns at ss_hot and 0.70 ns at ss_cold (phases bench on the
extracted array).

28 Code read from the gain pins
===============================

With the gain register in the stage, the benches change the gain pins
200 ns into the amplify phase, and the register takes them as p1 rises.
The measurement read the code of a cycle from the pins at the start and
the end of its amplify phase, so every cycle in which the pins changed was
taken as a code change inside the cycle and the function bench gave no
figure ("the gain code changes inside the cycle sampled at 4.600 us", a
review run at tt). The records now carry the register's outputs as the
code. The function bench at tt reads the same gains as before the
register (0.01238 dB at code 0, 3.01662 dB at code 15), and the
code_change bench judges the first sample after a change (design review,
finding 15).

29 Register netlist three times its logic
=========================================

The first routed netlist of the register held nine buf_2 port buffers and
a clock tree of three clkbuf_8 cells beside its four flip-flops: 226
transistors in the kit's netlists, against 319 in the rest of the stage.
Every cell is simulated in every whole-stage run, and device evaluation
sets the run time, so the buffers alone would have added about 30% to
each run. The register's ports connect to the stage's own gates, so the
flow now inserts no port buffers, and the clock tree is built of
clkbuf_1 cells (124 transistors). The flow still routes with no violation
and 1.28 ns (slow) and 0.32 ns (fast) of slack, and the register bench
reads 1.22 ns from p1 to the code at ss_cold with no code error (flow and
register benches).

30 Output common mode at four sigma set by two bias units
=========================================================

Twenty fixed-seed draws of the column bench at tt gave an output
common-mode error of -11.7 to +21.1 mV, a sigma of 7.6 mV, and a mean
plus four times the 95% upper bound of sigma of 41.6 mV against the 30 mV
that a column array needs. The same draws with mismatch in one block at a
time (``make contributors``) put 7.3 mV of it in the bias network, 1.1 mV
in the OTA, 0.1 mV in the common-mode feedback and nothing in the array,
and the four parts added up to every draw within 0.05 mV. The bias
network's share is the single unit pair XN4 and XP1 that sets vbp, so
every PMOS current of the OTA moves with their mismatch, and the CMFB must
take the change up on the sinks on vcmfb, which carried half the sink
current. The reference branch is now two units wide at 2 uA, and 26 of
the 28 sink units a side sit on vcmfb. The bias network's share fell to
2.8 mV (mismatch.rst, section 3).

31 Stacked reference shifted the OTA's currents
===============================================

The first fix of note 30 built XN4 and XP1 each of four units, two in
parallel in series with two, to halve their mismatch at the same current.
The bias network's share of the common-mode spread fell to 1.9 mV, but
the upper NMOS of the stack sat on its own source voltage with its body
on vss, and the body effect cut the reference current. At ss_hot the
OTA's transconductance fell from 199.9 to 193.6 uS and its time constant
rose from 36.5 to 37.8 ns against a limit of 40 ns (ota bench). The
branch is now two plain units wide at twice the current, the same density
as the OTA's own units, which restores 199.8 uS and 36.5 ns and adds
1 uA to the bias network (11.0 uA at tt against its 12 uA target).

32 Step bench read a slow tail as overshoot
===========================================

The stability_step bench took the peak of the output over 800 ns after a
small step and read the extracted array's slow tail (3.8 uV at 330 ns, a
time constant of 242 ns) as 0.019% of overshoot, which it turned into a
phase margin of 74.7 degrees. Without overshoot it printed its formula's
bound of 76.3 degrees. The bench now takes the peak in the 250 ns after
the step, prints the floor that the output strays by after that, and
derives a margin only where the overshoot is three floors or more. The
row judges the overshoot itself against the 8.77% of a 60-degree loop
(stability.rst, section 5).

33 Amplify-phase supply deck open at DC under mismatch
======================================================

The psrr deck holds both summing nodes at vcmtop through 10 GOhm, as the
stability and noise decks do. With mismatch on (``signoff sim
signoff/finegain.toml psrr --corner tt --samples 8``) the OTA's offset then
has no differential feedback at DC, and the outputs sat 106 to 650 mV
from 0.9 V. The deck now closes a differential servo through a 0.16 Hz
low-pass, after which the outputs were within 2.5 mV. The stability and
noise decks have the same holds and are never run with mismatch.

34 THD at ss_cold from the input gates' body effect
===================================================

THD at ss_cold read -69.85 dBc, short of the project's stretch of
-70 dBc, with H3 at -70.8 dBc at the stage's own outputs. A copy of the
thd deck that saved the bottom plates found H3 at -72.2 dBc on them while
they tracked, before any switch opened, and with the input gates replaced
by linear switches the outputs read -106.9 dBc. The PMOS of each input
gate had its body on vdd, so near 0.93 V at ss, 1.62 V and -20 C neither
device conducted well, and the gate's conductance fell to 16.7 uS, 38
times below its best over the swing. The bottom plates lagged the input
by up to 1.23 ns there, a lag even in the input level. The input gates'
PMOS now sit in wells that join the input in p1 and vdd in p2, and THD at
ss_cold reads -76.92 dBc (thd bench, harmonic distortion record).

35 Settling doubled with the wells tied to the input
====================================================

The first fix of note 34 tied the input gates' wells to the input for
good. In the amplify phase the bottom plates rest near the input common
mode while the input keeps its level, so the drains of the side with the
lower input were forward-biased by up to 0.18 V. One fixed input gate
then drew 8 nA from the floating bottom plates at ss_hot, and the
settling error there rose from 0.0114% to 0.0236% (settling bench). The
wells are now switched back to vdd in the amplify phase, and settling at
ss_hot reads 0.0112%.

36 Common mode collapsed after the first wake-up
================================================

The first wake_up run at tt (pd falling at 4.61 us, the bias released at
the same falling clock edge as p1) read the first amplified sample with
its output common mode at 81 mV, and took ten more cycles to come back,
at the 0.84 a cycle that the plan's review had foreseen for a start from a
rail. The bias network took 1.4 us to restart. With vbp on vdd and vbnc
low in power-down, the NMOS reference's cascode was off when the bench
current returned, so ibias rose to 1.64 V and took vbncm with it, and only
the start-up device brought vbp down. The preset of the common-mode
feedback therefore put vcmfb at about 1.0 V, and the sinks overpowered the
PMOS loads. The synchronizer now releases standby one falling clock edge
before p1 is released, so the bias has 1.4 us to settle before the
preset. A wait of two falling edges gave 7 cycles at every corner with
the first pair within 2.2 mV and 0.01 dB. The wait of one edge costs one
flip-flop less in every whole-stage run (note 41) and gives 6 cycles, with
the first counted sample 27 mV off at ss_cold, where the bias has not
quite settled, and within 3 mV at the other corners.

37 Standby current of 8.2 uA at ff_hot
======================================

The first standby run read 0.15 to 0.22 uA at tt, ss_cold and ss_hot and
8.24 uA at ff_hot. A copy of the stage with a meter on each block's
supply (make leakage) put 3.1 uA in the phase generator and 4.8 uA in the
code drivers, and under 0.2 uA in every other block. Each driver whose
output is low in power-down leaks through its PMOS, and a 0.15 um
pfet_01v8 leaks 57 nA/um at ff_hot against 1.4 nA/um at 0.18 um. Every
PMOS that is off in power-down is now 0.18 um long and 25% wider, which
keeps its drive at ss_cold, and standby reads 0.46 uA at ff_hot. The
phases bench still meets its rows at every corner.

38 Bench check voided the planted standby fault
===============================================

The standby deck first quit when the bench current read under 4.9 uA. The
planted fault that leaves out the bench-current clamp lifts ibias to
within 0.1 V of vdd, where the bench source loses its compliance, so the
deck quit at ff_hot and the fault's run gave no figure. The deck now
prints the bench current, and the fault reads 12.9 uA of standby current
at ff_hot.

39 The stage never parked with the routed synchronizer
======================================================

The first standby run on the routed netlist of stage_control found the
stage running at 2.1 us after pd rose, at every corner. Yosys names its
own nets _0_, _1_ and on, and the netlist converter stripped the
underscores, so the net from the OR gate to the D input of park_sample
became 0, the SPICE ground, and park_sample never rose. The converter now
prefixes a name that starts with a digit (n_0), refuses two nets that
would take one SPICE name, and has a test of each. The netlist of the
gain register alone had no such net.

40 Standby current of 0.98 uA at ss_hot from the hold buffers
=============================================================

With the routed synchronizer in place, standby read 0.98 uA at ss_hot
against 0.22 uA at tt and 0.50 uA at ff_hot. The supply meters (make
leakage) put 0.96 uA in stage_control, of which 0.78 uA was a steady
static current that appeared only at the slow corners. The flow's hold
repair had placed two dlygate4sd3_1 delay cells in the synchronizer. The
flow now leaves out the kit's delay cells (dlygate, dlymetal and
clkdlybuf), the hold repair takes clkbuf_2 cells, stage_control reads
0.18 uA at ss_hot and standby 0.20 uA, and the flow still closes with no
violation.

41 The power-down logic doubled the whole-stage simulation time
===============================================================

The function bench at tt took 75 s of CPU time before the power-down mode
and 133 to 159 s with it, on the same machine with two or three runs side
by side. ngspice's statistics (rusage) gave the same 8,900 time points in
both, and the matrix load time rose from 37 to 77 s with 1,111 more
equations. The six flip-flops of the synchronizer, its clock tree and two
hold buffers added 212 transistors to the register's 124, each a
short-channel BSIM4 instance with its extracted cell's parasitics. Without
the parasitics the bench took 10% less, and without the clock tree and
hold buffers 6% less. The wait before the first sampling phase was cut
from two falling edges to one (note 36), which removes one flip-flop and
one OR gate (302 transistors in stage_control now), and the wake-up decks
were shortened to the samples that the figure needs. The clean-clone
run of 5e7b0a4 then took 48 min 14 s and 364 CPU-minutes from its run
folders' file times, against 62 min 15 s and 480 CPU-minutes recorded
for 39b2c6e, so the side-by-side timings above and the clean-clone
figures disagree, and the cause was not found.

42 The input gates' wells charged each input from vdd
=====================================================

The input-charge bench (benches/input_charge.sp, 2 kOhm a side, tt) on the
extracted array of revision 2c30f09 read -197 and -214 fC a cycle into the
two inputs at code 15 and mid-scale, and -267 and -278 fC at code 0: a DC
current of 0.20 to 0.28 uA out of the stage into the driver. The input
gates' wells were joined to the input while p1 was high and to vdd
whenever it was low, so their junctions and the wells' capacitance to the
substrate were charged from vdd in every amplify phase and emptied into
the input in the next sampling phase. The wells of side P and side N are
now shorted in the amplify phase, as the bottom plates are, and so sit at
the sampled common mode. A merged group in feedback holds its plate on an
output, up to 0.35 V above that level, so each group's sample gate has a
well of its own. It joins its side's well through a transmission gate
while the group samples and sits on vdd while the group is in feedback.
The PMOS of both role switches are 0.5 um long, because the off switch
stands between vdd and the input's well (27 nA at ff_hot in a 0.15 um
PMOS). The mean current into the two inputs is now 0.18 nA at tt and
0.28 nA at ff_hot (extracted array of revision dafc49e), and THD at
ss_cold is -77.2 dBc against -77.0 dBc before.

43 Edge read from a glitch at sf, 1.98 V and -20 C
===================================================

The phases bench read a 3.66 ns edge against 2 ns at the crossing
sf_cold_high, on s0b, which falls in 0.10 ns. When h0 falls with p2 at
the rising clock edge, it pulls s0b 0.20 V down through the 11.5 fF of
wiring that the two lines share in the drawn array. The measure took the
dip's crossing of the 90% level, 3.6 ns before the edge, as the edge's
start. The bench now times each edge between the last crossings of 10 and
90% in its window, and the row phase_gate_glitch (at most 0.25 V) judges
the deepest dip toward the other rail that a holding gate recovers from.
At sf_cold_high the slowest edge is now 0.503 ns (p1eb) and the largest
glitch 0.205 V (s0b), which still holds the group's PMOS sampling switches
off (phases bench on the extracted array of revision 2c30f09).

44 The two inputs' currents differ by 27 nA at mid-scale
========================================================

With the wells shorted P to N, the first reading of the input-charge bench
on the extracted array gave +13.8 nA into inp and -13.4 nA out of inn at
code 15 and mid-scale (tt), against 0.17 nA into each input with the
schematic array. Their mean, which is what the supplies deliver, is
0.18 nA. The difference flows from one input to the other through the
bottom plates and wells that are shared in the amplify phase, because the
drawn lines couple unequally to the two sides' plates and wells. The
array of revision 2c30f09 showed the same effect at 17 fC a cycle between
its sides. The row input_supply_current judges the mean of the two
currents, and the bench prints the difference as the input offset
current, 27 nA at tt, which gives 54 uV across a 2 kOhm source.

45 Input gates' junctions forward-biased at the phase edges
==========================================================

With the wells shorted P to N in the amplify phase, the thd deck at code
0, full scale, with the input common mode at 0.8 V and 1.0 V (``make
input_range`` on revision 53a9b07) reads the input gates' junctions up
to 160 mV forward at ss_cold, 140 mV at ss_hot, 129 mV at tt and 124 mV
at ff_hot, always between an input and its side's well. At code 15 the
thd deck of the sign-off (revision 43e6f37) reads 326 to 461 mV between
a side's well and group 0's well, across the PMOS of group 0's role
switch.

A run of the same decks with the wells written out (tt, not committed)
shows where they come from. Through the amplify phase the shared wells
sit about 0.44 V above the sampled common mode (1.34 V against inputs of
0.55 to 1.05 V), because the sample gates' PMOS couple the rising p1b
into the floating wells, and every junction is then reverse-biased by
0.29 V or more. As p1 rises, p1b falls and pulls the still-floating
wells 0.6 V down before the one-unit well switch joins them to the
inputs, and an input sits up to 124 mV above its well for about 1 ns,
then by 20 to 60 mV for about 10 ns while the well settles (0.9 ns above
50 mV in 7 us). As p1 falls at code 15, p1b lifts the side's well by
0.47 V within 0.5 ns, and group 0's well, one unit on its own gate line,
follows through the 0.5 um role switch about 0.5 ns later.

No supply path follows: the current of these junctions moves charge
between an input and a floating well, and the input-charge bench reads
0.34 nA at worst into the inputs at mid-scale. The edges could be made
clean by joining the wells to the inputs before p1b falls (the well
switch on an earlier phase) and with a wider well switch and role-switch
NMOS. That change needs the array redrawn and every row run again, and it
was not made in this revision, so the requirement that no junction of an
input gate is forward-biased stands open on the pending list
(input_range:spec:range_junctions).

46 Slow gain-bit edges flipped a register output in the linearity deck
=====================================================================

In a trial to cut the linearity deck's cost, the bench's gain bits were
given 20 ns edges. The integrator then took steps of 2 to 3 ns while a
register flop's D input crossed its threshold in the amplify phase, the
flip of the master latch inside one step took the slave latch with it,
and code0 fell at 10.809 and 26.809 us at tt, so the post refused the
record. With a 1 ns maximum step the output held, so the fault is
numerical. The bits keep their 1 ns edges, whose breakpoints hold the step
near 0.1 ns through the flop's input transition.

The deck now starts with one warm-up cycle instead of three. On the array
with the wells on vdd, that change with the KLU solver for the transient
took 17% less CPU time a run at tt and 19% at ss_cold, timed side by side
with the old deck, and moved each of the 32 figures of the row
step_linearity by at most 0.00006 dB against a spread of 0.00022 to
0.00028 dB between the samples of a corner. On the array whose wells are
shorted P to N, the same deck with KLU ran more than 15 CPU-minutes at tt
without finishing, against 4 min 43 s with ngspice's default solver, so
KLU was dropped and the deck keeps the default solver. The cause was not
traced.

47 Output common mode beyond 30 mV in two ss_hot draws of the column run
=======================================================================

The column run of the stage with the wells shorted P to N (200 draws a
corner, sweeps/column.toml, revisions 53a9b07 and 43e6f37) held every tt
draw within 10.8 mV, but at ss_hot two draws read 33.4 mV (sample 150)
and 32.5 mV (sample 59) against the 30 mV of the row column_common_mode,
with a sigma of 5.54 mV against 3.50 mV in the run of revision e4a9f7f,
and one draw (sample 191) stopped because ngspice could not find its
operating point. The eight ss_hot samples of continuous integration hold
the common mode within 8.2 mV. The cause was not traced in this revision,
and the row stands on the pending list.
