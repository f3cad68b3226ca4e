finegain bias: bias current, vcmtop and start-up
* ======================================================================
* bias.sp  Bias current, vcmtop and start-up
* ======================================================================

* ----------------------------------------------------------------------
* Bias with the OTA as its load
* ----------------------------------------------------------------------

* the supply ramps over 2 us in the start-up run and is flat otherwise
Vdd     vdd      0        dc {vdd} pwl(0 0 2u {vdd})
Ibias   vdd      ibias    5u
Xbias   vdd 0 ibias vbp vbpc vbnc vbn vbncm vcmtop 0 bias

Vota    vdd      vddota   0
Xota    vddota 0 vcmtop vcmtop outp outn vbp vbpc vbnc vbn vbncm ota
XCLp    outp     0        sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=100 mult=100
XCLn    outn     0        sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=100 mult=100

.control
set num_threads=1

* ----------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------

op
let supply = (-i(vdd)-i(vota))*1e6
echo "supply_ua = $&supply"
let vcmtopop = v(vcmtop)
echo "vcmtop_v = $&vcmtopop"

* ----------------------------------------------------------------------
* Start-up from 0 V
* ----------------------------------------------------------------------

* Every node starts discharged. A second operating point would leave an
* output far from its value in the operating point (plot op1) once the
* ramp has settled.
tran 5n 8u uic
let worst = 0
let measured = 0
foreach node vbp vbpc vbnc vbn vbncm vcmtop
  let distance = abs(v($node)-op1.$node)
  let largest = -1e30
  meas tran largest max distance from=7u to=8u
  if largest > worst
    let worst = largest
  end
  if largest > -1e29
    let measured = measured + 1
  end
end
if measured = 6
  let worstmilli = worst*1e3
  echo "startup_error_mv = $&worstmilli"
end
.endc

.end
