finegain model ota: transfer curve, transconductance, slew current, capacitances and time constant
* ======================================================================
* ota.sp  OTA block run for the gain model
* ======================================================================

* ----------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------

vdd     vdd      0        {vdd}
ibias   vdd      ibias    5u
xbias   vdd 0 ibias vbp vbpc vbnc vbn vbncm vcmtop 0 bias

* ----------------------------------------------------------------------
* Transfer curve and output capacitance
* ----------------------------------------------------------------------

* An integrator holds the differential output near v(target) through the
* input, and the differential input is v(vid). Its DC gain is kept at
* 1000, because a gain of 1e6 left false points in the sweep at ss_cold,
* and each point is read as the output and input that it reached. It is
* open at every frequency of the AC analyses, so an AC current into the
* outputs sees the OTA alone.
vtarget target   0        0
gservo  0        servo    value={1n*(v(outp)-v(outn)-v(target))}
cservo  servo    0        1
rservo  servo    0        1e12
vid     vid      servo    0
eip     sumpsrc  vcmtop   vid 0  0.5
ein     sumnsrc  vcmtop   vid 0 -0.5
rip     sumpsrc  sump     1k
rin     sumnsrc  sumn     1k

xota    vdd 0 sump sumn outp outn vbp vbpc vbnc vbn vcmfb ota

gcm     0        vcmfb    value={1n*((v(outp)+v(outn))/2-0.9)}
ccm     vcmfb    0        1p
rcm     vcmfb    vbncm    1T

iout    0        outp     dc 0 ac 0
ioutn   0        outn     dc 0 ac 0

* ----------------------------------------------------------------------
* Transconductance, slew current and input capacitance
* ----------------------------------------------------------------------

* Outputs held at 0.9 V. The inputs are fed through 1 GOhm, so that an
* AC current into them sees the gates alone.
vdrive  drive    0        0
eigm    gmpsrc   vcmtop   drive 0  0.5
eingm   gmnsrc   vcmtop   drive 0 -0.5
rigm    gmpsrc   sumpgm   1g
ringm   gmnsrc   sumngm   1g
iin     0        sumpgm   dc 0 ac 0
iinn    0        sumngm   dc 0 ac 0
vshp    outpgm   0        0.9
vshn    outngm   0        0.9
ecm     vcmfbgm  0        vbncm 0 1
xotagm  vdd 0 sumpgm sumngm outpgm outngm vbp vbpc vbnc vbn vcmfbgm ota

* ----------------------------------------------------------------------
* Closed loop with a small step
* ----------------------------------------------------------------------

* Test network of kit units: feedback, sampling and load per side. The
* step at the bottom plates gives 0.2 V at the differential output, small
* enough that the input pair is not steered off.
.param feedback_units = 72
.param sampling_units = 102
.param load_units     = 100
.param step_v         = {0.2*feedback_units/sampling_units}
.csparam feedback = {feedback_units}
.csparam sampling = {sampling_units}
.csparam load     = {load_units}

xcfp    sumpk    outpk    sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m={feedback_units} mult={feedback_units}
xcfn    sumnk    outnk    sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m={feedback_units} mult={feedback_units}
xcsp    sumpk    bottomp  sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m={sampling_units} mult={sampling_units}
xcsn    sumnk    bottomn  sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m={sampling_units} mult={sampling_units}
xclp    outpk    0        sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m={load_units} mult={load_units}
xcln    outnk    0        sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m={load_units} mult={load_units}

vbp     bottompsrc 0      pwl(0 {0.9+step_v/2} 102n {0.9+step_v/2} 103n 0.9)
vbn     bottomnsrc 0      pwl(0 {0.9-step_v/2} 102n {0.9-step_v/2} 103n 0.9)
rbp     bottompsrc bottomp 100
rbn     bottomnsrc bottomn 100

* reset switches open at 100 ns
vreset  reset    0        pwl(0 1 100n 1 101n 0)
stopp   sumpk    vcmtop   reset 0 switch
stopn   sumnk    vcmtop   reset 0 switch
sshort  outpk    outnk    reset 0 switch
.model switch sw vt=0.5 vh=0.1 ron=200 roff=1T

xotak   vdd 0 sumpk sumnk outpk outnk vbp vbpc vbnc vbn vcmfbk ota
gcmk    0        vcmfbk   value={1n*((v(outpk)+v(outnk))/2-0.9)}
ccmk    vcmfbk   0        1p
rcmk    vcmfbk   vbncm    1T

.control
set num_threads=1

* Every measure starts from a sentinel of -1e30, because a failed meas
* keeps the old value, and a figure is printed only when it ran.

* ----------------------------------------------------------------------
* Transfer curve
* ----------------------------------------------------------------------

* A DC sweep carries each point on from the last, where a lone operating
* point failed at ss_cold. The tolerances are tight, because the input is
* a few tens of microvolts.
option reltol=1e-5 vntol=1e-9 abstol=1e-14
dc vtarget -0.55 0.55 0.05
let output = v(outp) - v(outn)
let input  = v(vid)
let common = 1000*abs((v(outp) + v(outn))/2 - 0.9)
let points = length(output)
echo "curve_points = $&points"
let index = 0
while index < points
  let point = index + 1
  set point = "$&point"
  let value = output[index]
  echo "curve_vod_$point = $&value"
  let value = input[index]
  echo "curve_vid_$point = $&value"
  let value = common[index]
  echo "curve_cm_mv_$point = $&value"
  let index = index + 1
end

* ----------------------------------------------------------------------
* Output capacitance at zero output
* ----------------------------------------------------------------------

alter iout  acmag = 0.5
alter ioutn acmag = 0.5
alter ioutn acphase = 180
ac lin 1 10meg 10meg
let cout = 1e15/(2*pi*10e6*mag(v(outp) - v(outn)))
echo "output_ff = $&cout"
alter iout  acmag = 0
alter ioutn acmag = 0

* ----------------------------------------------------------------------
* Transconductance and slew current
* ----------------------------------------------------------------------

alter vdrive dc = 1m
op
set currentup = "$&i(vshp)" currentupn = "$&i(vshn)"
alter vdrive dc = -1m
op
let gm = 1e6*abs(($currentup - $currentupn) - (i(vshp) - i(vshn)))/2e-3
echo "gm_us = $&gm"

alter vdrive dc = 0.5
op
set slewup = "$&i(vshp)" slewupn = "$&i(vshn)"
alter vdrive dc = -0.5
op
let slewdown = 1e6*abs(i(vshp) - i(vshn))/2
let slew = 1e6*abs($slewup - $slewupn)/2
if slewdown < slew
  let slew = slewdown
end
echo "slew_ua = $&slew"
alter vdrive dc = 0

* ----------------------------------------------------------------------
* Input capacitance
* ----------------------------------------------------------------------

alter iin  acmag = 0.5
alter iinn acmag = 0.5
alter iinn acphase = 180
ac lin 1 1meg 1meg
let cin = 1e15/(2*pi*1e6*mag(v(sumpgm) - v(sumngm)))
echo "input_ff = $&cin"
alter iin  acmag = 0
alter iinn acmag = 0

* ----------------------------------------------------------------------
* Closed-loop time constant
* ----------------------------------------------------------------------

option reltol=1e-4
tran 0.2n 2.2u 0 1n
let vod = v(outpk) - v(outnk)
let early = -1e30
let late  = -1e30
let final = -1e30
meas tran early find vod at=142n
meas tran late  find vod at=202n
meas tran final find vod at=2.2u
if final > -1e29
  let errorearly = abs(early - final)
  let errorlate  = abs(late - final)
  let tau = 1e9*60e-9/ln(errorearly/errorlate)
  echo "tau_ns = $&tau"
  echo "step_vod = $&final"
end
echo "feedback_units = $&feedback"
echo "sampling_units = $&sampling"
echo "load_units = $&load"
.endc

.end
