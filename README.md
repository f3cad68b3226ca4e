# foyer-gain: fine-gain switched-capacitor amplifier

foyer-gain is a fully differential switched-capacitor gain stage with an
intrinsic sample-and-hold, for the column readout of a low-power image
sensor on SKY130 with 1.8 V devices. It gives 0 to +3 dB in 0.2 dB steps
on a static 4-bit code k, with the approximated-log gain
G = (87.5 + k)/(87.5 - k), at 1 MS/s and about 135 uW, and it has a
power-down mode for the frames and columns that are not read.

The gain is a ratio of 10 fF MIM units. Each side holds 87.5 fixed sampling
units, 72.5 fixed feedback units and 15 merged units in groups of 1, 2, 4
and 8. Merged capacitor switching puts the bit-1 groups on the sampling side
and leaves the bit-0 groups in feedback, so only 15 units a side are
switched, and a half unit is a series pair of units.

From the project's root, with the tools and packages of section 4:

```
make stage
make test
```

`make stage` draws and extracts the capacitor array where build/ lacks
it, then runs
`signoff sim signoff/finegain.toml function --corner tt --samples 0 --at vdd=1.8`,
which prints the function bench's figures at tt (gain error, output
common-mode error, and the gain of codes 0, 5, 10 and 15 in dB) and each
row that they judge, with its limit. `make test` prints the pytest
result, then runs `signoff run` on each configuration in signoff/, each
ending on its verdict line, `SIGNOFF PASS` or `SIGNOFF OPEN` (all that
failed is pending), and at its end the pending list, signoff/pending. Any
other verdict fails it. It takes about an hour on 8 cores (section 3).

## 1 Block diagram

The blocks and the signal path are shown below. Each block is one
hand-written SPICE subcircuit in cells/, and cells/finegain.spice wires
them with estimated loads for the wires between blocks. The capacitor array
with its switches is drawn (layout/capacitor_array.py), and every
whole-stage bench simulates its extraction.

```
 clk ──► phase_generator ──► p1e p1 p1d p2 (and complements) ──────┐
   │          ▲          └─► strobe (to the next stage)            │
   │          park_sample, park_amplify                            │
 pd ────► stage_control ──► standby (bias), hold (cmfb)            │
 gain[3:0] ─► (register  ─► code_driver ×4 ─► sample, share,       │
 reset_n ───►  on p1)                          feedback ───────────┤
                                                                   ▼
 inp, inn ──► capacitor_array (drawn) ──► sump, sumn ──► ota ──┬──► outp, outn ──► next stage
                    ▲  feedback units and bit-0 groups ────────┘         │
 ibias ──► bias ──► vbp vbpc vbnc vbn vbncm vcmtop                       │
 vocm ──► cmfb ◄── outp, outn      cmfb ──► vcmfb ──► ota ◄──────────────┘
```

## 2 Ports

The ports of the `finegain` subcircuit are listed in the next table.

| Port | Direction | Description |
|:-----|:----------|:------------|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, common mode 0.9 V, 1 Vpp/G(k) differential for full scale |
| outp, outn | output | common mode 0.9 V, 1 Vpp differential full scale, valid at the end of the amplify phase, 1 pF load a side through a sampling switch at least as strong as an lvt NMOS 8/0.15 um beside a PMOS 16/0.15 um |
| clk | input | 1 MHz, high 600 ns (sampling), low 400 ns (amplify) |
| gain3 to gain0 | input | code k, gain3 the most significant bit, taken by the gain register as p1 rises, 4.1 to 7.3 ns after clk rises |
| reset_n | input | asynchronous reset of the gain register to code 0 and of the power-down synchronizer to normal operation, active low |
| pd | input | power-down, active high, CMOS levels, may change at any point of the clock; taken at falling clk edges |
| ibias | input | 5 uA bench current into an NMOS diode |
| vocm | input | 0.9 V output common-mode reference |
| strobe | output | buffered copy of the amplify phase, for the next stage's sampling switch |

The next stage must open its sampling switch as strobe falls. The outputs
are shorted to each other 4 ns or more after that (phases bench).

## 3 Results

The datasheet (foyer-gain: fine-gain switched-capacitor amplifier IP, in
doc/) gives every figure of the stage with its source and run: the gain
per code from the schematic, the extracted array and the model, the
specification table with typical, worst corner and margin, noise and its
split, the input charge a cycle and the driver's source impedance, the
model's yields and SNDR, the register, the plots and the known limits. The
main rows are summarised in the next table, from the clean-clone sign-off
run (`.ci/run`, `make test`) of revision 43e6f37 on 2026-12-22 at the four
corners (tt at 1.8 V and 27 C, ss_cold at 1.62 V and -20 C, ss_hot at
1.62 V and 85 C, ff_hot at 1.98 V and 85 C). Every whole-stage figure
comes from the stage with the drawn capacitor array's extraction, the
cells of the gain register and the power-down synchronizer in
transistors, and the schematics of the other blocks.

| Row | Limit | tt | Worst, corner | Source | Bench |
|:----|:------|---:|:--------------|:-------|:------|
| Gain error, codes 0, 5, 10, 15 | 0.1 dB | 0.0127 dB | 0.0155 dB, ff_hot | extracted array | function |
| Step linearity, 16 codes, before trim, 8 samples a corner | 0.04 dB (stretch 0.02) | 0.0086 dB | 0.0089 dB, ss_hot | extracted array | linearity |
| Settling error at 400 ns, code 15 | 0.05% | 0.0015% | 0.0127%, ss_hot | extracted array | settling |
| THD, 1 Vpp differential, code 15 | -66 dBc (stretch -70) | -82.6 dBc | -77.2 dBc, ss_cold | extracted array | thd |
| Input-referred noise, code 0, 85 C (estimate) | 300 uV rms (stretch 270) | 234 uV | 257 uV, ff_hot | extracted array | noise |
| Phase margin, differential and common-mode loop | 60 and 55 deg | 88.7 and 88.1 deg | 88.3 deg, ff_hot, and 88.1 deg, tt | extracted array | stability |
| Output common-mode error, mismatch included | 30 mV | 0.5 mV | 8.2 mV, tt sample 7 | extracted array | function |
| Cycles to recover from a 1.62 to 1.98 V supply step (project) | 3 | 0 | 0 | extracted array | supply_step |
| Supply power, 1.8 V, 27 C | 250 uW (stretch 150) | 134.9 uW | tt only | extracted array | power |
| Standby supply current, clock running (project) | 1 uA | 0.195 uA | 0.446 uA, ff_hot | extracted array | standby |
| DC current from the supplies into the inputs, mid-scale (project) | 10 nA | 0.18 nA | 0.34 nA, ss_hot | extracted array | input_charge |
| Cycles to wake from power-down, code 15 (project) | 10 | 6 | 6 at every corner, also after a supply ramp | extracted array | wake_up |
| Model against transistors, per code | 0.01 dB | 0.0004 dB | 0.0009 dB, ss_hot | model | model |
| Gain-error and step-linearity yield, 10,000 draws, 95% lower bound | 99% (project) | 99.97% | 99.97% | model | model_yield |
| Register and power-down benches, reset test | 0 | 0 and 0 | no corner | RTL in Icarus | logic |
| Logic flow: violations, slow and fast slack | 0, 0 ns, 0 ns | 0, 0.62 ns, 0.13 ns | one run | routed layout | flow |

`signoff run signoff/finegain.toml` read SIGNOFF PASS, and every planted
fault was caught: the early top-plate phase taken from the sampling chain
(phase_early_lead), the OTA's NMOS cascodes on the sinks' bias (the
model's gain yield), the register clearing to code 15 (logic_bench), the
bias network's bench-current clamp left out (standby), the input gates'
wells back on vdd in the amplify phase (input_supply_current, 435 nA at
ff_hot against 10 nA), and a dummy unit on a summing node (LVS of the
array).
`signoff run signoff/capacitor_array.toml` read SIGNOFF PASS in the same
run.

In power-down (pd high, clock running) the stage draws 0.195 uA at tt and
0.446 uA at ff_hot, its worst corner, against the project's 1 uA, and it
takes 6 cycles at every corner from pd falling to a sample within 30 mV
and 0.1 dB, against 10 (the same run; datasheet, section 12).

The driver delivers about 3.2 pF a side of charge per volt a cycle at
code 15 and 2.2 pF at code 0 (tt, input-charge bench, extracted array),
and no supply path reaches the inputs: the mean DC current into them at
mid-scale is 0.34 nA at worst (ss_hot, the same clean-clone run), against
the project's 10 nA (datasheet, section 7). The driver may have a source
impedance of up to 16 kOhm a side: there every code stays within
0.002 dB of its gain at 2 kOhm, step linearity within 0.02 dB and THD
within -70 dBc at every corner (`make driver` on revision 43e6f37,
extracted array, SIGNOFF PASS).

Across a column array, 200 fixed-seed draws of a short whole-stage bench
at tt hold the output common-mode error within 13.7 mV at its mean plus
four times the 95% upper bound of sigma, and every draw within 10.8 mV,
against 30 mV. At ss_hot the same measure is 25.1 mV, but two of 200
draws read 33.4 and 32.5 mV and one found no operating point, so the row
column_common_mode stands open there (sweeps/column.toml on revisions
53a9b07 and 43e6f37; mismatch runs, section 4; design failure note 47).
The input-referred offset has a sigma of 4.05 mV at code 0 and 3.46 mV at
code 15 at tt. The offset is column fixed-pattern noise, which the
readout's correlated double sampling removes.

The clean-clone run of f70752c took 44 min 36 s on 8 cores with nothing
else running, against the 30 minutes that continuous integration aims at,
and this stands on the pending list with the attempts recorded in the
datasheet, section 13. The CPU-minutes of each bench of that run are
listed in the next table, each run taken from the first to the last file
time of its folder, beside the figures of the clean-clone runs of 43e6f37
and of 5e7b0a4 (the power-down mode). The benches of the stage
configuration took 279 CPU-minutes in all, against 409 and 364, and the
planted faults took 8.0 minutes of the run's time, the span of the input
wells' fault, which extracts the array again and runs the input-charge
bench at four corners. A blank reason in the table means a change within
the spread between runs that the next paragraph gives.

| Bench | Runs | CPU-minutes, f70752c | CPU-minutes, 43e6f37 | CPU-minutes, 5e7b0a4 | Why it changed since 5e7b0a4 |
|:------|-----:|---------------------:|---------------------:|---------------------:|:-----------------------------|
| linearity | 32 | 143.3 | 194.7 | 233.1 | one warm-up cycle instead of three (33.06 us) |
| function | 21 | 31.3 | 47.1 | 30.7 | |
| thd | 5 | 22.2 | 33.0 | 25.7 | |
| model | 4 | 18.2 | 30.5 | 18.1 | |
| startup | 4 | 11.0 | 15.1 | 13.0 | |
| input_charge | 4 | 10.0 | 17.5 | new | 20.1 us a run |
| wake_up_ramp | 4 | 8.5 | 15.5 | 8.3 | |
| supply_step | 4 | 7.1 | 11.8 | 6.4 | |
| wake_up | 4 | 6.5 | 11.5 | 6.2 | |
| settling | 4 | 4.3 | 5.9 | 5.7 | |
| code_change | 4 | 4.0 | 6.2 | 3.7 | |
| register | 4 | 3.2 | 5.2 | 3.4 | |
| standby | 4 | 2.4 | 4.2 | 2.6 | |
| every other bench | 41 | 7.3 | 11.0 | 7.4 | |

Revisions f70752c, eaeba63 and 43e6f37 simulate the same circuits with
the same decks (between them only documents, the pending list and a
refactor of the input-charge post changed), yet their clean-clone runs
took 44 min 36 s, 52 min 59 s and 67 min 40 s, and each bench of the
43e6f37 run took 1.36 to 1.82 times its CPU-minutes of the f70752c run.
CPU-minutes read from file times therefore differ by up to 82% between
clean-clone runs of this machine kind, for a cause not found; design
failure note 41 records a like disagreement between side-by-side timings
and clean-clone figures. Against 5e7b0a4 every bench other than linearity
and input_charge took 0.75 to 1.11 times its CPU time, inside that spread,
so no part of those changes is traced to the array whose wells are
shorted P to N; no bench was timed side by side on the two arrays. The
linearity deck's own cut was timed side by side on the earlier array: 17%
less CPU time a run at tt and 19% at ss_cold, with each of the 32 figures
within 0.00006 dB (design failure note 46).

## 4 Set-up

The project needs ngspice, Magic and netgen, the SKY130 kit under
`$PDK_ROOT`, Python 3 with the packages in requirements.txt (the klayout
module draws the array, with `$PYTHON_EXE` where it is set), Icarus
Verilog, and for the register's flow Yosys, OpenROAD, KLayout and
OpenROAD-flow-scripts in `$FLOW_HOME`, and `signoff`,
the sign-off command installed on the machine. `signoff` judges every figure against the
specification's limits, and only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list, signoff/pending.

| Command | What it does |
|:--------|:-------------|
| `make stage` | the whole stage at the typical corner, printing the gain of codes 0, 5, 10 and 15 |
| `make layout` | the capacitor array's GDS, build/layout/capacitor_array.gds, from its klayout.db script |
| `make extraction` | Magic's extraction of that GDS with parallel devices merged, build/layout/capacitor_array.reduced.spice, which the stage benches simulate |
| `make register` | the gain register and power-down synchronizer (stage_control) through the OpenROAD flow in build/flow, then its final netlist as cells/stage_control.spice |
| `make logic` | the Icarus testbenches of the register and the power-down synchronizer, printing failures and unknown outputs |
| `make plots` | the datasheet's PNG plots in doc/ from the records of a whole `signoff run` in build/signoff/finegain |
| `make picture` | doc/capacitor_array_layout.png from that GDS |
| `make test` | the measurement tests (pytest), then `signoff run` on every configuration in signoff/ |
| `make wake_up` | the wake_up deck with pd falling at eight points of the clock period at the four corners (sweeps/wake_up.toml), outside continuous integration |
| `make leakage` | the standby deck with a supply meter on each block, at the four corners (sweeps/leakage.toml), outside continuous integration |
| `make mismatch` | settling and THD at ss_hot with eight fixed-seed mismatch samples (sweeps/mismatch.toml), outside continuous integration |
| `make crossings` | the block benches and the function, settling and THD benches of the whole stage at the crossings of the supply, temperature and passive ranges and of the skewed processes (sweeps/crossings.toml), outside continuous integration |
| `make driver` | the function bench over the input's source impedance, step linearity and THD at the stated impedance, every corner (sweeps/driver.toml), then the highest impedance that holds (finegain.driver), outside continuous integration |
| `make input_range` | the thd deck at code 0, full scale, with the input common mode at 0.8 V and 1.0 V, printing THD and the input gates' largest junction forward bias (sweeps/input_range.toml), outside continuous integration |
| `make column` | the short column bench with 200 fixed-seed mismatch draws at tt and ss_hot (sweeps/column.toml), then the spread of its common mode, gain error and offsets, outside continuous integration |
| `make contributors` | the column bench at tt with mismatch in one block at a time, to rank what sets the spread |

`make test` is what continuous integration runs, through .ci/run, and it
prints the pending list at its end.

## 5 Layout of the project

| Folder | Content |
|:-------|:--------|
| cells/ | one subcircuit a block, and the top level finegain.spice |
| layout/ | the klayout.db script that draws the capacitor array, and the script that merges parallel devices of its extraction |
| benches/ | ngspice testbenches, one for each figure of the specification and each block target, and in benches/model the block decks of the model |
| finegain/ | measurement code (records, gain per code, line fit, settling, THD, start-up, input charge, the driver sweep's highest impedance) |
| gainmodel/ | the model of errors and noise, its netlist and block-run readers, and its two command benches |
| tests/ | pytest tests of the measurement code, the netlist merge and the model, their inputs in tests/cases/, and planted faults in tests/faults/ |
| logic/ | the gain register and power-down synchronizer in SystemVerilog, their Icarus testbenches, their OpenROAD flow and the converter of the netlist to SPICE |
| signoff/ | the sign-off configurations, the specification's limits and the pending list |
| sweeps/ | configurations of the longer runs, which continuous integration does not make, the script that quiets all blocks' mismatch but one, and the one that puts a supply meter on each block |
| doc/ | the datasheet with its plots and their script, error budget, stability, harmonic distortion, supply steps and rejection, the model, design review, notes on design failures, and the mismatch and crossing runs |

## 6 Capacitor array layout

The capacitor array and its switches are drawn by layout/capacitor_array.py
with klayout.db, and the GDS is built, never committed. The 356 units of
the array stand in 20 columns and 18 rows inside one ring of dummy units,
on a pitch of 5.2 by 3.7 um. The columns run P, N, N, P across the array,
so that each side is mirrored about the centre, and every merged group and
both fixed groups take point-symmetric pairs of slots. Groups 0 to 3 sit
in the four columns nearest the centre. The four spare slots and the ring
are dummies with both plates on vss.

Top plates join met4 straps beside each column, which meet the summing-node
buses on met5 above the array. The top-plate and middle-node resets sit
between the array and those buses. Bottom plates reach met2 tracks beside
each column and run down to a met3 channel that also carries the inputs,
outputs and phase and code lines. The tracks of the merged groups run
under a vss met4 shield. The transmission
gates stand in three rows below the channel. The PMOS of each fixed input
gate sit in an n-well island of their side's well (wellp, welln), and the
PMOS of each merged group's sample gate in an island of the group's own
well (well0p to well3n). A fourth row holds the gates that join each
side's well to its input in the sampling phase, short the two sides'
wells in the amplify phase, and join each group's well to its side's well
or to vdd by the group's role. The half units join top plate to top
plate, and their middle nodes rise on met5 to their resets.

The figures of the drawn array are listed in the next table. They come from
`signoff run signoff/capacitor_array.toml` on the extracted array.

| Figure | Value |
|:-------|------:|
| Size | 112.0 x 187.1 um |
| Units, dummies included | 440 (84 dummies) |
| Worst group error against the side's own unit (tt, ss_cold, ff_hot) | 0.53%, ff_hot |
| Extracted unit with its plate-edge fringe, tt | 10.63 fF |
| Summing node to vss, extracted | 64 fF (sumn) and 69 fF (sump) |

The stage benches simulate Magic's extraction with parallel devices merged
(86 MOSFET and 21 MIM instances in place of 802 MOSFETs and 440 units),
which `make extraction` builds, and signoff matches that netlist to the
schematic before it simulates it. On a revision before the present OTA and
next stage, one `signoff sim signoff/finegain.toml function --corner tt
--samples 0 --at vdd=1.8` on each netlist gave the same gains within
3e-6 dB and the CPU times in the next table.

| Array netlist | Function bench at tt, CPU time |
|:--------------|-------------------------------:|
| Schematic | 57 s |
| Extraction, parallel devices merged | 81 s |
| Extraction as Magic writes it | 296 s |

Every whole-stage figure of section 3 comes from the merged extraction.

A picture of the layout is in doc/capacitor_array_layout.png.

## 7 Gain register and power-down control

The stage's logic is one block, `stage_control` (logic/stage_control.sv),
which holds the gain register (logic/gain_register.sv) and the power-down
synchronizer (logic/power_down.sv). The register takes gain[3:0] on the
rising edge of p1, at the start of the sampling phase, and clears to code
0 while reset_n is low. The synchronizer samples pd on the falling edges
of clk and drives the phase generator's park inputs, the bias network's
standby and the common-mode feedback's hold (datasheet, section 12). The
block goes through the stock OpenROAD flow for sky130hd (logic/flow), and
`make register` writes its final netlist as a subcircuit of kit standard
cells, cells/stage_control.spice, which is committed with a header that
names its sources. Its ports are listed in the next table.

| Port | Direction | Description |
|:-----|:----------|:------------|
| vdd, vss | supply | the stage's supply, also on the cells' wells |
| clk | input | the stage's clock, for the synchronizer |
| p1 | input | sampling phase from the phase generator, the register's clock |
| reset_n | input | asynchronous clear to code 0 and to normal operation, active low |
| pd | input | power-down request, asynchronous |
| gain3 to gain0 | input | code from the pins, changed in the amplify phase and settled 200 ns before p1 rises |
| code3 to code0 | output | code to the code drivers, code3 the most significant bit |
| park_sample | output | holds p1, p1e and p1d low, changes just after a falling clk edge |
| park_amplify | output | holds p2 and strobe low, changes just after a rising clk edge |
| standby | output | turns the bias network, the OTA and vcmtop off |
| hold | output | outputs on vocm and vcmfb on vbncm, in power-down and the first sampling phase after it |

The flow's constraints hold the code pins to 5 ns after p1 rises, and the
gain and reset inputs to the window from 100 ns after p1 rises to 200 ns
before the next rise. park_sample must settle before the next rising edge
of clk, park_amplify before the next falling edge, and hold within 3 ns of
the falling edge that ends the first sampling phase. Both corners use the
kit's Liberty views nearest outside the stage's ranges (ss at 1.60 V and
100 C, ff at 1.95 V and -40 C) with a 5% derate. The flow leaves out the
kit's delay cells, whose static current at ss_hot took most of the standby
limit (design failure note 40). In the benches signoff simulates each
standard cell from the kit's layout of the cell, extracted with
capacitance, by a `[[cell]]` entry in signoff/finegain.toml, because the
kit's SPICE gives the cells' devices no junction areas.

The figures in the next table come from the clean-clone sign-off run of
revision 5e7b0a4, and the counts of checks from `make logic` on the same
logic.

| Row | Limit | Figure | Source |
|:----|:------|:-------|:-------|
| logic_bench | 0 | 0 mismatches in 53,063 register checks over 10,000 cycles, and 0 state mismatches, wrong codes, runt phases or glitches in 34,312 power-down checks over 10,146 cycles with pd at every ns of the clock | RTL in Icarus |
| logic_reset | 0 | 0 unknown bits after reset and 16 later clocks | RTL in Icarus |
| flow_violations | 0 | 0 (routing, antenna, KLayout DRC, slew and capacitance) | routed layout |
| flow_slack_slow | 0 ns | 0.62 ns, hold binding | routed layout, extracted parasitics |
| flow_slack_fast | 0 ns | 0.13 ns, hold binding | routed layout, extracted parasitics |
| register_codes | 0 | 0 at tt, ss_cold, ss_hot and ff_hot, the code kept through a power-down | final netlist, cells' layouts extracted |
| register_delay | 5 ns | 0.69 ns (tt), 1.22 ns (ss_cold), 1.13 ns (ss_hot), 0.49 ns (ff_hot) | final netlist, cells' layouts extracted |

The final netlist holds nine flip-flops (five sky130_fd_sc_hd__dfrtp_1 and
four dfrtn_1), an and2_2, an or2_1, a clock tree of three clkbuf_1 for
each clock and two clkbuf_2 hold buffers, 302 transistors. The flow
inserts no port buffers, because the block's ports connect to the stage's
own gates and every cell is simulated in each whole-stage run.
