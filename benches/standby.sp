finegain standby: supply current in power-down with the clock running
* ======================================================================
* standby.sp  Whole stage, supply current in power-down
* ======================================================================
.include ../cells/finegain.spice
.include ../cells/stage_control.spice
.include next_stage.spice
.include whole_stage.spice

* pd is high from the start and never falls. The stage runs from the
* settled start while reset_n is low, and parks at the rising clock edge
* at 2 us.
.param pd_high = 1
.param pd_fall = 1
.param x15 = {0.2*(87.5-15)/(87.5+15)}
.csparam vddc = {vdd}

* ----------------------------------------------------------------------
* Clock, input and code
* ----------------------------------------------------------------------
vclk  clks  0     pulse({vdd} 0 600n 1n 1n 399n 1u)

* The driver keeps alternating +x and -x at code 15.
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
* Next stage, on a supply of its own
* ----------------------------------------------------------------------
vddn  vddn  0     {vdd}
xnext vddn vss outp outn strobe holdp holdn bottomp bottomn next_stage

.control
save i(vdd) i(vbench) i(vvocm) v(xdut.p1) v(xdut.p2) v(xdut.standby) v(ibias)
+ v(outp) v(outn)
tran 1n 9.01u 0 10n

* ----------------------------------------------------------------------
* Averages over four whole clock periods, 2 us after parking
* ----------------------------------------------------------------------
let isupply = 1
let ibench = -1
let ireference = 1
meas tran isupply avg i(vdd) from=5u to=9u
meas tran ibench avg i(vbench) from=5u to=9u
meas tran ireference avg i(vvocm) from=5u to=9u
let standby_ua = (-isupply - ibench)*1e6
let bench_ua = ibench*1e6
let reference_na = ireference*1e9

* ----------------------------------------------------------------------
* Parked state
* ----------------------------------------------------------------------
let phase_max = 1
let standby_min = 0
let ibias_max = 1
let common_max = 1
let common_min = 0
meas tran phase_max max v(xdut.p1) from=3.1u to=9u
let p1_max = phase_max
meas tran phase_max max v(xdut.p2) from=3.1u to=9u
let phase_mv = max(p1_max, phase_max)*1e3
meas tran standby_min min v(xdut.standby) from=3.1u to=9u
meas tran ibias_max max v(ibias) from=5u to=9u
let ibias_mv = ibias_max*1e3
let common = (v(outp) + v(outn))/2
meas tran common_max max common from=5u to=9u
meas tran common_min min common from=5u to=9u
let hold_error_mv = max(abs(common_max - 0.9), abs(common_min - 0.9))*1e3

if standby_min < vddc*0.9
  echo "standby: the stage left power-down after 2.1 us"
  quit 1
end
echo "standby_ua = $&standby_ua"
echo "bench_ua = $&bench_ua"
echo "reference_na = $&reference_na"
echo "parked_phase_mv = $&phase_mv"
echo "ibias_mv = $&ibias_mv"
echo "hold_error_mv = $&hold_error_mv"
.endc
.end
