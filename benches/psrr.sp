finegain psrr: supply rejection of the differential and common-mode output in the amplify phase
* ======================================================================
* psrr.sp  Supply rejection in the amplify phase
* ======================================================================
.include ../cells/finegain.spice
.include amplify_phase.spice
.include next_stage.spice
.csparam vddc = {vdd}

* ----------------------------------------------------------------------
* Supplies, references and the amplify phase held
* ----------------------------------------------------------------------
* The phase and code levels at vdd carry the ripple, because the phase
* generator and the code pins' drivers sit on the same supply. The bench
* current is ideal, so the reference's own rejection is left out.
vdd   vdd   0     dc {vdd} ac 1
vss   vss   0     0
ibias vdd   ibias 5u
vvocm vocms 0     0.9
rvocm vocms vocm  500
vin   vins  0     0.9
rip   vins  inp   2k
rin   vins  inn   2k

vp1   p1    0     0
vp1b  p1b   0     dc {vdd} ac 1
vp1e  p1e   0     0
vp1eb p1eb  0     dc {vdd} ac 1
vp1d  p1d   0     0
vp1db p1db  0     dc {vdd} ac 1
vp2   p2    0     dc {vdd} ac 1
vp2b  p2b   0     0
vstr  strobe 0    dc {vdd} ac 1

vbits gs    0     dc 0 ac 0
rg0   gs    gain0 1k
rg1   gs    gain1 1k
rg2   gs    gain2 1k
rg3   gs    gain3 1k

* ----------------------------------------------------------------------
* Stage and the next stage's sampling load
* ----------------------------------------------------------------------
xamp  vdd vss inp inn outp outn outp outn ibias vocm gain3 gain2 gain1 gain0
+ p1 p1b p1e p1eb p1d p1db p2 p2b amplify_phase
xnext vdd vss outp outn strobe holdp holdn bottomp bottomn next_stage

* ----------------------------------------------------------------------
* Differential servo
* ----------------------------------------------------------------------
* The holds of amplify_phase keep both summing nodes at vcmtop, which
* leaves the differential loop open at DC, and with mismatch the
* amplifier's offset drove the outputs 100 to 650 mV off. These bench
* paths move the summing nodes against the differential output through
* a 0.16 Hz low-pass, which keeps them out of the AC result.
bdiff   diffraw 0       v = v(outp) - v(outn)
rdiff   diffraw difflow 1g noisy=0
cdiff   difflow 0       1n
bservop servop  0       v = v(xamp.xcore.sump) + 100*v(difflow)
rservop xamp.xcore.sump servop 10g noisy=0
bservon servon  0       v = v(xamp.xcore.sumn) - 100*v(difflow)
rservon xamp.xcore.sumn servon 10g noisy=0

.control
set num_threads=1
let op_worst   = 0
let diff_10k   = 1000
let diff_1m    = 1000
let common_10k = 1000
let common_1m  = 1000

foreach code 0 15
  if $code = 0
    alter vbits dc = 0
    alter vbits acmag = 0
  else
    alter vbits dc = $&vddc
    alter vbits acmag = 1
  end

  * operating point of the amplify phase
  op
  let op_error = 1000*max(abs(v(outp) - 0.9), abs(v(outn) - 0.9))
  echo "code $code: outp $&v(outp) outn $&v(outn) sump $&v(xamp.xcore.sump) sumn $&v(xamp.xcore.sumn) vcmtop $&v(xamp.xcore.vcmtop) vcmfb $&v(xamp.xcore.vcmfb)"
  if op_error > op_worst
    let op_worst = op_error
  end

  * output over the 1 V ripple, as a rejection
  ac dec 10 1k 10meg
  let rejection_diff   = -db(v(outp) - v(outn))
  let rejection_common = -db((v(outp) + v(outn))/2)
  meas ac diff_at_10k   find rejection_diff   at=10k
  meas ac diff_at_1m    find rejection_diff   at=1meg
  meas ac common_at_10k find rejection_common at=10k
  meas ac common_at_1m  find rejection_common at=1meg
  echo "code $code: differential $&diff_at_10k dB at 10 kHz, $&diff_at_1m dB at 1 MHz, common mode $&common_at_10k dB at 10 kHz, $&common_at_1m dB at 1 MHz"
  if diff_at_10k < diff_10k
    let diff_10k = diff_at_10k
  end
  if diff_at_1m < diff_1m
    let diff_1m = diff_at_1m
  end
  if common_at_10k < common_10k
    let common_10k = common_at_10k
  end
  if common_at_1m < common_1m
    let common_1m = common_at_1m
  end
end

* The rejection of an operating point off 0.9 V is not the stage's, so
* it is withheld and the operating-point row fails.
echo "op_error_mv = $&op_worst"
if op_worst > 30
  echo "psrr: an output is more than 30 mV from 0.9 V, so no rejection is given"
else
  echo "psrr_diff_10k_db = $&diff_10k"
  echo "psrr_diff_1m_db = $&diff_1m"
  echo "psrr_cm_10k_db = $&common_10k"
  echo "psrr_cm_1m_db = $&common_1m"
end
.endc
.end
