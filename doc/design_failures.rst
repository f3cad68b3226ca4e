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

The noise estimate at tt and 85 C was 314 uV against 300 uV. The sampled
kT/C of the summing nodes gives 153 uV, as budgeted, but the amplifier and
its switches give 275 uV at the output against 150 uV budgeted. Most of it
is the drain-current noise of the folded cascode's NMOS sinks (about 130 uV
from the sinks on vbn and 89 uV from those on vcmfb, each side), whose
transconductance is larger than the input pair's.
