finegain startup: output common mode after a supply ramp from 0 V
* ======================================================================
* startup.sp  Whole stage, start-up from discharged capacitors
* ======================================================================
.include ../cells/finegain.spice
.include ../cells/stage_control.spice
.include next_stage.spice
.include supply_ramp.spice

* ----------------------------------------------------------------------
* Zero input at the common mode, code 15
* ----------------------------------------------------------------------
bip   vips  0     v = 0.5*v(vdd)
bin   vins  0     v = 0.5*v(vdd)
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
+ v(outp) v(outn)
tran 1n 21u 0 10n uic
let vdd  = v(vdd)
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
wrdata startup.txt vdd clk vip vin g3 g2 g1 g0 outp outn
.endc
.end
