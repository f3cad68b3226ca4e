finegain model noise: amplifier noise and summing-node capacitance at codes 0 and 15
* ======================================================================
* noise.sp  Noise block run for the gain model
* ======================================================================
.include ../../cells/finegain.spice
.include ../amplify_phase.spice
.csparam vddc = {vdd}

* ----------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------

* The source resistors are noiseless, because the driver's own noise is
* not the stage's.
vdd   vdd   0     {vdd}
vss   vss   0     0
ibias vdd   ibias 5u
vvocm vocms 0     0.9
rvocm vocms vocm  500 noisy=0
vin   vins  0     0.9
rip   vins  inp   2k noisy=0
rin   vins  inn   2k noisy=0

vp1   p1    0     0
vp1b  p1b   0     {vdd}
vp1e  p1e   0     0
vp1eb p1eb  0     {vdd}
vp1d  p1d   0     0
vp1db p1db  0     {vdd}
vp2   p2    0     {vdd}
vp2b  p2b   0     0

vbits gs    0     0
rg0   gs    gain0 1k noisy=0
rg1   gs    gain1 1k noisy=0
rg2   gs    gain2 1k noisy=0
rg3   gs    gain3 1k noisy=0

xamp  vdd vss inp inn outp outn outp outn ibias vocm gain3 gain2 gain1 gain0
+ p1 p1b p1e p1eb p1d p1db p2 p2b amplify_phase

* next stage's 1 pF a side, without its switches
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ----------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------

btemp kelvin 0 v = temper + 273.15

* differential test current into the summing nodes
iprobep 0 xamp.xcore.sump dc 0 ac 0
iproben 0 xamp.xcore.sumn dc 0 ac 0

* .noise needs an input source, whose inoise is not used
vref  reference 0 dc 0 ac 1
rref  reference 0 1k noisy=0
xunit unitp 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
vunit unitp 0 dc 0 ac 0

.control
set num_threads=1

* Vectors belong to the plot of their analysis, so each result is kept
* in a variable before the next analysis.

* ----------------------------------------------------------------------
* Unit capacitance and temperature
* ----------------------------------------------------------------------

op
set kelvin_value = "$&v(kelvin)"
alter vunit acmag = 1
ac lin 1 1meg 1meg
let unit = 1e15*mag(i(vunit))/(2*pi*1e6)
echo "unit_ff = $&unit"
echo "temperature_k = $kelvin_value"
alter vunit acmag = 0

let op_worst = 0
foreach code 0 15
  if $code = 0
    alter vbits dc = 0
  else
    alter vbits dc = $&vddc
  end

* ----------------------------------------------------------------------
* Summing nodes as p1e opens
* ----------------------------------------------------------------------

* bottom plates on the input, outputs shorted
  alter vp1   dc = $&vddc
  alter vp1b  dc = 0
  alter vp1d  dc = $&vddc
  alter vp1db dc = 0
  alter vp2   dc = 0
  alter vp2b  dc = $&vddc
  alter iprobep acmag = 0.5
  alter iproben acmag = 0.5
  alter iproben acphase = 180
  op
  ac lin 1 1meg 1meg
  let summing = 1e15/(2*pi*1e6*mag(v(xamp.xcore.sump) - v(xamp.xcore.sumn)))
  echo "summing_ff_k$code = $&summing"
  alter iprobep acmag = 0
  alter iproben acmag = 0
  alter vp1   dc = 0
  alter vp1b  dc = $&vddc
  alter vp1d  dc = 0
  alter vp1db dc = $&vddc
  alter vp2   dc = $&vddc
  alter vp2b  dc = 0

* ----------------------------------------------------------------------
* Amplifier noise in the amplify phase
* ----------------------------------------------------------------------

* read at the output, the switches and bias included
  op
  let op_error = 1000*max(abs(v(outp) - 0.9), abs(v(outn) - 0.9))
  set op_value = "$&op_error"
  noise v(outp, outn) vref dec 10 1k 10g
  let amplifier = 1e6*onoise_total
  echo "amplifier_uvrms_k$code = $&amplifier"
  echo "op_error_mv_k$code = $op_value"
end
.endc

.end
