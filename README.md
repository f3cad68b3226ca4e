# foyer-gain: fine-gain switched-capacitor amplifier

foyer-gain is a fully differential switched-capacitor gain stage with an
intrinsic sample-and-hold, for the column readout of a low-power image
sensor on SKY130 with 1.8 V devices. It gives 0 to +3 dB in 0.2 dB steps
on a static 4-bit code k, with the approximated-log gain
G = (87.5 + k)/(87.5 - k), at 1 MS/s and about 120 uW.

The gain is a ratio of 10 fF MIM units. Each side holds 87.5 fixed sampling
units, 72.5 fixed feedback units and 15 merged units in groups of 1, 2, 4
and 8. Merged capacitor switching puts the bit-1 groups on the sampling side
and leaves the bit-0 groups in feedback, so only 15 units a side are
switched, and a half unit is a series pair of units.

## 1 Block diagram

The blocks and the signal path are shown below. Each block is one
hand-written SPICE subcircuit in cells/, and cells/finegain.spice wires them
with estimated wire loads.

```
 clk ──► phase_generator ──► p1e p1 p1d p2 (and complements) ──────┐
                         └─► strobe (to the next stage)            │
 gain[3:0] ──► code_driver ×4 ──► sample, share, feedback ─────────┤
                                                                   ▼
 inp, inn ──► capacitor_array ──► sump, sumn ──► ota ──┬──► outp, outn ──► next stage
                    ▲  feedback units and bit-0 groups ┘         │
 ibias ──► bias ──► vbp vbpc vbnc vbn vbncm vcmtop              │
 vocm ──► cmfb ◄── outp, outn      cmfb ──► vcmfb ──► ota ◄──────┘
```

## 2 Ports

The ports of the `finegain` subcircuit are listed in the next table.

| Port | Direction | Description |
|:-----|:----------|:------------|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, common mode 0.9 V, 1 Vpp/G(k) differential for full scale |
| outp, outn | output | common mode 0.9 V, 1 Vpp differential full scale, valid at the end of the amplify phase, 1 pF load a side |
| clk | input | 1 MHz, high 600 ns (sampling), low 400 ns (amplify) |
| gain3 to gain0 | input | static code k, gain3 the most significant bit |
| ibias | input | 5 uA bench current into an NMOS diode |
| vocm | input | 0.9 V output common-mode reference |
| strobe | output | buffered copy of the amplify phase, for the next stage's sampling switch |

The next stage must open its sampling switch as strobe falls. The outputs
are shorted to each other 4 ns or more after that (phases bench).

## 3 Results

The figures below are from the schematic (no layout is drawn yet), each
from `signoff sim signoff/finegain.toml BENCH --corner tt`, with the
mismatch samples that its row asks for. RESULTS_TABLE

## 4 Set-up

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with
the packages in requirements.txt, and `signoff`, the sign-off command
installed on the machine. `signoff` judges every figure against the
specification's limits, and only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list, signoff/pending.

| Command | What it does |
|:--------|:-------------|
| `make stage` | the whole stage at the typical corner, printing the gain of codes 0, 5, 10 and 15 |
| `make test` | the measurement tests (pytest), then `signoff run` on every configuration in signoff/ |

`make test` is what continuous integration runs, through .ci/run, and it
prints the pending list at its end.

## 5 Layout of the project

| Folder | Content |
|:-------|:--------|
| cells/ | one subcircuit a block, and the top level finegain.spice |
| benches/ | ngspice testbenches, one for each figure of the specification and each block target |
| finegain/ | measurement code (records, gain per code, line fit, settling, THD, start-up) |
| tests/ | pytest tests of the measurement code, and their records in tests/cases/ |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| doc/ | error budget, design review, and notes on design failures |
