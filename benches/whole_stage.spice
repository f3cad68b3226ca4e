* ======================================================================
* whole_stage.spice  Stage under test with supplies, testbench
* ======================================================================

* ----------------------------------------------------------------------
* Supplies, bias current and references
* ----------------------------------------------------------------------
* The supply holds {vdd} unless a deck sets these levels and times
* after its include (supply_step.sp), and 1 Ohm stands for its source
* and wiring. The bench current is taken from vdd, so it is counted in
* i(vdd), and vbench meters it on its own. It holds 5 uA through a supply
* step, and falls off within about 0.1 V of vdd as a mirror's output
* would, which limits ibias while the bias network wakes up.
.param supply_low  = {vdd}
.param supply_high = {vdd}
.param supply_up   = 1
.param supply_down = 2
.param supply_edge = 100n

vdd      supply  0       pwl(0 {supply_low} {supply_up} {supply_low}
+ {supply_up + supply_edge} {supply_high} {supply_down} {supply_high}
+ {supply_down + supply_edge} {supply_low})
rsupply  supply  vdd     1
vss      vss     0       0
vbench   vdd     bench   0
bibias   bench   ibias   i = 5u*tanh(v(bench, ibias)/0.05)
vvocm    vocms   0       0.9
rvocm    vocms   vocm    500

* Clock source impedance, driven on clks by the deck's own clock
rclk     clks    clk     50

* Reset of the gain register, released 100 ns after the start, high at
* the supply
vrelease release 0       pwl(0 0 100n 0 101n 1)
breset   resets  0       v = v(release)*v(supply)
rreset   resets  reset_n 1k

* Power-down, low unless a deck sets pd_high = 1 after its include. It
* then falls at pd_fall.
.param pd_high = 0
.param pd_fall = 1
vpdstep  pdstep  0       pwl(0 {pd_high} {pd_fall} {pd_high} {pd_fall + 1n} 0)
bpd      pds     0       v = v(pdstep)*v(supply)
rpd      pds     pd      1k

* ----------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------
xdut  vdd vss inp inn outp outn clk gain3 gain2 gain1 gain0 reset_n pd ibias vocm
+ strobe finegain

* ----------------------------------------------------------------------
* Settled start of the common-mode feedback
* ----------------------------------------------------------------------
* The sense capacitors of the common-mode feedback start with the charge
* they hold once settled (outputs at 0.9 V, vcmfb at vbncm), because the
* loop otherwise takes ten cycles or more to pull the outputs off a rail.
* This control block runs ahead of the deck's own, so the deck must
* include this file before its .control line.
.param vcmfb0 = 0.6
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.xcore.vcmfb)={vcmfb0}

.control
set num_threads=1
op
let settled_vcmfb = v(xdut.xcore.vbncm)
alterparam vcmfb0 = $&settled_vcmfb
reset
.endc
