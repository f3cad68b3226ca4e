* ======================================================================
* finegain.spice  Fine-gain switched-capacitor stage, top level
* ======================================================================

* The stage is split in two so that the small-signal testbenches can hold
* the phases static and break the loop between the amplifier's outputs
* (otap, otan) and the output nets. finegain joins them.
*
* stage_control holds the gain register and the power-down synchronizer.
* The register takes the code as p1 rises, after the next stage has held
* its sample, so a code that changes while clk is low never reaches the
* amplify phase in progress. pd is taken on falling clk edges, and the
* phases, bias and holds act only on the edges that the synchronizer
* allows. Its netlist is in stage_control.spice, which every deck
* includes beside this file.
.subckt finegain vdd vss inp inn outp outn clk gain3 gain2 gain1 gain0
+ reset_n pd ibias vocm strobe
xphase    vdd vss clk park_sample park_amplify p1 p1b p1e p1eb p1d p1db p2 p2b strobe
+ phase_generator
xcontrol  vdd vss clk p1 reset_n pd gain3 gain2 gain1 gain0 code3 code2 code1 code0
+ park_sample park_amplify standby hold stage_control
xcore     vdd vss inp inn outp outn outp outn code3 code2 code1 code0 ibias vocm
+ p1 p1b p1e p1eb p1d p1db p2 p2b standby hold finegain_core

* register to the code drivers
cw_code3  code3  vss   5f
cw_code2  code2  vss   5f
cw_code1  code1  vss   5f
cw_code0  code0  vss   5f

* control to the phase generator, bias and common-mode feedback
cw_park_sample  park_sample  vss  5f
cw_park_amplify park_amplify vss  5f
cw_standby      standby      vss 10f
cw_hold         hold         vss 10f
.ends finegain

.subckt finegain_core vdd vss inp inn otap otan outp outn gain3 gain2 gain1 gain0
+ ibias vocm p1 p1b p1e p1eb p1d p1db p2 p2b standby hold

* ----------------------------------------------------------------------
* Bias, amplifier and common-mode feedback
* ----------------------------------------------------------------------
xbias  vdd vss ibias vbp vbpc vbnc vbn vbncm vcmtop standby        bias
xota   vdd vss sump sumn otap otan vbp vbpc vbnc vbn vcmfb         ota
xcmfb  vdd vss outp outn vocm vbncm vcmfb p1 p1b p2 p2b hold       cmfb

* ----------------------------------------------------------------------
* Code drivers
* ----------------------------------------------------------------------
xbit0  vdd vss gain0 p1 p2 s0 s0b h0 h0b f0 f0b  code_driver n=1
xbit1  vdd vss gain1 p1 p2 s1 s1b h1 h1b f1 f1b  code_driver n=2
xbit2  vdd vss gain2 p1 p2 s2 s2b h2 h2b f2 f2b  code_driver n=4
xbit3  vdd vss gain3 p1 p2 s3 s3b h3 h3b f3 f3b  code_driver n=8

* ----------------------------------------------------------------------
* Capacitor array
* ----------------------------------------------------------------------
xarray vdd vss inp inn sump sumn outp outn vcmtop
+ p1 p1b p1e p1eb p1d p1db p2 p2b
+ s0 s0b h0 h0b f0 f0b s1 s1b h1 h1b f1 f1b
+ s2 s2b h2 h2b f2 f2b s3 s3b h3 h3b f3 f3b
+ capacitor_array

* ----------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------
* The drawn array's extraction holds its own wiring (summing-node straps
* and buses, bottom-plate tracks, its share of the input, output, phase
* and code lines). The loads left are routes between blocks.

* array edge to the amplifier's input pair
cw_sump   sump   vss   5f
cw_sumn   sumn   vss   5f

* amplifier, common-mode feedback and next stage to the array edge
cw_outp   outp   vss  15f
cw_outn   outn   vss  15f

* input pins to the array edge
cw_inp    inp    vss  10f
cw_inn    inn    vss  10f

* phase generator to the common-mode feedback, code drivers and array
cw_p1     p1     vss  15f
cw_p1b    p1b    vss  15f
cw_p2     p2     vss  15f
cw_p2b    p2b    vss  15f

* phase generator to the array edge, phases that only the array uses
cw_p1e    p1e    vss   5f
cw_p1eb   p1eb   vss   5f
cw_p1d    p1d    vss   5f
cw_p1db   p1db   vss   5f

* bias to the array's top-plate reset row
cw_vcmtop vcmtop vss  10f

* amplifier to common-mode feedback, no share in the array
cw_vcmfb  vcmfb  vss   5f

.ends finegain_core
