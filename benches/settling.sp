finegain settling: full-scale step at code 15 against a 5 us amplify phase
* ======================================================================
* settling.sp  Whole stage, settling at the end of the amplify phase
* ======================================================================
.include ../cells/finegain.spice
.include ../cells/stage_control.spice
.include next_stage.spice
.include whole_stage.spice

* Half of the 1 V differential full scale, per side, at code 15
.param x15 = {0.25*(87.5-15)/(87.5+15)}

* ----------------------------------------------------------------------
* Clock: three normal cycles, then normal and 5 us amplify phases
* ----------------------------------------------------------------------
* Cycles 3 and 5 have the normal 400 ns amplify phase, cycles 4 and 6
* a 5 us one that gives the final value for the same input.
vclk  clks  0     pwl(0 {vdd}
+ 0.6u {vdd}  0.601u 0  1.0u 0  1.001u {vdd}
+ 1.6u {vdd}  1.601u 0  2.0u 0  2.001u {vdd}
+ 2.6u {vdd}  2.601u 0  3.0u 0  3.001u {vdd}
+ 3.6u {vdd}  3.601u 0  4.0u 0  4.001u {vdd}
+ 4.6u {vdd}  4.601u 0  9.6u 0  9.601u {vdd}
+ 10.2u {vdd} 10.201u 0 10.6u 0 10.601u {vdd}
+ 11.2u {vdd} 11.201u 0 16.2u 0 16.201u {vdd})

* ----------------------------------------------------------------------
* Input: zero, then +x for cycles 3 and 4, -x for cycles 5 and 6
* ----------------------------------------------------------------------
vx    xs    0     pwl(0 0 3.05u 0 3.051u {x15} 9.65u {x15} 9.651u {-x15})
bip   vips  0     v = 0.9 + v(xs)
bin   vins  0     v = 0.9 - v(xs)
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
+ v(outp) v(outn)
tran 1n 16.26u 0 10n
let clk  = v(clks)
let vip  = v(vips)
let vin  = v(vins)
let g3   = v(xdut.code3)
let g2   = v(xdut.code2)
let g1   = v(xdut.code1)
let g0   = v(xdut.code0)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata settling.txt clk vip vin g3 g2 g1 g0 outp outn
.endc
.end
