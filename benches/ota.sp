finegain ota: OTA gain, bandwidth and tail headroom
* ======================================================================
* ota.sp  OTA gain, bandwidth and tail headroom
* ======================================================================

* ----------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------

Vdd     vdd      0        {vdd}
Ibias   vdd      ibias    5u
Xbias   vdd 0 ibias vbp vbpc vbnc vbn vbncm vcmtop 0 bias

* ----------------------------------------------------------------------
* Open-loop OTA
* ----------------------------------------------------------------------

* A slow integrator on the input holds the differential output at
* v(target) for the operating point, and is open above 1 mHz.
Vtarget target   0        0
Gservo  0        servo    value={1n*(v(outp)-v(outn)-v(target))}
Cservo  servo    0        1
Rservo  servo    0        1e15
Vid     vid      servo    dc 0 ac 1
Eip     sumpsrc  vcmtop   vid 0  0.5
Ein     sumnsrc  vcmtop   vid 0 -0.5
Rip     sumpsrc  sump     1k
Rin     sumnsrc  sumn     1k

Vota    vdd      vddota   0
Xota    vddota 0 sump sumn outp outn vbp vbpc vbnc vbn vcmfb ota

* 200 units make 2.0 pF at the typical cap corner
XCLp    outp     0        sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=200 mult=200
XCLn    outn     0        sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=200 mult=200

* The common-mode servo is a slow integrator, 0.5 MHz or less around the
* OTA, so that it holds the outputs at 0.9 V without touching the
* differential response.
Gcm     0        vcmfb    value={1n*((v(outp)+v(outn))/2-0.9)}
Ccm     vcmfb    0        1p
Rcm     vcmfb    vbncm    1T

* ----------------------------------------------------------------------
* Transconductance copy
* ----------------------------------------------------------------------

* outputs held at 0.9 V, so the output currents give the input pair gm
Vshp    outpgm   0        0.9
Vshn    outngm   0        0.9
Ecm     vcmfbgm  0        vbncm 0 1
Xotagm  vdd 0 sump sumn outpgm outngm vbp vbpc vbnc vbn vcmfbgm ota

* ----------------------------------------------------------------------
* Closed-loop copy with the input kick
* ----------------------------------------------------------------------

* code 15 at the typical corner: Cf 72.5 units, Cs 102.5 units
XCfp    sumpk    outpk    sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=72  mult=72
XCfn    sumnk    outnk    sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=72  mult=72
XCfhp1  sumpk    halfp    sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCfhp2  halfp    outpk    sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCfhn1  sumnk    halfn    sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCfhn2  halfn    outnk    sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCsp    sumpk    bottomp  sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=102 mult=102
XCsn    sumnk    bottomn  sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=102 mult=102
XCshp1  sumpk    halfsp   sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCshp2  halfsp   bottomp  sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCshn1  sumnk    halfsn   sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCshn2  halfsn   bottomn  sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Cpp     sumpk    0        50f
Cpn     sumnk    0        50f
Rhp     halfp    0        10G
Rhn     halfn    0        10G
Rhsp    halfsp   0        10G
Rhsn    halfsn   0        10G

* full-scale step, bottom plates at 0.9 +/- 0.178 V shorted at 102 ns
Vbp     bottompsrc 0      pwl(0 1.078 102n 1.078 103n 0.9)
Vbn     bottomnsrc 0      pwl(0 0.722 102n 0.722 103n 0.9)
Rbp     bottompsrc bottomp 100
Rbn     bottomnsrc bottomn 100

* reset switches open at 100 ns
Vreset  reset    0        pwl(0 1 100n 1 101n 0)
Stopp   sumpk    vcmtop   reset 0 switch
Stopn   sumnk    vcmtop   reset 0 switch
Sshort  outpk    outnk    reset 0 switch
.model switch sw vt=0.5 vh=0.1 ron=200 roff=1T

Xotak   vdd 0 sumpk sumnk outpk outnk vbp vbpc vbnc vbn vcmfbk ota
XCLpk   outpk    0        sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=200 mult=200
XCLnk   outnk    0        sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=200 mult=200
Gcmk    0        vcmfbk   value={1n*((v(outpk)+v(outnk))/2-0.9)}
Ccmk    vcmfbk   0        1p
Rcmk    vcmfbk   vbncm    1T

* ----------------------------------------------------------------------
* Tail saturation voltage
* ----------------------------------------------------------------------

* Device probes are renumbered by the sign-off netlister, so VDSAT of the
* tail is taken as 2 Id/gm of a bench replica. Three copies of the tail
* device see its vbp (+/-1 mV) and its drain voltage at every time point.
Egate0  gate0    0        vbp 0 1
Vgate1  gate1    gate0    1m
Vgate2  gate0    gate2    1m
Edrain  drain    0        xotak.tail 0 1
Vrep0   drain    drain0   0
Vrep1   drain    drain1   0
Vrep2   drain    drain2   0
XREP0   drain0 gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=28 mult=28 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREP1   drain1 gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=28 mult=28 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREP2   drain2 gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=28 mult=28 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

* Every measure starts from a sentinel of -1e30, because a failed meas
* keeps the old value, and a figure is printed only when its measures ran.

* ----------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------

op
let supply = i(vota)*1e6
echo "supply_ua = $&supply"

* ----------------------------------------------------------------------
* DC gain over the swing
* ----------------------------------------------------------------------

alter vtarget dc = 0.5
ac dec 1 1 10
let gaindb = db(v(outp)-v(outn))
let gainhigh = -1e30
meas ac gainhigh find gaindb at=1
set gainhigh = "$&gainhigh"

alter vtarget dc = -0.5
ac dec 1 1 10
let gaindb = db(v(outp)-v(outn))
let gainlow = -1e30
meas ac gainlow find gaindb at=1
set gainlow = "$&gainlow"

* ----------------------------------------------------------------------
* Bandwidth and gm at zero output
* ----------------------------------------------------------------------

alter vtarget dc = 0
ac dec 20 1 1g
let gaindb = db(v(outp)-v(outn))
let gmvec  = mag(i(vshp)-i(vshn))
let gainzero = -1e30
let ugf = -1e30
let gm  = -1e30
meas ac gainzero find gaindb at=1
meas ac ugf when gaindb=0
meas ac gm find gmvec at=10k

let gainmin = gainzero
if $gainhigh < gainmin
  let gainmin = $gainhigh
end
if $gainlow < gainmin
  let gainmin = $gainlow
end
if gainmin > -1e29
  echo "dc_gain_db = $&gainmin"
end
if gm > 0
  let gmmicro = gm*1e6
  echo "gm_us = $&gmmicro"
end
if ugf > 0
  let ugfmega = ugf/1e6
  let tau = 1e9/(2*pi*ugf*0.377)
  echo "ugf_mhz = $&ugfmega"
  echo "tau_ns = $&tau"
end

* ----------------------------------------------------------------------
* Tail margin through the input kick
* ----------------------------------------------------------------------

tran 0.2n 400n
let idrain = -i(vrep0)
let gmtail = (i(vrep2)-i(vrep1))/2m
let vdsat  = 2*idrain/abs(gmtail)
let margin = v(vdd)-v(xotak.tail)-vdsat
let marginmin = -1e30
meas tran marginmin min margin from=50n to=400n
meas tran vdsatop find vdsat at=50n
if marginmin > -1e29
  let marginmilli = marginmin*1e3
  echo "tail_margin_mv = $&marginmilli"
end
.endc

.end
