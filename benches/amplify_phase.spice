* ======================================================================
* amplify_phase.spice  Stage wired for small-signal analysis, testbench
* ======================================================================

* The stage's core with the phases as ports, so that a deck can hold
* either phase, and with the amplifier's outputs (otap, otan) apart from
* the output nets, so that a deck can break the loop there.
.subckt amplify_phase vdd vss inp inn otap otan outp outn ibias vocm
+ gain3 gain2 gain1 gain0 p1 p1b p1e p1eb p1d p1db p2 p2b

xcore vdd vss inp inn otap otan outp outn gain3 gain2 gain1 gain0 ibias vocm
+ p1 p1b p1e p1eb p1d p1db p2 p2b vss vss finegain_core

* ----------------------------------------------------------------------
* DC paths for the nodes that float in the amplify phase
* ----------------------------------------------------------------------
* Each node gets 10 GOhm, noiseless, from a source that holds it at its
* sampling-phase voltage: vcmtop for the summing and middle nodes, the
* input common mode for the shared bottom plates. Junction leakage through
* 10 GOhm alone moved the summing nodes by 7 mV at tt, so each source
* servoes its node with a gain of 100. The node then sees 100 MOhm at AC,
* a pole below 1 kHz, far below crossover.
.subckt dc_hold node target
bhold drive 0 v = v(target) + 100*(v(target) - v(node))
rhold node drive 10g noisy=0
.ends dc_hold

btop   topcopy    0  v = v(xcore.vcmtop)
bshare sharelevel 0  v = (v(inp) + v(inn))/2
xdc_sump  xcore.sump            topcopy    dc_hold
xdc_sumn  xcore.sumn            topcopy    dc_hold
xdc_msp   xcore.xarray.middlesp topcopy    dc_hold
xdc_msn   xcore.xarray.middlesn topcopy    dc_hold
xdc_mfp   xcore.xarray.middlefp topcopy    dc_hold
xdc_mfn   xcore.xarray.middlefn topcopy    dc_hold
xdc_bp    xcore.xarray.bottomp  sharelevel dc_hold
xdc_bn    xcore.xarray.bottomn  sharelevel dc_hold
xdc_g0p   xcore.xarray.group0p  sharelevel dc_hold
xdc_g0n   xcore.xarray.group0n  sharelevel dc_hold
xdc_g1p   xcore.xarray.group1p  sharelevel dc_hold
xdc_g1n   xcore.xarray.group1n  sharelevel dc_hold
xdc_g2p   xcore.xarray.group2p  sharelevel dc_hold
xdc_g2n   xcore.xarray.group2n  sharelevel dc_hold
xdc_g3p   xcore.xarray.group3p  sharelevel dc_hold
xdc_g3n   xcore.xarray.group3n  sharelevel dc_hold

* The common-mode feedback is open at DC in this phase, so vcmfb gets a
* servo that puts the output common mode at 0.9 V.
bservo servo 0 v = v(xcore.vbncm) + 30*((v(outp) + v(outn))/2 - 0.9)
rdc_cmfb xcore.vcmfb servo 10g noisy=0

.ends amplify_phase
