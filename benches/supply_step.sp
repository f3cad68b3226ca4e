finegain supply_step: recovery from a supply step of 1.62 to 1.98 V and back at code 15
* ======================================================================
* supply_step.sp  Whole stage, supply step up and down at code 15
* ======================================================================
.include ../cells/finegain.spice
.include ../cells/stage_control.spice
.include next_stage.spice
.include whole_stage.spice

* ----------------------------------------------------------------------
* Supply: 1.62 to 1.98 V in 100 ns and back, at every corner
* ----------------------------------------------------------------------
* Each edge starts 10 ns into an amplify phase, so that it lands on the
* output being read, and five samples follow it. The stage was back
* within its bounds from the first sample at tt. These values replace the
* defaults of whole_stage.spice.
.param supply_low  = 1.62
.param supply_high = 1.98
.param supply_up   = 3.61u
.param supply_down = 8.61u
.param supply_edge = 100n

* Input per side for 0.4 V differential output at code 15
.param a15 = {0.2*(87.5-15)/(87.5+15)}

* ----------------------------------------------------------------------
* Clock and code at the supply's level
* ----------------------------------------------------------------------
vunit unit  0     pulse(1 0 600n 1n 1n 399n 1u)
bclk  clks  0     v = v(unit)*v(supply)

bbits gs    0     v = v(supply)
rg0   gs    gain0 1k
rg1   gs    gain1 1k
rg2   gs    gain2 1k
rg3   gs    gain3 1k

* ----------------------------------------------------------------------
* Input: +x and -x in turn, changing 50 ns into the sampling phase
* ----------------------------------------------------------------------
vx    xs    0     pulse({-a15} {a15} 50n 1n 1n 999n 2u)
bip   vips  0     v = 0.9 + v(xs)
bin   vins  0     v = 0.9 - v(xs)
rip   vips  inp   2k
rin   vins  inn   2k

* ----------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------
xnext vdd vss outp outn strobe holdp holdn bottomp bottomn next_stage

.control
save v(clks) v(vips) v(vins) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
+ v(outp) v(outn) v(vdd)
tran 1n 13.01u 0 10n
let clk  = v(clks)
let vip  = v(vips)
let vin  = v(vins)
let g3   = v(xdut.code3)
let g2   = v(xdut.code2)
let g1   = v(xdut.code1)
let g0   = v(xdut.code0)
let outp = v(outp)
let outn = v(outn)
let vdd  = v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata supply_step.txt clk vip vin g3 g2 g1 g0 outp outn vdd
.endc
.end
