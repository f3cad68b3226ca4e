finegain column: common mode, gain and offset at codes 0 and 15, short
* ======================================================================
* column.sp  Whole stage, short run for many mismatch draws
* ======================================================================
.include ../cells/finegain.spice
.include ../cells/stage_control.spice
.include next_stage.spice
.include whole_stage.spice

* ----------------------------------------------------------------------
* Input per side for 0.4 V differential output
* ----------------------------------------------------------------------
.param a0  = {0.2*(87.5-0)/(87.5+0)}
.param a15 = {0.2*(87.5-15)/(87.5+15)}

* ----------------------------------------------------------------------
* Clock: sampling phase first, falling edge at 600 ns
* ----------------------------------------------------------------------
vclk  clks  0     pulse({vdd} 0 600n 1n 1n 399n 1u)

* ----------------------------------------------------------------------
* Input: three warm-up cycles, then codes 0 and 15 at +x and -x
* ----------------------------------------------------------------------
* The common-mode feedback starts from the nominal charge, so a draw's
* own offset is still settling, by about half a cycle. Its common mode
* is read in the last cycle.
vx    xs    0     pwl(0 0 3.05u 0 3.051u {a0} 4.05u {a0} 4.051u {-a0}
+ 5.05u {-a0} 5.051u {a15} 6.05u {a15} 6.051u {-a15})
bip   vips  0     v = 0.9 + v(xs)
bin   vins  0     v = 0.9 - v(xs)
rip   vips  inp   2k
rin   vins  inn   2k

* ----------------------------------------------------------------------
* Gain bits: code 0, then 15 from the sixth cycle
* ----------------------------------------------------------------------
vbits gs    0     pwl(0 0 4.8u 0 4.801u {vdd})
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
tran 1n 7.06u 0 10n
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
wrdata column.txt clk vip vin g3 g2 g1 g0 outp outn holdp holdn
.endc
.end
