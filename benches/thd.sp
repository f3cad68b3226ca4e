finegain thd: coherent sine at code 15, 1 Vpp differential output
* ======================================================================
* thd.sp  Whole stage, distortion of the held output samples
* ======================================================================
.include ../cells/finegain.spice
.include next_stage.spice

* 7 cycles in 64 samples at 1 MS/s, 1 Vpp differential at code 15
.param fin   = {7e6/64}
.param x15   = {0.25*(87.5-15)/(87.5+15)}
.param vcmin = 0.9

* ----------------------------------------------------------------------
* Supplies, bias current and references
* ----------------------------------------------------------------------
vdd   vdd   0     {vdd}
vss   vss   0     0
ibias vdd   ibias 5u
vvocm vocms 0     0.9
rvocm vocms vocm  500

* ----------------------------------------------------------------------
* Clock: sampling phase first, falling edge at 600 ns
* ----------------------------------------------------------------------
vclk  clks  0     pulse({vdd} 0 600n 1n 1n 399n 1u)
rclk  clks  clk   50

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
* Stage and next stage
* ----------------------------------------------------------------------
xdut  vdd vss inp inn outp outn clk gain3 gain2 gain1 gain0 ibias vocm strobe
+ finegain
xnext vdd vss outp outn strobe holdp holdn bottomp bottomn next_stage

* The sense capacitors of the common-mode feedback start with the charge
* they hold once settled (outputs at 0.9 V, vcmfb at vbncm), because the
* loop otherwise takes ten cycles or more to pull the outputs off a rail.
.param vcmfb0 = 0.6
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.xcore.vcmfb)={vcmfb0}

.control
set num_threads=1
op
let settled_vcmfb = v(xdut.xcore.vbncm)
alterparam vcmfb0 = $&settled_vcmfb
reset
save v(clks) v(vips) v(vins) v(gs) v(outp) v(outn) v(holdp) v(holdn)
+ v(bottomp) v(bottomn)
tran 1n 70.05u 0 10n
let clk   = v(clks)
let vip   = v(vips)
let vin   = v(vins)
let g3    = v(gs)
let g2    = v(gs)
let g1    = v(gs)
let g0    = v(gs)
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
