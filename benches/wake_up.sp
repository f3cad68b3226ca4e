finegain wake_up: samples after power-down ends, code 15
* ======================================================================
* wake_up.sp  Whole stage, wake-up from power-down
* ======================================================================
.include ../cells/finegain.spice
.include ../cells/stage_control.spice
.include next_stage.spice
.include whole_stage.spice

* pd is high from the start, so the stage parks at the rising clock edge
* at 3 us and stays in power-down until pd falls at pd_fall. The worst
* point of the clock for pd_fall comes from the wake-up sweep.
.param pd_high = 1
.param pd_fall = 5.61u
.param x15 = {0.2*(87.5-15)/(87.5+15)}
.param stop = {pd_fall + 11.06u}
.csparam vddc = {vdd}
.csparam pdfall = {pd_fall}
.csparam stop = {stop}

* ----------------------------------------------------------------------
* Clock, input and code
* ----------------------------------------------------------------------
vclk  clks  0     pulse({vdd} 0 600n 1n 1n 399n 1u)

* +x and -x in turn, changing 50 ns into each sampling phase
vx    xs    0     pulse({x15} {-x15} 1.05u 1n 1n 0.999u 2u)
bip   vips  0     v = 0.9 + v(xs)
bin   vins  0     v = 0.9 - v(xs)
rip   vips  inp   2k
rin   vins  inn   2k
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
+ v(outp) v(outn) v(holdp) v(holdn) v(bottomp) v(bottomn) v(pd) v(strobe)
+ v(xdut.p1) v(xdut.p2) v(xdut.hold) v(xdut.xcore.xcmfb.holdb)
tran 1n $&stop 0 10n

* ----------------------------------------------------------------------
* Phases parked until the first sampling phase, preset released before p2
* ----------------------------------------------------------------------
let half = vddc/2
let first_sample = 0
let first_amplify = 0
let hold_off = 0
let holdb_off = 0
meas tran first_sample when v(xdut.p1)=$&half rise=1 td=$&pdfall
meas tran first_amplify when v(xdut.p2)=$&half rise=1 td=$&pdfall
meas tran hold_off when v(xdut.hold)=$&half fall=1 td=$&pdfall
meas tran holdb_off when v(xdut.xcore.xcmfb.holdb)=$&half rise=1 td=$&pdfall
if first_sample = 0 or first_amplify = 0 or hold_off = 0 or holdb_off = 0
  echo "wake_up: a phase or the hold did not move after pd fell"
  quit 1
end

* A runt on p2 as the first sampling phase begins would come before the
* first full p2, so it shortens first_sample_ns.
let parked_end = first_sample - 10n
let phase_max = 1
meas tran phase_max max v(xdut.p1) from=3.1u to=$&parked_end
let p1_max = phase_max
meas tran phase_max max v(xdut.p2) from=3.1u to=$&parked_end
let parked_phase_mv = max(p1_max, phase_max)*1e3
let first_sample_ns = (first_amplify - first_sample)*1e9
let preset_gap_ns = (first_amplify - max(hold_off, holdb_off))*1e9
echo "parked_phase_mv = $&parked_phase_mv"
echo "first_sample_ns = $&first_sample_ns"
echo "preset_gap_ns = $&preset_gap_ns"

* ----------------------------------------------------------------------
* Record
* ----------------------------------------------------------------------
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
wrdata wake_up.txt clk vip vin g3 g2 g1 g0 outp outn holdp holdn pd strobe
.endc
.end
