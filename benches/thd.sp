finegain thd: coherent sine at code 15, 1 Vpp differential output
* ======================================================================
* thd.sp  Whole stage, distortion of the held output samples
* ======================================================================
.include ../cells/finegain.spice
.include ../cells/stage_control.spice
.include next_stage.spice
.include whole_stage.spice

* 5 cycles in 32 samples at 1 MS/s, 1 Vpp differential at code 15
.param fin   = {5e6/32}
.param x15   = {0.25*(87.5-15)/(87.5+15)}
.param vcmin = 0.9

* ----------------------------------------------------------------------
* Clock: sampling phase first, falling edge at 600 ns
* ----------------------------------------------------------------------
vclk  clks  0     pulse({vdd} 0 600n 1n 1n 399n 1u)

* ----------------------------------------------------------------------
* Input sine around vcmin
* ----------------------------------------------------------------------
vx    xs    0     sin(0 {x15} {fin})
bip   vips  0     v = vcmin + v(xs)
bin   vins  0     v = vcmin - v(xs)
rip   vips  inp   2k
rin   vins  inn   2k

* ----------------------------------------------------------------------
* Code 15
* ----------------------------------------------------------------------
vbits gs    0     {vdd}
rg0   gs    gain0 1k
rg1   gs    gain1 1k
rg2   gs    gain2 1k
rg3   gs    gain3 1k

* ----------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------
xnext vdd vss outp outn strobe holdp holdn bottomp bottomn next_stage

.control
save v(clks) v(vips) v(vins) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
+ v(outp) v(outn) v(holdp) v(holdn)
+ v(bottomp) v(bottomn)
tran 1n 35.05u 0 10n
let clk   = v(clks)
let vip   = v(vips)
let vin   = v(vins)
let g3    = v(xdut.code3)
let g2    = v(xdut.code2)
let g1    = v(xdut.code1)
let g0    = v(xdut.code0)
let outp  = v(outp)
let outn  = v(outn)
let holdp = v(holdp) - v(bottomp)
let holdn = v(holdn) - v(bottomn)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata thd.txt clk vip vin g3 g2 g1 g0 outp outn holdp holdn
.endc
.end
