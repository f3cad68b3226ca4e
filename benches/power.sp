finegain power: supply power over four cycles in steady state
* ======================================================================
* power.sp  Whole stage, average supply power at 1 MS/s
* ======================================================================
.include ../cells/finegain.spice
.include ../cells/stage_control.spice
.include next_stage.spice
.include whole_stage.spice

.param x15 = {0.2*(87.5-15)/(87.5+15)}
.csparam vddc = {vdd}

* ----------------------------------------------------------------------
* Clock: sampling phase first, falling edge at 600 ns
* ----------------------------------------------------------------------
vclk  clks  0     pulse({vdd} 0 600n 1n 1n 399n 1u)

* ----------------------------------------------------------------------
* Input: +x and -x in turn at code 15
* ----------------------------------------------------------------------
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
* The next stage has supplies of its own, so its strobe inverter is not
* counted here.
vddn  vddn  0     {vdd}
xnext vddn vss outp outn strobe holdp holdn bottomp bottomn next_stage

.control
save i(vdd)
tran 1n 7.01u 0 10n
meas tran isupply avg i(vdd) from=3u to=7u
if isupply > -1e-12
  echo "power: the supply current average did not come out"
  quit 1
end
let supply_uw = -isupply*vddc*1e6
echo "supply_uw = $&supply_uw"
.endc
.end
