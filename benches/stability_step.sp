finegain stability_step: overshoot of a small step in the amplify phase
* ======================================================================
* stability_step.sp  Whole stage, small-step overshoot at code 15
* ======================================================================
.include ../cells/finegain.spice
.include ../cells/stage_control.spice
.include next_stage.spice
.include whole_stage.spice

* 20 mV differential at the output keeps the loop out of slewing
.param xs15 = {0.01*(87.5-15)/(87.5+15)}

* ----------------------------------------------------------------------
* Clock: three normal cycles, then a 2 us amplify phase
* ----------------------------------------------------------------------
vclk  clks  0     pwl(0 {vdd}
+ 0.6u {vdd} 0.601u 0 1.0u 0 1.001u {vdd}
+ 1.6u {vdd} 1.601u 0 2.0u 0 2.001u {vdd}
+ 2.6u {vdd} 2.601u 0 3.0u 0 3.001u {vdd}
+ 3.6u {vdd} 3.601u 0 5.6u 0 5.601u {vdd})

vx    xs    0     pwl(0 0 3.05u 0 3.051u {xs15})
bip   vips  0     v = 0.9 + v(xs)
bin   vins  0     v = 0.9 - v(xs)
rip   vips  inp   2k
rin   vins  inn   2k
vbits gs    0     {vdd}
rg0   gs    gain0 1k
rg1   gs    gain1 1k
rg2   gs    gain2 1k
rg3   gs    gain3 1k

xnext vdd vss outp outn strobe holdp holdn bottomp bottomn next_stage

.control
save v(outp) v(outn)
tran 0.1n 5.55u 0 0.5n
let vd = v(outp) - v(outn)

* Loop window and settled tail
* The loop's own overshoot peaks within 70 ns of the step for 60 degrees
* at the 6.6 MHz crossover, so the peak is sought in the 250 ns after the
* amplify phase starts. Later the output carries a slow tail of its own
* (tau near 240 ns), which the floor takes in.
meas tran final  find vd at=5.55u
meas tran peak   max  vd from=3.61u to=3.86u
meas tran closing find vd at=3.86u
let tail_start = 3.86u
let tail = abs(vd - final)*(time ge tail_start)
let stray = vecmax(tail)
if final < 5m
  echo "stability_step: the output step is missing"
  quit 1
end
if abs(closing - final) > 0.01*final
  echo "stability_step: the step is not within 1% of its final value 250 ns after the step, so the window misses the loop's response"
  quit 1
end

let overshoot_pct = 100*(peak - final)/final
let floor_pct = 100*stray/final
echo "overshoot_pct = $&overshoot_pct"
echo "floor_pct = $&floor_pct"

* Second-order estimate, given only for an overshoot of three floors or
* more: damping from overshoot, margin from damping.
if overshoot_pct > 3*floor_pct
  let logo = ln(overshoot_pct/100)
  let zeta = -logo/sqrt(pi^2 + logo^2)
  let pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
  echo "pm_deg = $&pm"
else
  echo "stability_step: the overshoot is within three floors, so no margin is derived from it"
end
.endc
.end
