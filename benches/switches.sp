finegain switches: on-resistance times load of the bottom-plate gates
* ======================================================================
* switches.sp  On-resistance times load of the bottom-plate gates
* ======================================================================

* Each gate is swept with one terminal at the level and the other 1 mV
* above or below it. Reading the current at both offsets cancels the
* junction leakage of the forced nodes.

Vsupply  vdd     0       {vdd}
Vground  vss     0       0
Vcmtop   vcmtop  0       0.25
Vlevel   level   0       0.9
Voffset  above   level   1m
Von      on      0       {vdd}
Voff     off     0       0

* ----------------------------------------------------------------------
* Input, group share and output-short gates closed
* ----------------------------------------------------------------------

XARRAYA vdd vss inpa inna sumpa sumna outpa outna vcmtop on off on off on
+ off off on off on on off off on off on on off off on off on on off off
+ on off on on off off on capacitor_array

Vainp       inpa              above   0
Vainn       inna              above   0
Vagroup0p   xarraya.group0p   above   0
Vagroup1p   xarraya.group1p   above   0
Vagroup2p   xarraya.group2p   above   0
Vagroup3p   xarraya.group3p   above   0
Vaoutp      outpa             above   0
Vabottomp   xarraya.bottomp   level   0
Vabottomn   xarraya.bottomn   level   0
Vagroup0n   xarraya.group0n   level   0
Vagroup1n   xarraya.group1n   level   0
Vagroup2n   xarraya.group2n   level   0
Vagroup3n   xarraya.group3n   level   0
Vaoutn      outna             level   0

* ----------------------------------------------------------------------
* Fixed share and group sample gates closed
* ----------------------------------------------------------------------

XARRAYB vdd vss inpb innb sumpb sumnb outpb outnb vcmtop off on on off off
+ on on off on off off on off on on off off on off on on off off on off on
+ on off off on off on capacitor_array

Vbbottomp   xarrayb.bottomp   above   0
Vbgroup0p   xarrayb.group0p   above   0
Vbgroup1p   xarrayb.group1p   above   0
Vbgroup2p   xarrayb.group2p   above   0
Vbgroup3p   xarrayb.group3p   above   0
Vboutp      outpb             above   0
Vbinp       inpb              level   0
Vbinn       innb              level   0
Vbbottomn   xarrayb.bottomn   level   0
Vbgroup0n   xarrayb.group0n   level   0
Vbgroup1n   xarrayb.group1n   level   0
Vbgroup2n   xarrayb.group2n   level   0
Vbgroup3n   xarrayb.group3n   level   0
Vboutn      outnb             level   0

* ----------------------------------------------------------------------
* Group feedback gates closed
* ----------------------------------------------------------------------

XARRAYC vdd vss inpc innc sumpc sumnc outpc outnc vcmtop off on on off off
+ on off on off on off on on off off on off on on off off on off on on off
+ off on off on on off capacitor_array

Vcinp       inpc              above   0
Vcinn       innc              above   0
Vcgroup0p   xarrayc.group0p   above   0
Vcgroup1p   xarrayc.group1p   above   0
Vcgroup2p   xarrayc.group2p   above   0
Vcgroup3p   xarrayc.group3p   above   0
Vcgroup0n   xarrayc.group0n   above   0
Vcgroup1n   xarrayc.group1n   above   0
Vcgroup2n   xarrayc.group2n   above   0
Vcgroup3n   xarrayc.group3n   above   0
Vcbottomp   xarrayc.bottomp   level   0
Vcbottomn   xarrayc.bottomn   level   0
Vcoutp      outpc             level   0
Vcoutn      outnc             level   0

* ----------------------------------------------------------------------
* Unit capacitor for the load in each product
* ----------------------------------------------------------------------

Vunit    unit    0       dc 0 ac 1
XCUNIT   unit    0       sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

.control
set num_threads=1

ac lin 1 1meg 1meg
let cunit = mag(i(vunit)) / (2 * pi * 1e6)
set unit_farad = $&cunit

* the inner sweep is the level, so each offset holds 71 points
dc vlevel 0.55 1.25 0.01 voffset -1m 1m 2m
let points = length(v(level)) / 2
let level = v(level)[0, points - 1]
let cunit = $unit_farad

* ----------------------------------------------------------------------
* Worst product over gates and levels
* ----------------------------------------------------------------------

* units of load are those the gate drives, with a share gate seeing
* the two sides in series and the output short 1 pF plus feedback
let worst = 0
let worst_level = 0
let gates = 0

* fixed input, 87.5 units
let current = i(vainp)
let rc = 2e-3 / abs(current[points, 2 * points - 1] - current[0, points - 1]) * 87.5 * cunit * 1e9
let gates = gates + 1
if vecmax(rc) > worst
  let worst = vecmax(rc)
  let index = 0
  while index < points
    if rc[index] = worst
      let worst_level = level[index]
    end
    let index = index + 1
  end
  set worst_gate = "fixed input"
end

* fixed share, 43.75 units
let current = i(vbbottomp)
let rc = 2e-3 / abs(current[points, 2 * points - 1] - current[0, points - 1]) * 43.75 * cunit * 1e9
let gates = gates + 1
if vecmax(rc) > worst
  let worst = vecmax(rc)
  let index = 0
  while index < points
    if rc[index] = worst
      let worst_level = level[index]
    end
    let index = index + 1
  end
  set worst_gate = "fixed share"
end

* group 1 sample, 1 units
let current = i(vbgroup0p)
let rc = 2e-3 / abs(current[points, 2 * points - 1] - current[0, points - 1]) * 1 * cunit * 1e9
let gates = gates + 1
if vecmax(rc) > worst
  let worst = vecmax(rc)
  let index = 0
  while index < points
    if rc[index] = worst
      let worst_level = level[index]
    end
    let index = index + 1
  end
  set worst_gate = "group 1 sample"
end

* group 1 share, 0.5 units
let current = i(vagroup0p)
let rc = 2e-3 / abs(current[points, 2 * points - 1] - current[0, points - 1]) * 0.5 * cunit * 1e9
let gates = gates + 1
if vecmax(rc) > worst
  let worst = vecmax(rc)
  let index = 0
  while index < points
    if rc[index] = worst
      let worst_level = level[index]
    end
    let index = index + 1
  end
  set worst_gate = "group 1 share"
end

* group 1 feedback, 1 units
let current = i(vcgroup0p)
let rc = 2e-3 / abs(current[points, 2 * points - 1] - current[0, points - 1]) * 1 * cunit * 1e9
let gates = gates + 1
if vecmax(rc) > worst
  let worst = vecmax(rc)
  let index = 0
  while index < points
    if rc[index] = worst
      let worst_level = level[index]
    end
    let index = index + 1
  end
  set worst_gate = "group 1 feedback"
end

* group 2 sample, 2 units
let current = i(vbgroup1p)
let rc = 2e-3 / abs(current[points, 2 * points - 1] - current[0, points - 1]) * 2 * cunit * 1e9
let gates = gates + 1
if vecmax(rc) > worst
  let worst = vecmax(rc)
  let index = 0
  while index < points
    if rc[index] = worst
      let worst_level = level[index]
    end
    let index = index + 1
  end
  set worst_gate = "group 2 sample"
end

* group 2 share, 1 units
let current = i(vagroup1p)
let rc = 2e-3 / abs(current[points, 2 * points - 1] - current[0, points - 1]) * 1 * cunit * 1e9
let gates = gates + 1
if vecmax(rc) > worst
  let worst = vecmax(rc)
  let index = 0
  while index < points
    if rc[index] = worst
      let worst_level = level[index]
    end
    let index = index + 1
  end
  set worst_gate = "group 2 share"
end

* group 2 feedback, 2 units
let current = i(vcgroup1p)
let rc = 2e-3 / abs(current[points, 2 * points - 1] - current[0, points - 1]) * 2 * cunit * 1e9
let gates = gates + 1
if vecmax(rc) > worst
  let worst = vecmax(rc)
  let index = 0
  while index < points
    if rc[index] = worst
      let worst_level = level[index]
    end
    let index = index + 1
  end
  set worst_gate = "group 2 feedback"
end

* group 4 sample, 4 units
let current = i(vbgroup2p)
let rc = 2e-3 / abs(current[points, 2 * points - 1] - current[0, points - 1]) * 4 * cunit * 1e9
let gates = gates + 1
if vecmax(rc) > worst
  let worst = vecmax(rc)
  let index = 0
  while index < points
    if rc[index] = worst
      let worst_level = level[index]
    end
    let index = index + 1
  end
  set worst_gate = "group 4 sample"
end

* group 4 share, 2 units
let current = i(vagroup2p)
let rc = 2e-3 / abs(current[points, 2 * points - 1] - current[0, points - 1]) * 2 * cunit * 1e9
let gates = gates + 1
if vecmax(rc) > worst
  let worst = vecmax(rc)
  let index = 0
  while index < points
    if rc[index] = worst
      let worst_level = level[index]
    end
    let index = index + 1
  end
  set worst_gate = "group 4 share"
end

* group 4 feedback, 4 units
let current = i(vcgroup2p)
let rc = 2e-3 / abs(current[points, 2 * points - 1] - current[0, points - 1]) * 4 * cunit * 1e9
let gates = gates + 1
if vecmax(rc) > worst
  let worst = vecmax(rc)
  let index = 0
  while index < points
    if rc[index] = worst
      let worst_level = level[index]
    end
    let index = index + 1
  end
  set worst_gate = "group 4 feedback"
end

* group 8 sample, 8 units
let current = i(vbgroup3p)
let rc = 2e-3 / abs(current[points, 2 * points - 1] - current[0, points - 1]) * 8 * cunit * 1e9
let gates = gates + 1
if vecmax(rc) > worst
  let worst = vecmax(rc)
  let index = 0
  while index < points
    if rc[index] = worst
      let worst_level = level[index]
    end
    let index = index + 1
  end
  set worst_gate = "group 8 sample"
end

* group 8 share, 4 units
let current = i(vagroup3p)
let rc = 2e-3 / abs(current[points, 2 * points - 1] - current[0, points - 1]) * 4 * cunit * 1e9
let gates = gates + 1
if vecmax(rc) > worst
  let worst = vecmax(rc)
  let index = 0
  while index < points
    if rc[index] = worst
      let worst_level = level[index]
    end
    let index = index + 1
  end
  set worst_gate = "group 8 share"
end

* group 8 feedback, 8 units
let current = i(vcgroup3p)
let rc = 2e-3 / abs(current[points, 2 * points - 1] - current[0, points - 1]) * 8 * cunit * 1e9
let gates = gates + 1
if vecmax(rc) > worst
  let worst = vecmax(rc)
  let index = 0
  while index < points
    if rc[index] = worst
      let worst_level = level[index]
    end
    let index = index + 1
  end
  set worst_gate = "group 8 feedback"
end

* output short, 93.75 units
let current = i(vaoutp)
let rc = 2e-3 / abs(current[points, 2 * points - 1] - current[0, points - 1]) * 93.75 * cunit * 1e9
let gates = gates + 1
if vecmax(rc) > worst
  let worst = vecmax(rc)
  let index = 0
  while index < points
    if rc[index] = worst
      let worst_level = level[index]
    end
    let index = index + 1
  end
  set worst_gate = "output short"
end

if gates = 15 and worst > 0
  echo "rc_ns = $&worst"
  echo "rc_worst_v = $&worst_level"
  echo "worst gate: $worst_gate"
end
.endc

.end
