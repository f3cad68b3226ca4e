finegain stability: differential and common-mode loop gain in the amplify phase
* ======================================================================
* stability.sp  Phase margins by double injection at the outputs
* ======================================================================
.include ../cells/finegain.spice
.include amplify_phase.spice
.include next_stage.spice
.csparam vddc = {vdd}

* ----------------------------------------------------------------------
* Supplies, references and the amplify phase held
* ----------------------------------------------------------------------
vdd   vdd   0     {vdd}
vss   vss   0     0
ibias vdd   ibias 5u
vvocm vocms 0     0.9
rvocm vocms vocm  500
vin   vins  0     0.9
rip   vins  inp   2k
rin   vins  inn   2k

vp1   p1    0     0
vp1b  p1b   0     {vdd}
vp1e  p1e   0     0
vp1eb p1eb  0     {vdd}
vp1d  p1d   0     0
vp1db p1db  0     {vdd}
vp2   p2    0     {vdd}
vp2b  p2b   0     0
vstr  strobe 0    {vdd}

vbits gs    0     0
rg0   gs    gain0 1k
rg1   gs    gain1 1k
rg2   gs    gain2 1k
rg3   gs    gain3 1k

* ----------------------------------------------------------------------
* Stage, loop-break probes and the next stage's sampling load
* ----------------------------------------------------------------------
* Each probe is a series source from the amplifier's output to the output
* net and a current source into the output net.
xamp  vdd vss inp inn otap otan outp outn ibias vocm gain3 gain2 gain1 gain0
+ p1 p1b p1e p1eb p1d p1db p2 p2b amplify_phase
vtp   outp  otap  dc 0 ac 0
vtn   outn  otan  dc 0 ac 0
itp   0     outp  dc 0 ac 0
itn   0     outn  dc 0 ac 0
xnext vdd vss outp outn strobe holdp holdn bottomp bottomn next_stage

.control
set num_threads=1
let pm_dm_worst  = 360
let pm_cm_worst  = 360
let op_worst     = 0
let sum_worst    = 0
let missing      = 0

foreach code 0 15
  if $code = 0
    alter vbits dc = 0
  else
    alter vbits dc = $&vddc
  end

  * operating point of the amplify phase
  op
  let op_error  = 1000*max(abs(v(outp) - 0.9), abs(v(outn) - 0.9))
  let sum_error = 1000*max(abs(v(xamp.xcore.sump) - v(xamp.xcore.vcmtop)), abs(v(xamp.xcore.sumn) - v(xamp.xcore.vcmtop)))
  echo "code $code: outp $&v(outp) outn $&v(outn) sump $&v(xamp.xcore.sump) vcmtop $&v(xamp.xcore.vcmtop) vcmfb $&v(xamp.xcore.vcmfb)"
  if op_error > op_worst
    let op_worst = op_error
  end
  if sum_error > sum_worst
    let sum_worst = sum_error
  end

  foreach mode 0 1
    if $mode = 0
      alter vtn acphase = 180
      alter itn acphase = 180
    else
      alter vtn acphase = 0
      alter itn acphase = 0
    end

    * voltage injection
    alter vtp acmag = 1
    alter vtn acmag = 1
    alter itp acmag = 0
    alter itn acmag = 0
    ac dec 40 1k 2g
    let vret = v(otap)
    let vfwd = v(outp)
    set voltage_plot = $curplot

    * current injection
    alter vtp acmag = 0
    alter vtn acmag = 0
    alter itp acmag = 1
    alter itn acmag = 1
    ac dec 40 1k 2g
    let iret = -i(vtp)

    let tv = -{$voltage_plot}.vret/{$voltage_plot}.vfwd
    let ti = -iret/(1 + iret)
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    let crossover = -1
    let phase = -999
    meas ac crossover when loop_db=0 fall=1
    meas ac phase find loop_deg at=crossover
    if crossover < 0 | phase < -900
      let missing = missing + 1
    else
      let margin = 180 + phase
      let crossover_mhz = crossover/1e6
      echo "code $code mode $mode (0 differential, 1 common): crossover $&crossover_mhz MHz, margin $&margin deg"
      if $mode = 0
        if margin < pm_dm_worst
          let pm_dm_worst = margin
        end
      else
        if margin < pm_cm_worst
          let pm_cm_worst = margin
        end
      end
    end
    alter itp acmag = 0
    alter itn acmag = 0
  end
end

echo "op_error_mv = $&op_worst"
echo "sum_error_mv = $&sum_worst"
if missing > 0
  echo "stability: $&missing loop crossings were not found, so no margin is given"
else
  echo "pm_differential_deg = $&pm_dm_worst"
  echo "pm_common_mode_deg = $&pm_cm_worst"
end
.endc
.end
