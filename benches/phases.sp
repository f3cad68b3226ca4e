finegain phases: phase generator and code drivers on the array
* ======================================================================
* phases.sp  Phase generator and code drivers on the array
* ======================================================================

.param vmid=0.9 vtop=0.25

Vsupply  vdd     0       {vdd}
Vground  vss     0       0

* ----------------------------------------------------------------------
* Clock and code
* ----------------------------------------------------------------------

* high for 600 ns from the start, so the latch powers up in p1
Vclock   clocksrc  0     pulse({vdd} 0 600n 1n 1n 398n 1000n)
Rclock   clocksrc  clk   50

* code 15 toggles every sample and share gate
Vcode    codesrc   0     {vdd}
Rbit0    codesrc   bit0  1k
Rbit1    codesrc   bit1  1k
Rbit2    codesrc   bit2  1k
Rbit3    codesrc   bit3  1k

* ----------------------------------------------------------------------
* Blocks under test
* ----------------------------------------------------------------------

XPHASES  vdd vss clk vss vss p1 p1b p1e p1eb p1d p1db p2 p2b strobe phase_generator

XDRIVER0 vdd vss bit0 p1 p2 s0 s0b h0 h0b f0 f0b code_driver n=1
XDRIVER1 vdd vss bit1 p1 p2 s1 s1b h1 h1b f1 f1b code_driver n=2
XDRIVER2 vdd vss bit2 p1 p2 s2 s2b h2 h2b f2 f2b code_driver n=4
XDRIVER3 vdd vss bit3 p1 p2 s3 s3b h3 h3b f3 f3b code_driver n=8

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------

XARRAY vdd vss inp inn sump sumn outp outn vcmtop p1 p1b p1e p1eb p1d p1db p2 p2b
+ s0 s0b h0 h0b f0 f0b s1 s1b h1 h1b f1 f1b s2 s2b h2 h2b f2 f2b s3 s3b h3 h3b f3 f3b
+ capacitor_array

Vmid     mid     0       {vmid}
Vcmtop   vcmtop  0       {vtop}
Rinp     mid     inp     2k
Rinn     mid     inn     2k
Routp    mid     outp    1k
Routn    mid     outn    1k
XCLOADP  outp    vss     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=100 mult=100
XCLOADN  outn    vss     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=100 mult=100

* common-mode feedback switches, four unit gates on each phase
XMCMN1   mid     p1      mid     vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58 m=4 mult=4
XMCMP1   mid     p1b     mid     vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58 m=4 mult=4
XMCMN2   mid     p2      mid     vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58 m=4 mult=4
XMCMP2   mid     p2b     mid     vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58 m=4 mult=4

* next-stage sampling gate
Cstrobe  strobe  0       50f

.csparam vddc={vdd}

.control
set num_threads=1
save v(p1) v(p1b) v(p1e) v(p1eb) v(p1d) v(p1db) v(p2) v(p2b) v(strobe) v(s0) v(s0b) v(h0) v(h0b) v(s1) v(s1b) v(h1) v(h1b) v(s2) v(s2b) v(h2) v(h2b) v(s3) v(s3b) v(h3) v(h3b)
tran 0.02n 3100n 0 2n

* ----------------------------------------------------------------------
* Crossings and glitches in the third cycle
* ----------------------------------------------------------------------
* The clock rises at 2000 ns, falls at 2600 ns and rises at 3000 ns, and
* every gate crosses half supply once after each clock edge. Edges are
* timed on the last crossings of 10 and 90%, because a gate that holds can
* dip through 90% as another gate switches.
*
* A glitch is the deepest trough toward the other rail that a gate climbs
* back out of while it holds, over the period from its crossing after the
* rise at 2000 ns to its crossing after the rise at 3000 ns. The gate is
* clipped at its rail, so overshoot and the kick ahead of its own edge
* count for nothing.
*
* Each gate's scratch vectors are dropped once it is read, because every
* vector lookup scans the whole plot, and with the measures of every gate
* in place the glitch loop ran 3.5 times slower.
let half = vddc / 2
let low = vddc / 10
let high = vddc * 9 / 10
let missing = 0
let edge = 0
let glitch = 0
set glitch_gate = none

foreach gate p1 p1b p1e p1eb p1d p1db p2 p2b strobe s0 s0b h0 h0b s1 s1b h1 h1b s2 s2b h2 h2b s3 s3b h3 h3b

  * A failed measure keeps the value set here, so it is counted.
  let after_early_rise_$gate = 1
  let after_fall_$gate = 1
  let after_rise_$gate = 1
  let low_after_fall_$gate = 1
  let high_after_fall_$gate = 1
  let low_after_rise_$gate = 1
  let high_after_rise_$gate = 1
  meas tran after_early_rise_$gate when v($gate)=$&half cross=1 from=1990n to=2290n
  meas tran after_fall_$gate when v($gate)=$&half cross=1 from=2590n to=2890n
  meas tran after_rise_$gate when v($gate)=$&half cross=1 from=2990n to=3290n
  meas tran low_after_fall_$gate when v($gate)=$&low cross=last from=2590n to=2890n
  meas tran high_after_fall_$gate when v($gate)=$&high cross=last from=2590n to=2890n
  meas tran low_after_rise_$gate when v($gate)=$&low cross=last from=2990n to=3290n
  meas tran high_after_rise_$gate when v($gate)=$&high cross=last from=2990n to=3290n

  foreach crossing after_early_rise_$gate after_fall_$gate after_rise_$gate low_after_fall_$gate high_after_fall_$gate low_after_rise_$gate high_after_rise_$gate
    if $crossing > 0.5
      let missing = missing + 1
    end
  end

  if missing = 0

    * slowest edge
    let gate_edge = abs(high_after_fall_$gate - low_after_fall_$gate)
    if gate_edge > edge
      let edge = gate_edge
    end
    let gate_edge = abs(high_after_rise_$gate - low_after_rise_$gate)
    if gate_edge > edge
      let edge = gate_edge
    end

    * deepest trough of each hold, closing in from both ends
    let wave = v($gate)
    let glitch_$gate = 0
    let hold = 0
    while hold < 2
      if hold = 0
        let left = nint(length(time) * mean(time lt after_early_rise_$gate))
        let right = nint(length(time) * mean(time le after_fall_$gate)) - 1
        let rising = high_after_rise_$gate - low_after_rise_$gate
      else
        let left = nint(length(time) * mean(time lt after_fall_$gate))
        let right = nint(length(time) * mean(time le after_rise_$gate)) - 1
        let rising = high_after_fall_$gate - low_after_fall_$gate
      end

      * a gate held low is read upside down
      if rising > 0
        let trace = wave
        let rail = vddc
      else
        let trace = -wave
        let rail = 0
      end

      let left_top = trace[left]
      let right_top = trace[right]
      if left_top > rail
        let left_top = rail
      end
      if right_top > rail
        let right_top = rail
      end
      let depth = 0
      while left < right
        if left_top <= right_top
          let left = left + 1
          let level = trace[left]
          if level > left_top
            let left_top = level
            if left_top > rail
              let left_top = rail
            end
          end
          if left_top - level > depth
            let depth = left_top - level
          end
        else
          let right = right - 1
          let level = trace[right]
          if level > right_top
            let right_top = level
            if right_top > rail
              let right_top = rail
            end
          end
          if right_top - level > depth
            let depth = right_top - level
          end
        end
      end

      if depth > glitch_$gate
        let glitch_$gate = depth
      end
      let hold = hold + 1
    end

    print glitch_$gate
    if glitch_$gate > glitch
      let glitch = glitch_$gate
      set glitch_gate = $gate
    end
  end

  unlet after_early_rise_$gate low_after_fall_$gate high_after_fall_$gate low_after_rise_$gate high_after_rise_$gate
end

* ----------------------------------------------------------------------
* Switch timing
* ----------------------------------------------------------------------
* A switch is open once both of its gates are past half supply. The early
* top-plate phase p1e has its own lead figure, its dummies on p1eb switch
* nothing, and p1d closes the output short, which strobe_gap covers.
let fall_off = 0
foreach gate p1 p1b p1d p1db s0 s0b s1 s1b s2 s2b s3 s3b
  if after_fall_$gate > fall_off
    let fall_off = after_fall_$gate
  end
end

let fall_on = 1
let rise_off = 0
foreach gate p2 p2b h0 h0b h1 h1b h2 h2b h3 h3b
  if after_fall_$gate < fall_on
    let fall_on = after_fall_$gate
  end
  if after_rise_$gate > rise_off
    let rise_off = after_rise_$gate
  end
end

let rise_on = 1
foreach gate p1 p1b p1e s0 s0b s1 s1b s2 s2b s3 s3b
  if after_rise_$gate < rise_on
    let rise_on = after_rise_$gate
  end
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
let gap_fall = (fall_on - fall_off) * 1e9
let gap_rise = (rise_on - rise_off) * 1e9
let nonoverlap = gap_fall
let max_gap = gap_rise
if gap_rise < gap_fall
  let nonoverlap = gap_rise
  let max_gap = gap_fall
end
let p1e_lead = (after_fall_p1 - after_fall_p1e) * 1e9

* the output short closes on whichever of its gates moves first
let short_close = after_rise_p1d
if after_rise_p1db < short_close
  let short_close = after_rise_p1db
end
let strobe_gap = (short_close - after_rise_strobe) * 1e9

* clk crosses half supply 0.5 ns before each period ends
let clk_to_p1 = (after_rise_p1 - 2999.5n) * 1e9
let edge = edge * 1e9

if missing = 0
  echo "nonoverlap_ns = $&nonoverlap"
  echo "p1e_lead_ns = $&p1e_lead"
  echo "strobe_gap_ns = $&strobe_gap"
  echo "max_gap_ns = $&max_gap"
  echo "edge_ns = $&edge"
  echo "gate_glitch_v = $&glitch"
  echo "* largest gate glitch on $glitch_gate"
  echo "clk_to_p1_ns = $&clk_to_p1"
else
  echo "phases: $&missing crossings were not found, no figures printed"
end
.endc

.end
