finegain linearity: gain of all 16 codes from the next stage's held samples
* ======================================================================
* linearity.sp  Whole stage, gain of every code for the line fit
* ======================================================================
.include ../cells/finegain.spice
.include ../cells/stage_control.spice
.include next_stage.spice
.include whole_stage.spice

* ----------------------------------------------------------------------
* Clock: sampling phase first, falling edge at 600 ns
* ----------------------------------------------------------------------
vclk  clks  0     pulse({vdd} 0 600n 1n 1n 399n 1u)

* ----------------------------------------------------------------------
* Gain bits: a binary count, one code every two cycles from cycle 1
* ----------------------------------------------------------------------
* Bits change 200 ns into the amplify phase, and the register takes them
* as the next sampling phase starts. Their edges are kept at 1 ns. With
* 20 ns edges the integrator took steps of 2 to 3 ns across the flip of a
* register flop's master latch, and the flop's output fell in the amplify
* phase. A 1 ns maximum step held it, so the fall is numerical.
vbit0 g0s   0     pulse(0 {vdd} 2.8u  1n 1n 1.999u  4u)
vbit1 g1s   0     pulse(0 {vdd} 4.8u  1n 1n 3.999u  8u)
vbit2 g2s   0     pulse(0 {vdd} 8.8u  1n 1n 7.999u  16u)
vbit3 g3s   0     pulse(0 {vdd} 16.8u 1n 1n 15.999u 32u)
rg0   g0s   gain0 1k
rg1   g1s   gain1 1k
rg2   g2s   gain2 1k
rg3   g3s   gain3 1k

* ----------------------------------------------------------------------
* Input: +x then -x for each code, 0.4 V differential at the output
* ----------------------------------------------------------------------
* The input follows the code that the register holds, 50 ns into the
* sampling phase, from copies of the bit sources 250 ns later. Cycle 0 is
* the only warm-up cycle, because the common-mode feedback starts settled.
vsign sign  0     pulse(1 -1 2.05u 1n 1n 0.999u 2u)
vin0  c0s   0     pulse(0 1 3.05u  1n 1n 1.999u  4u)
vin1  c1s   0     pulse(0 1 5.05u  1n 1n 3.999u  8u)
vin2  c2s   0     pulse(0 1 9.05u  1n 1n 7.999u  16u)
vin3  c3s   0     pulse(0 1 17.05u 1n 1n 15.999u 32u)
bcode code  0     v = 8*u(v(c3s)-0.5) + 4*u(v(c2s)-0.5) + 2*u(v(c1s)-0.5)
+ + u(v(c0s)-0.5)
bx    xs    0     v = u(time-1.05e-6) * v(sign) * 0.2*(87.5-v(code))/(87.5+v(code))
* source impedance a side, set by the driver sweep
.param rsource = 2k
bip   vips  0     v = 0.9 + v(xs)
bin   vins  0     v = 0.9 - v(xs)
rip   vips  inp   {rsource}
rin   vins  inn   {rsource}

* ----------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------
xnext vdd vss outp outn strobe holdp holdn bottomp bottomn next_stage

.control
save v(clks) v(vips) v(vins) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
+ v(outp) v(outn)
+ v(holdp) v(holdn) v(bottomp) v(bottomn)
tran 1n 33.06u 0 10n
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
wrdata linearity.txt clk vip vin g3 g2 g1 g0 outp outn holdp holdn
.endc
.end
