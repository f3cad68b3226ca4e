finegain wake_up_ramp: supply ramp with pd high, then pd released, code 15
* ======================================================================
* wake_up_ramp.sp  Whole stage, power-down through the supply ramp
* ======================================================================
.include ../cells/finegain.spice
.include ../cells/stage_control.spice
.include next_stage.spice
.include supply_ramp.spice

* pd is high through a ramp of 5 us. The stage runs while the power-on
* reset holds the synchronizer, parks at the rising clock edge at 8 us,
* and wakes after pd falls at pd_fall.
.param ramp_time = 5u
.param pd_high = 1
.param pd_fall = 9.61u
.param x15 = {0.2*(87.5-15)/(87.5+15)}
.param stop = {pd_fall + 11.06u}
.csparam stop = {stop}

* ----------------------------------------------------------------------
* Input +x and -x in turn about half the supply, code 15
* ----------------------------------------------------------------------
vx    xs    0     pulse({x15} {-x15} 1.05u 1n 1n 0.999u 2u)
bip   vips  0     v = 0.5*v(vdd) + v(xs)
bin   vins  0     v = 0.5*v(vdd) - v(xs)
rip   vips  inp   2k
rin   vins  inn   2k
bbits gs    0     v = v(vdd)
rg0   gs    gain0 1k
rg1   gs    gain1 1k
rg2   gs    gain2 1k
rg3   gs    gain3 1k

* ----------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------
xnext vdd vss outp outn strobe holdp holdn bottomp bottomn next_stage

.control
set num_threads=1
save v(vdd) v(clks) v(vips) v(vins) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
+ v(outp) v(outn) v(holdp) v(holdn) v(bottomp) v(bottomn) v(pd) v(strobe)
tran 1n $&stop 0 10n uic
let vdd   = v(vdd)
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
let pd    = v(pd)
let strobe = v(strobe)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata wake_up.txt vdd clk vip vin g3 g2 g1 g0 outp outn holdp holdn pd strobe
.endc
.end
