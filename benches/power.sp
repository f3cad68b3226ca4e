finegain power: supply power over four cycles in steady state
* ======================================================================
* power.sp  Whole stage, average supply power at 1 MS/s
* ======================================================================
.include ../cells/finegain.spice
.include next_stage.spice

.param x15 = {0.2*(87.5-15)/(87.5+15)}
.csparam vddc = {vdd}

* ----------------------------------------------------------------------
* Supplies, bias current and references
* ----------------------------------------------------------------------
* The bench current is taken from vdd, so it is counted in i(vdd).
vdd   vdd   0     {vdd}
vss   vss   0     0
ibias vdd   ibias 5u
vvocm vocms 0     0.9
rvocm vocms vocm  500

vclk  clks  0     pulse({vdd} 0 600n 1n 1n 399n 1u)
rclk  clks  clk   50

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
* Stage and next stage
* ----------------------------------------------------------------------
* The next stage has supplies of its own, so its strobe inverter is not
* counted here.
vddn  vddn  0     {vdd}
xdut  vdd vss inp inn outp outn clk gain3 gain2 gain1 gain0 ibias vocm strobe
+ finegain
xnext vddn vss outp outn strobe holdp holdn bottomp bottomn next_stage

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
