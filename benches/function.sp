finegain function: gain of codes 0, 5, 10 and 15 from the next stage's held samples
* ======================================================================
* function.sp  Whole stage, gain per code and output common mode
* ======================================================================
.include ../cells/finegain.spice
.include ../cells/stage_control.spice
.include next_stage.spice
.include whole_stage.spice

* ----------------------------------------------------------------------
* Input per side for 0.4 V differential output, codes 0, 5, 10, 15
* ----------------------------------------------------------------------
.param a0  = {0.2*(87.5-0)/(87.5+0)}
.param a5  = {0.2*(87.5-5)/(87.5+5)}
.param a10 = {0.2*(87.5-10)/(87.5+10)}
.param a15 = {0.2*(87.5-15)/(87.5+15)}

* source impedance a side, set by the driver sweep
.param rsource = 2k

* ----------------------------------------------------------------------
* Clock: sampling phase first, falling edge at 600 ns
* ----------------------------------------------------------------------
vclk  clks  0     pulse({vdd} 0 600n 1n 1n 399n 1u)

* ----------------------------------------------------------------------
* Input: three warm-up cycles, then each code at +x and -x
* ----------------------------------------------------------------------
* Values change 50 ns into the sampling phase.
vx    xs    0     pwl(0 0 3.05u 0 3.051u {a0} 4.05u {a0} 4.051u {-a0}
+ 5.05u {-a0} 5.051u {a5} 6.05u {a5} 6.051u {-a5}
+ 7.05u {-a5} 7.051u {a10} 8.05u {a10} 8.051u {-a10}
+ 9.05u {-a10} 9.051u {a15} 10.05u {a15} 10.051u {-a15})
bip   vips  0     v = 0.9 + v(xs)
bin   vins  0     v = 0.9 - v(xs)
rip   vips  inp   {rsource}
rin   vins  inn   {rsource}

* ----------------------------------------------------------------------
* Gain bits: code 0 to cycle 4, 5 in 5-6, 10 in 7-8, 15 in 9-10
* ----------------------------------------------------------------------
* Bits change 200 ns into the amplify phase, and the register takes them
* as the next sampling phase starts.
vbit02 ga    0    pwl(0 0 4.8u 0 4.801u {vdd} 6.8u {vdd} 6.801u 0
+ 8.8u 0 8.801u {vdd})
vbit13 gb    0    pwl(0 0 6.8u 0 6.801u {vdd})
rg0   ga    gain0 1k
rg2   ga    gain2 1k
rg1   gb    gain1 1k
rg3   gb    gain3 1k

* ----------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------
xnext vdd vss outp outn strobe holdp holdn bottomp bottomn next_stage

.control
save v(clks) v(vips) v(vins) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
+ v(outp) v(outn) v(holdp) v(holdn)
+ v(bottomp) v(bottomn)
tran 1n 11.06u 0 10n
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
wrdata function.txt clk vip vin g3 g2 g1 g0 outp outn holdp holdn
.endc
.end
