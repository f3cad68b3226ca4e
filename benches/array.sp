finegain array: capacitance of the fixed units and merged groups
* ======================================================================
* array.sp  Capacitance of the fixed units and merged groups
* ======================================================================

.param vlow=0.4 vhigh=1.4 vtop=0.25

* ----------------------------------------------------------------------
* Array under test
* ----------------------------------------------------------------------

Vsupply  vdd  0  {vdd}
Vground  vss  0  0

XARRAY vdd vss inp inn sump sumn outp outn vcmtop p1 p1b p1e p1eb p1d p1db p2 p2b
+ s0 s0b h0 h0b f0 f0b s1 s1b h1 h1b f1 f1b s2 s2b h2 h2b f2 f2b s3 s3b h3 h3b f3 f3b
+ capacitor_array

* summing nodes held by sources whose charge is read
Vsump    sump    0  {vtop}
Vsumn    sumn    0  {vtop}
Vcmtop   vcmtop  0  {vtop}

* Each charge is integrated by a 1 pF capacitor in the simulator
* itself. Integrating the source current afterwards was 0.2% high,
* because the switch edges land on breakpoints.
Fchargep 0        chargep  Vsump  1
Fchargen 0        chargen  Vsumn  1
Cchargep chargep  0        1p
Cchargen chargen  0        1p
Rchargep chargep  0        1T
Rchargen chargen  0        1T

* ----------------------------------------------------------------------
* Signal sources
* ----------------------------------------------------------------------

* inputs step at 200 ns, outputs at 1300 ns
Vinp     inpsrc   0  pwl(0 {vlow} 200n {vlow} 201n {vhigh})
Vinn     innsrc   0  pwl(0 {vlow} 200n {vlow} 201n {vhigh})
Voutp    outpsrc  0  pwl(0 {vlow} 1300n {vlow} 1301n {vhigh})
Voutn    outnsrc  0  pwl(0 {vlow} 1300n {vlow} 1301n {vhigh})
Rinp     inpsrc   inp   2k
Rinn     innsrc   inn   2k
Routp    outpsrc  outp  100
Routn    outnsrc  outn  100

* ----------------------------------------------------------------------
* Switch drive
* ----------------------------------------------------------------------

* The middle nodes have no DC path once p1e opens, so p1e stays
* closed for the operating point and the first 100 ns.
Vp1e     p1esrc   0  pwl(0 {vdd} 100n {vdd} 101n 0)
Vp1eb    p1ebsrc  0  pwl(0 0 100n 0 101n {vdd})
Vp1      p1src    0  {vdd}
Vp1b     p1bsrc   0  0
Vp1d     p1dsrc   0  0
Vp1db    p1dbsrc  0  {vdd}
Vp2      p2src    0  0
Vp2b     p2bsrc   0  {vdd}

* group K leaves outp at 400 + 200K ns and joins inp 20 ns later
Vf0      f0src    0  pwl(0 {vdd}  400n {vdd}  401n 0)
Vf0b     f0bsrc   0  pwl(0 0      400n 0      401n {vdd})
Vs0      s0src    0  pwl(0 0      420n 0      421n {vdd})
Vs0b     s0bsrc   0  pwl(0 {vdd}  420n {vdd}  421n 0)
Vf1      f1src    0  pwl(0 {vdd}  600n {vdd}  601n 0)
Vf1b     f1bsrc   0  pwl(0 0      600n 0      601n {vdd})
Vs1      s1src    0  pwl(0 0      620n 0      621n {vdd})
Vs1b     s1bsrc   0  pwl(0 {vdd}  620n {vdd}  621n 0)
Vf2      f2src    0  pwl(0 {vdd}  800n {vdd}  801n 0)
Vf2b     f2bsrc   0  pwl(0 0      800n 0      801n {vdd})
Vs2      s2src    0  pwl(0 0      820n 0      821n {vdd})
Vs2b     s2bsrc   0  pwl(0 {vdd}  820n {vdd}  821n 0)
Vf3      f3src    0  pwl(0 {vdd} 1000n {vdd} 1001n 0)
Vf3b     f3bsrc   0  pwl(0 0     1000n 0     1001n {vdd})
Vs3      s3src    0  pwl(0 0     1020n 0     1021n {vdd})
Vs3b     s3bsrc   0  pwl(0 {vdd} 1020n {vdd} 1021n 0)
Vhold    hsrc     0  0
Vholdb   hbsrc    0  {vdd}

Rp1e     p1esrc   p1e   50
Rp1eb    p1ebsrc  p1eb  50
Rp1      p1src    p1    50
Rp1b     p1bsrc   p1b   50
Rp1d     p1dsrc   p1d   50
Rp1db    p1dbsrc  p1db  50
Rp2      p2src    p2    50
Rp2b     p2bsrc   p2b   50
Rf0      f0src    f0    50
Rf0b     f0bsrc   f0b   50
Rs0      s0src    s0    50
Rs0b     s0bsrc   s0b   50
Rf1      f1src    f1    50
Rf1b     f1bsrc   f1b   50
Rs1      s1src    s1    50
Rs1b     s1bsrc   s1b   50
Rf2      f2src    f2    50
Rf2b     f2bsrc   f2b   50
Rs2      s2src    s2    50
Rs2b     s2bsrc   s2b   50
Rf3      f3src    f3    50
Rf3b     f3bsrc   f3b   50
Rs3      s3src    s3    50
Rs3b     s3bsrc   s3b   50
Rh0      hsrc     h0    50
Rh0b     hbsrc    h0b   50
Rh1      hsrc     h1    50
Rh1b     hbsrc    h1b   50
Rh2      hsrc     h2    50
Rh2b     hbsrc    h2b   50
Rh3      hsrc     h3    50
Rh3b     hbsrc    h3b   50

.csparam vddc={vdd}

.control
set num_threads=1
save v(chargep) v(chargen) v(inp) v(outp)
tran 0.1n 1500n 0 1n

* ----------------------------------------------------------------------
* Charge per window
* ----------------------------------------------------------------------

* Every reading starts far out of range, so one that a failed measure
* leaves behind stops the figures from being printed.
let qsp0  = 1e9
let qsp1  = 1e9
let qsn0  = 1e9
let qsn1  = 1e9
let qg0p0 = 1e9
let qg0p1 = 1e9
let qg0n0 = 1e9
let qg0n1 = 1e9
let qg1p0 = 1e9
let qg1p1 = 1e9
let qg1n0 = 1e9
let qg1n1 = 1e9
let qg2p0 = 1e9
let qg2p1 = 1e9
let qg2n0 = 1e9
let qg2n1 = 1e9
let qg3p0 = 1e9
let qg3p1 = 1e9
let qg3n0 = 1e9
let qg3n1 = 1e9
let qfp0  = 1e9
let qfp1  = 1e9
let qfn0  = 1e9
let qfn1  = 1e9
let vin0  = 1e9
let vin1  = 1e9
let vout0 = 1e9
let vout1 = 1e9

meas tran qsp0   find v(chargep) at=150n
meas tran qsp1   find v(chargep) at=350n
meas tran qsn0   find v(chargen) at=150n
meas tran qsn1   find v(chargen) at=350n
meas tran qg0p0  find v(chargep) at=380n
meas tran qg0p1  find v(chargep) at=580n
meas tran qg0n0  find v(chargen) at=380n
meas tran qg0n1  find v(chargen) at=580n
meas tran qg1p0  find v(chargep) at=580n
meas tran qg1p1  find v(chargep) at=780n
meas tran qg1n0  find v(chargen) at=580n
meas tran qg1n1  find v(chargen) at=780n
meas tran qg2p0  find v(chargep) at=780n
meas tran qg2p1  find v(chargep) at=980n
meas tran qg2n0  find v(chargen) at=780n
meas tran qg2n1  find v(chargen) at=980n
meas tran qg3p0  find v(chargep) at=980n
meas tran qg3p1  find v(chargep) at=1180n
meas tran qg3n0  find v(chargen) at=980n
meas tran qg3n1  find v(chargen) at=1180n
meas tran qfp0   find v(chargep) at=1250n
meas tran qfp1   find v(chargep) at=1450n
meas tran qfn0   find v(chargen) at=1250n
meas tran qfn1   find v(chargen) at=1450n
meas tran vin0   find v(inp)  at=150n
meas tran vin1   find v(inp)  at=350n
meas tran vout0  find v(outp) at=350n
meas tran vout1  find v(outp) at=1450n

* ----------------------------------------------------------------------
* Capacitance in fF
* ----------------------------------------------------------------------

let total = abs(qsp0) + abs(qsp1) + abs(qsn0) + abs(qsn1)
let total = total + abs(qg0p0) + abs(qg0p1) + abs(qg0n0) + abs(qg0n1)
let total = total + abs(qg1p0) + abs(qg1p1) + abs(qg1n0) + abs(qg1n1)
let total = total + abs(qg2p0) + abs(qg2p1) + abs(qg2n0) + abs(qg2n1)
let total = total + abs(qg3p0) + abs(qg3p1) + abs(qg3n0) + abs(qg3n1)
let total = total + abs(qfp0) + abs(qfp1) + abs(qfn0) + abs(qfn1)
let total = total + abs(vin0) + abs(vin1) + abs(vout0) + abs(vout1)

* the sense capacitors hold 1 pF, so 1 V is 1 pC
let qsp  = (qsp1 - qsp0) * 1e-12
let qsn  = (qsn1 - qsn0) * 1e-12
let qg0p = (qg0p1 - qg0p0) * 1e-12
let qg0n = (qg0n1 - qg0n0) * 1e-12
let qg1p = (qg1p1 - qg1p0) * 1e-12
let qg1n = (qg1n1 - qg1n0) * 1e-12
let qg2p = (qg2p1 - qg2p0) * 1e-12
let qg2n = (qg2n1 - qg2n0) * 1e-12
let qg3p = (qg3p1 - qg3p0) * 1e-12
let qg3n = (qg3n1 - qg3n0) * 1e-12
let qfp  = (qfp1 - qfp0) * 1e-12
let qfn  = (qfn1 - qfn0) * 1e-12

* sampling and group steps run from outp to inp, feedback from low to high
let dvs = vin1 - vin0
let dvg = vin1 - vout0
let dvf = vout1 - vout0

if total < 1e6
  let sampling  = qsp  / dvs * 1e15
  let feedback  = qfp  / dvf * 1e15
  let group1    = qg0p / dvg * 1e15
  let group2    = qg1p / dvg * 1e15
  let group4    = qg2p / dvg * 1e15
  let group8    = qg3p / dvg * 1e15

  * Groups are read against each side's own unit, the mean of its 160
  * fixed units, because the gain sets only ratios. The kit's cap corners
  * and the plate-edge fringe of the extracted array move every unit alike.
  let unitp = (qsp / dvs + qfp / dvf) / 160
  let unitn = (qsn / dvs + qfn / dvf) / 160
  let errors = vector(8)
  let errors[0] = abs(qg0p / dvg / (1 * unitp) - 1)
  let errors[1] = abs(qg0n / dvg / (1 * unitn) - 1)
  let errors[2] = abs(qg1p / dvg / (2 * unitp) - 1)
  let errors[3] = abs(qg1n / dvg / (2 * unitn) - 1)
  let errors[4] = abs(qg2p / dvg / (4 * unitp) - 1)
  let errors[5] = abs(qg2n / dvg / (4 * unitn) - 1)
  let errors[6] = abs(qg3p / dvg / (8 * unitp) - 1)
  let errors[7] = abs(qg3n / dvg / (8 * unitn) - 1)
  let group_error = vecmax(errors) * 100

  echo "sampling_ff = $&sampling"
  echo "feedback_ff = $&feedback"
  echo "group1_ff = $&group1"
  echo "group2_ff = $&group2"
  echo "group4_ff = $&group4"
  echo "group8_ff = $&group8"
  let unit = unitp * 1e15
  echo "unit_ff = $&unit"
  echo "group_error_pct = $&group_error"
else
  echo "array: a charge measure failed, no figures printed"
end
.endc

.end
