* ======================================================================
* amplify_phase.spice  Stage wired for small-signal analysis, testbench
* ======================================================================

* The leaf blocks are wired as in the finegain cell, with the phases as
* ports so that a deck can hold either phase, and with the amplifier's
* outputs (otap, otan) apart from the output nets so that a deck can
* break the loop there.
.subckt amplify_phase vdd vss inp inn otap otan outp outn ibias vocm
+ gain3 gain2 gain1 gain0 p1 p1b p1e p1eb p1d p1db p2 p2b

* ----------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------
xbias  vdd vss ibias vbp vbpc vbnc vbn vbncm vcmtop                bias
xota   vdd vss sump sumn otap otan vbp vbpc vbnc vbn vcmfb         ota
xcmfb  vdd vss outp outn vocm vbncm vcmfb p1 p1b p2 p2b            cmfb

xbit0  vdd vss gain0 p1 p2 s0 s0b h0 h0b f0 f0b  code_driver n=1
xbit1  vdd vss gain1 p1 p2 s1 s1b h1 h1b f1 f1b  code_driver n=2
xbit2  vdd vss gain2 p1 p2 s2 s2b h2 h2b f2 f2b  code_driver n=4
xbit3  vdd vss gain3 p1 p2 s3 s3b h3 h3b f3 f3b  code_driver n=8

xarray vdd vss inp inn sump sumn outp outn vcmtop
+ p1 p1b p1e p1eb p1d p1db p2 p2b
+ s0 s0b h0 h0b f0 f0b s1 s1b h1 h1b f1 f1b
+ s2 s2b h2 h2b f2 f2b s3 s3b h3 h3b f3 f3b
+ capacitor_array

* ----------------------------------------------------------------------
* Estimated wire loads, as in the finegain cell
* ----------------------------------------------------------------------
cw_sump   sump   vss  30f
cw_sumn   sumn   vss  30f
cw_outp   outp   vss  40f
cw_outn   outn   vss  40f
cw_inp    inp    vss  30f
cw_inn    inn    vss  30f
cw_vcmtop vcmtop vss  20f
cw_vcmfb  vcmfb  vss   5f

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

btop   topcopy    0  v = v(vcmtop)
bshare sharelevel 0  v = (v(inp) + v(inn))/2
xdc_sump  sump            topcopy    dc_hold
xdc_sumn  sumn            topcopy    dc_hold
xdc_msp   xarray.middlesp topcopy    dc_hold
xdc_msn   xarray.middlesn topcopy    dc_hold
xdc_mfp   xarray.middlefp topcopy    dc_hold
xdc_mfn   xarray.middlefn topcopy    dc_hold
xdc_bp    xarray.bottomp  sharelevel dc_hold
xdc_bn    xarray.bottomn  sharelevel dc_hold
xdc_g0p   xarray.group0p  sharelevel dc_hold
xdc_g0n   xarray.group0n  sharelevel dc_hold
xdc_g1p   xarray.group1p  sharelevel dc_hold
xdc_g1n   xarray.group1n  sharelevel dc_hold
xdc_g2p   xarray.group2p  sharelevel dc_hold
xdc_g2n   xarray.group2n  sharelevel dc_hold
xdc_g3p   xarray.group3p  sharelevel dc_hold
xdc_g3n   xarray.group3n  sharelevel dc_hold

* The common-mode feedback is open at DC in this phase, so vcmfb gets a
* servo that puts the output common mode at 0.9 V.
bservo servo 0 v = v(vbncm) + 30*((v(outp) + v(outn))/2 - 0.9)
rdc_cmfb vcmfb servo 10g noisy=0

.ends amplify_phase
