finegain noise: input-referred noise at code 0, an estimate from .noise plus kT/C
* ======================================================================
* noise.sp  Input-referred noise estimate at code 0
* ======================================================================
.include ../cells/finegain.spice
.include amplify_phase.spice
.include next_stage.spice
.csparam vddc = {vdd}

* ----------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------
* The source resistors are noiseless: the driver's own noise is not the
* stage's.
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
vstr  strobe 0    {vdd}

vbits gs    0     0
rg0   gs    gain0 1k noisy=0
rg1   gs    gain1 1k noisy=0
rg2   gs    gain2 1k noisy=0
rg3   gs    gain3 1k noisy=0

xamp  vdd vss inp inn outp outn outp outn ibias vocm gain3 gain2 gain1 gain0
+ p1 p1b p1e p1eb p1d p1db p2 p2b amplify_phase
xnext vdd vss outp outn strobe holdp holdn bottomp bottomn next_stage

* ----------------------------------------------------------------------
* Temperature and unit capacitance at this corner
* ----------------------------------------------------------------------
btemp kelvin 0 v = temper + 273.15

* A second amplifier on the same bias, its outputs held at 0.9 V, gives
* the input capacitance that loads each summing node.
xprobe vdd vss probep proben hold09 hold09 xamp.xcore.vbp xamp.xcore.vbpc xamp.xcore.vbnc xamp.xcore.vbn
+ xamp.xcore.vcmfb ota
vhold hold09 0 0.9
bprobe probelevel 0 v = v(xamp.xcore.vcmtop)
vprobp probep probelevel dc 0 ac 0
vprobn proben probelevel dc 0 ac 0

* .noise needs an input source; inoise is not used
vref  reference 0 dc 0 ac 1
rref  reference 0 1k noisy=0
xunit unitp 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
vunit unitp 0 dc 0 ac 0

.control
set num_threads=1

* Vectors belong to the plot of their analysis, so each result is kept
* in a variable before the next analysis.

* Unit capacitance and amplifier input capacitance, differential drive
op
let kt = 1.380649e-23*v(kelvin)
set kt_value = "$&kt"
alter vunit acmag = 1
alter vprobp acmag = 0.5
alter vprobn acmag = 0.5
alter vprobn acphase = 180
ac lin 1 1meg 1meg
let unit = mag(i(vunit))/(2*pi*1e6)
let input = mag(i(vprobp))/(2*pi*1e6)/2
set unit_value = "$&unit"
set input_value = "$&input"
alter vunit acmag = 0
alter vprobp acmag = 0
alter vprobn acmag = 0

* Amplify phase: the amplifier, its bias and the closed switches as the
* next stage samples them, read at the output with a gain of 1 at code 0.
op
let op_error = 1000*max(abs(v(outp) - 0.9), abs(v(outn) - 0.9))
set op_value = "$&op_error"
echo "amplify phase: outp $&v(outp) outn $&v(outn) sump $&v(xamp.xcore.sump) vcmtop $&v(xamp.xcore.vcmtop)"
noise v(outp, outn) vref dec 10 1k 10g
let amplifier = onoise_total

* kT/C held on both summing nodes, 2kT(Cs + Cf + Cp)/Cs^2 at code 0, with
* Cp the amplifier input, the 30 fF wire estimate and the 1 fF or so of
* the top-plate switch and its dummy.
let kt = $kt_value
let sampling = 87.5*$unit_value
let parasitic = $input_value + 31e-15
let total = 2*sampling + parasitic
let ktc = sqrt(2*kt*total)/sampling
let input_uvrms = 1e6*sqrt(amplifier^2 + ktc^2)
let total_ff = 1e15*total
let parasitic_ff = 1e15*parasitic
let ktc_uvrms = 1e6*ktc
let amplifier_uvrms = 1e6*amplifier

echo "op_error_mv = $op_value"
echo "parasitic_ff = $&parasitic_ff"
echo "total_ff = $&total_ff"
echo "ktc_uvrms = $&ktc_uvrms"
echo "amplifier_uvrms = $&amplifier_uvrms"
echo "input_uvrms = $&input_uvrms"
.endc
.end
