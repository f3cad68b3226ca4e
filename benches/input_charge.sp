finegain input_charge: charge that the driver delivers into each input, codes 0 and 15
* ======================================================================
* input_charge.sp  Whole stage, charge a cycle into each input
* ======================================================================
.include ../cells/finegain.spice
.include ../cells/stage_control.spice
.include next_stage.spice
.include whole_stage.spice

* Full scale per side is 1 Vpp differential at the output
.param x0      = 0.25
.param x15     = {0.25*(87.5-15)/(87.5+15)}
.param vcmin   = 0.9
.param rsource = 2k

* ----------------------------------------------------------------------
* Clock: sampling phase first, falling edge at 600 ns
* ----------------------------------------------------------------------
vclk  clks  0     pulse({vdd} 0 600n 1n 1n 399n 1u)

* ----------------------------------------------------------------------
* Input: three cycles a level, -x, 0 and +x at code 0, then at code 15
* ----------------------------------------------------------------------
* Levels change 50 ns before the sampling phase, while the input gates
* are open, so each cycle's window (mid-amplify to mid-amplify) holds one
* level only. The third cycle of a level is the one read.
vx    xs    0     pwl(0 0 1.95u 0 1.951u {-x0} 4.95u {-x0} 4.951u 0
+ 7.95u 0 7.951u {x0} 10.95u {x0} 10.951u {-x15}
+ 13.95u {-x15} 13.951u 0 16.95u 0 16.951u {x15})
bip   vips  0     v = vcmin + v(xs)
bin   vins  0     v = vcmin - v(xs)
rip   vips  inpr  {rsource}
rin   vins  innr  {rsource}

* ammeters into the stage's inputs
vmeasp inpr inp   0
vmeasn innr inn   0

* ----------------------------------------------------------------------
* Gain bits: code 0, then code 15 from the sampling phase at 11 us
* ----------------------------------------------------------------------
vbits gs    0     pwl(0 0 10.85u 0 10.851u {vdd})
rg0   gs    gain0 1k
rg1   gs    gain1 1k
rg2   gs    gain2 1k
rg3   gs    gain3 1k

* ----------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------
xnext vdd vss outp outn strobe holdp holdn bottomp bottomn next_stage

.control
save v(clks) v(xdut.p1) v(vips) v(vins) v(xdut.code3) v(xdut.code2) v(xdut.code1)
+ v(xdut.code0) i(vmeasp) i(vmeasn)
tran 1n 20.1u 0 10n
let clk   = v(clks)
let p1    = v(xdut.p1)
let vip   = v(vips)
let vin   = v(vins)
let g3    = v(xdut.code3)
let g2    = v(xdut.code2)
let g1    = v(xdut.code1)
let g0    = v(xdut.code0)
let qp    = integ(i(vmeasp))
let qn    = integ(i(vmeasn))
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata input_charge.txt clk p1 vip vin g3 g2 g1 g0 qp qn
.endc
.end
