finegain model next_stage: held sample against the stage's output, codes 0 and 15
* ======================================================================
* next_stage.sp  Next stage's read term for the gain model
* ======================================================================
.include ../next_stage.spice
.csparam vddc = {vdd}

* The run sets the stage's output resistance and capacitance at codes 0
* and 15 (output_ohm_k0, output_ff_k0, output_ohm_k15, output_ff_k15).

* ----------------------------------------------------------------------
* Supplies and phases
* ----------------------------------------------------------------------

vdd   vdd   0     {vdd}
vss   vss   0     0

vclk  clks  0     pulse({vdd} 0 600n 1n 1n 399n 1u)
rclk  clks  clk   50
xphase vdd vss clk vss vss p1 p1b p1e p1eb p1d p1db p2 p2b strobe phase_generator

* estimated wire loads of the stage's top level
cw_p1   p1   vss 15f
cw_p1b  p1b  vss 15f
cw_p2   p2   vss 15f
cw_p2b  p2b  vss 15f
cw_p1e  p1e  vss 5f
cw_p1eb p1eb vss 5f
cw_p1d  p1d  vss 5f
cw_p1db p1db vss 5f

* ----------------------------------------------------------------------
* Stage output
* ----------------------------------------------------------------------

* Differential level of each cycle, held from the clock's falling edge
* to 10 ns after its rising edge, where the stage's outputs are shorted.
* The first pair of cycles warms the phase generator up.
vlevel level 0 pwl(0 0
+  0.601u  0.4   1.010u  0.4   1.011u 0
+  1.601u -0.4   2.010u -0.4   2.011u 0
+  2.601u  0.4   3.010u  0.4   3.011u 0
+  3.601u -0.4   4.010u -0.4   4.011u 0)

bsourcep sourcep 0 v = 0.9 + v(level)/2
bsourcen sourcen 0 v = 0.9 - v(level)/2

* code 0
rout0p sourcep outp0 {output_ohm_k0}
rout0n sourcen outn0 {output_ohm_k0}
cout0p outp0   vss   {output_ff_k0*1f}
cout0n outn0   vss   {output_ff_k0*1f}
xnext0 vdd vss outp0 outn0 strobe holdp0 holdn0 bottomp0 bottomn0 next_stage

* code 15
rout15p sourcep outp15 {output_ohm_k15}
rout15n sourcen outn15 {output_ohm_k15}
cout15p outp15  vss    {output_ff_k15*1f}
cout15n outn15  vss    {output_ff_k15*1f}
xnext15 vdd vss outp15 outn15 strobe holdp15 holdn15 bottomp15 bottomn15 next_stage

.control
set num_threads=1
save v(clks) v(p2) v(strobe) v(outp0) v(outn0) v(holdp0) v(holdn0) v(bottomp0) v(bottomn0)
+ v(outp15) v(outn15) v(holdp15) v(holdn15) v(bottomp15) v(bottomn15)
tran 0.1n 4.1u 0 2n

* ----------------------------------------------------------------------
* Amplify window, third cycle
* ----------------------------------------------------------------------

let half = vddc/2
let p2rise = -1e30
let strobefall = -1e30
meas tran p2rise when v(p2)=half rise=3
meas tran strobefall when v(strobe)=half fall=3
if strobefall > -1e29
  if p2rise > -1e29
    let window = 1e9*(strobefall - p2rise)
    echo "amplify_ns = $&window"
  end
end

* ----------------------------------------------------------------------
* Record
* ----------------------------------------------------------------------

let clk    = v(clks)
let out0   = v(outp0) - v(outn0)
let held0  = (v(holdp0) - v(bottomp0)) - (v(holdn0) - v(bottomn0))
let out15  = v(outp15) - v(outn15)
let held15 = (v(holdp15) - v(bottomp15)) - (v(holdn15) - v(bottomn15))
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata next_stage.txt clk out0 held0 out15 held15
.endc

.end
