finegain cmfb: common-mode settling from discharged capacitors
* ======================================================================
* cmfb.sp  Common-mode settling from discharged capacitors
* ======================================================================

* ----------------------------------------------------------------------
* Stage with bench capacitor network
* ----------------------------------------------------------------------

* Cf and Cs hold the whole units given, plus the series half unit. The
* half unit's middle node gets 10 GOhm to ground for a DC path.
.subckt stage vdd p1 p1b p2 p2b inp inn vocm outp outn unitsf=72 unitss=102
Ibias   vdd      ibias    5u
Xbias   vdd 0 ibias vbp vbpc vbnc vbn vbncm vcmtop 0 bias
Xota    vdd 0 sump sumn outp outn vbp vbpc vbnc vbn vcmfb ota
Xcmfb   vdd 0 outp outn vocm vbncm vcmfb p1 p1b p2 p2b 0 cmfb

XCfp    sump     outp     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m={unitsf} mult={unitsf}
XCfn    sumn     outn     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m={unitsf} mult={unitsf}
XCfhp1  sump     halffp   sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCfhp2  halffp   outp     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCfhn1  sumn     halffn   sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCfhn2  halffn   outn     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCsp    sump     bottomp  sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m={unitss} mult={unitss}
XCsn    sumn     bottomn  sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m={unitss} mult={unitss}
XCshp1  sump     halfsp   sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCshp2  halfsp   bottomp  sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCshn1  sumn     halfsn   sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCshn2  halfsn   bottomn  sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
Rhfp    halffp   0        10G
Rhfn    halffn   0        10G
Rhsp    halfsp   0        10G
Rhsn    halfsn   0        10G
Cpp     sump     0        50f
Cpn     sumn     0        50f

* sampling phase
Ssamp   bottomp  inp      p1 0 switch
Ssamn   bottomn  inn      p1 0 switch
Stopp   sump     vcmtop   p1 0 switch
Stopn   sumn     vcmtop   p1 0 switch
Sshort  outp     outn     p1 0 switch

* amplify phase
Sshare  bottomp  bottomn  p2 0 switch

XCLp    outp     0        sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=100 mult=100
XCLn    outn     0        sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=100 mult=100
.ends stage

.model switch sw vt=0.8 vh=0.1 ron=500 roff=1T

* ----------------------------------------------------------------------
* Supply, references and phases
* ----------------------------------------------------------------------

* supply ramp over 1 us, clock from 1 us
Vdd     vdd      0        pwl(0 0 1u {vdd})
Vocm    vocmsrc  0        0.9
Rocm    vocmsrc  vocm     500

* p1 high 2 to 598 ns, p2 high 602 to 998 ns of each cycle
Vp1     p1src    0        pulse(0 {vdd} 1.001u 1n 1n 596n 1u)
Vp1b    p1bsrc   0        pulse({vdd} 0 1.001u 1n 1n 596n 1u)
Vp2     p2src    0        pulse(0 {vdd} 1.601u 1n 1n 396n 1u)
Vp2b    p2bsrc   0        pulse({vdd} 0 1.601u 1n 1n 396n 1u)
Rp1     p1src    p1       50
Rp1b    p1bsrc   p1b      50
Rp2     p2src    p2       50
Rp2b    p2bsrc   p2b      50

* full-scale positive input of each code, through 2 kOhm
Vinp15  inp15src 0        1.0775
Vinn15  inn15src 0        0.7225
Rinp15  inp15src inp15    2k
Rinn15  inn15src inn15    2k
Vinp0   inp0src  0        1.15
Vinn0   inn0src  0        0.65
Rinp0   inp0src  inp0     2k
Rinn0   inn0src  inn0     2k

* ----------------------------------------------------------------------
* Code 15 and code 0
* ----------------------------------------------------------------------

Xcode15 vdd p1 p1b p2 p2b inp15 inn15 vocm outp15 outn15 stage unitsf=72 unitss=102
Xcode0  vdd p1 p1b p2 p2b inp0  inn0  vocm outp0  outn0  stage unitsf=87 unitss=87

.control
set num_threads=1

* Every node starts at 0 V. The tenth amplify phase ends at 10.998 us.
tran 1n 10.998u uic
let common15 = (v(outp15)+v(outn15))/2
let common0  = (v(outp0)+v(outn0))/2

* common-mode error after each amplify phase, for the log
let cycle = 1
while cycle <= 10
  let stop = cycle*1u + 997n
  meas tran commonend15 find common15 at=$&stop
  meas tran commonend0  find common0  at=$&stop
  let error15 = (commonend15-0.9)*1e3
  let error0  = (commonend0-0.9)*1e3
  echo "cycle $&cycle: common-mode error $&error15 mV at code 15, $&error0 mV at code 0"
  let cycle = cycle + 1
end
let differential15 = v(outp15)-v(outn15)
let differential0  = v(outp0)-v(outn0)
meas tran outdiff15 find differential15 at=10.995u
meas tran outdiff0  find differential0  at=10.995u

let worst = -1e30
meas tran final15 find common15 at=10.995u
meas tran final0  find common0  at=10.995u
let worst = max(abs(final15-0.9), abs(final0-0.9))*1e3
if worst > -1e29
  echo "vocm_error_mv = $&worst"
end
.endc

.end
