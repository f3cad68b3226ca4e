finegain phases: phase generator and code drivers on the array
* ======================================================================
* phases.sp  Phase generator and code drivers on the array
* ======================================================================

.param vmid=0.9 vtop=0.25

Vsupply  vdd     0       {vdd}
Vground  vss     0       0

* ----------------------------------------------------------------------
* Clock and code
* ----------------------------------------------------------------------

* high for 600 ns from the start, so the latch powers up in p1
Vclock   clocksrc  0     pulse({vdd} 0 600n 1n 1n 398n 1000n)
Rclock   clocksrc  clk   50

* code 15 toggles every sample and share gate
Vcode    codesrc   0     {vdd}
Rbit0    codesrc   bit0  1k
Rbit1    codesrc   bit1  1k
Rbit2    codesrc   bit2  1k
Rbit3    codesrc   bit3  1k

* ----------------------------------------------------------------------
* Blocks under test
* ----------------------------------------------------------------------

XPHASES  vdd vss clk p1 p1b p1e p1eb p1d p1db p2 p2b strobe phase_generator

XDRIVER0 vdd vss bit0 p1 p2 s0 s0b h0 h0b f0 f0b code_driver n=1
XDRIVER1 vdd vss bit1 p1 p2 s1 s1b h1 h1b f1 f1b code_driver n=2
XDRIVER2 vdd vss bit2 p1 p2 s2 s2b h2 h2b f2 f2b code_driver n=4
XDRIVER3 vdd vss bit3 p1 p2 s3 s3b h3 h3b f3 f3b code_driver n=8

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------

XARRAY vdd vss inp inn sump sumn outp outn vcmtop p1 p1b p1e p1eb p1d p1db p2 p2b
+ s0 s0b h0 h0b f0 f0b s1 s1b h1 h1b f1 f1b s2 s2b h2 h2b f2 f2b s3 s3b h3 h3b f3 f3b
+ capacitor_array

Vmid     mid     0       {vmid}
Vcmtop   vcmtop  0       {vtop}
Rinp     mid     inp     2k
Rinn     mid     inn     2k
Routp    mid     outp    1k
Routn    mid     outn    1k
XCLOADP  outp    vss     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=100 mult=100
XCLOADN  outn    vss     sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=100 mult=100

* common-mode feedback switches, four unit gates on each phase
XMCMN1   mid     p1      mid     vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58 m=4 mult=4
XMCMP1   mid     p1b     mid     vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58 m=4 mult=4
XMCMN2   mid     p2      mid     vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58 m=4 mult=4
XMCMP2   mid     p2b     mid     vdd  sky130_fd_pr__pfet_01v8      w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58 m=4 mult=4

* next-stage sampling gate
Cstrobe  strobe  0       50f

.csparam vddc={vdd}

.control
set num_threads=1
save v(p1) v(p1b) v(p1e) v(p1eb) v(p1d) v(p1db) v(p2) v(p2b) v(strobe) v(s0) v(s0b) v(h0) v(h0b) v(s1) v(s1b) v(h1) v(h1b) v(s2) v(s2b) v(h2) v(h2b) v(s3) v(s3b) v(h3) v(h3b)
tran 0.02n 3100n 0 2n

* ----------------------------------------------------------------------
* Crossings in the third cycle
* ----------------------------------------------------------------------

let half = vddc / 2
let low = vddc / 10
let high = vddc * 9 / 10

* Every reading starts at 1 s, so one that a failed measure leaves
* behind stops the figures from being printed.
let t_p1_fall_2590 = 1
let t_p1b_rise_2590 = 1
let t_p1d_fall_2590 = 1
let t_p1db_rise_2590 = 1
let t_s0_fall_2590 = 1
let t_s1_fall_2590 = 1
let t_s2_fall_2590 = 1
let t_s3_fall_2590 = 1
let t_s0b_rise_2590 = 1
let t_s1b_rise_2590 = 1
let t_s2b_rise_2590 = 1
let t_s3b_rise_2590 = 1
let t_p2_rise_2590 = 1
let t_p2b_fall_2590 = 1
let t_h0_rise_2590 = 1
let t_h1_rise_2590 = 1
let t_h2_rise_2590 = 1
let t_h3_rise_2590 = 1
let t_h0b_fall_2590 = 1
let t_h1b_fall_2590 = 1
let t_h2b_fall_2590 = 1
let t_h3b_fall_2590 = 1
let t_p1e_fall_2590 = 1
let t_p2_fall_2990 = 1
let t_p2b_rise_2990 = 1
let t_h0_fall_2990 = 1
let t_h1_fall_2990 = 1
let t_h2_fall_2990 = 1
let t_h3_fall_2990 = 1
let t_h0b_rise_2990 = 1
let t_h1b_rise_2990 = 1
let t_h2b_rise_2990 = 1
let t_h3b_rise_2990 = 1
let t_p1_rise_2990 = 1
let t_p1b_fall_2990 = 1
let t_p1e_rise_2990 = 1
let t_s0_rise_2990 = 1
let t_s1_rise_2990 = 1
let t_s2_rise_2990 = 1
let t_s3_rise_2990 = 1
let t_s0b_fall_2990 = 1
let t_s1b_fall_2990 = 1
let t_s2b_fall_2990 = 1
let t_s3b_fall_2990 = 1
let t_strobe_fall_2990 = 1
let t_p1d_rise_2990 = 1
let t_p1db_fall_2990 = 1
let e_p1_rise = 1
let e_p1_fall = 1
let e_p1b_rise = 1
let e_p1b_fall = 1
let e_p1e_rise = 1
let e_p1e_fall = 1
let e_p1eb_rise = 1
let e_p1eb_fall = 1
let e_p1d_rise = 1
let e_p1d_fall = 1
let e_p1db_rise = 1
let e_p1db_fall = 1
let e_p2_rise = 1
let e_p2_fall = 1
let e_p2b_rise = 1
let e_p2b_fall = 1
let e_strobe_rise = 1
let e_strobe_fall = 1
let e_s0_rise = 1
let e_s0_fall = 1
let e_s0b_rise = 1
let e_s0b_fall = 1
let e_h0_rise = 1
let e_h0_fall = 1
let e_h0b_rise = 1
let e_h0b_fall = 1
let e_s1_rise = 1
let e_s1_fall = 1
let e_s1b_rise = 1
let e_s1b_fall = 1
let e_h1_rise = 1
let e_h1_fall = 1
let e_h1b_rise = 1
let e_h1b_fall = 1
let e_s2_rise = 1
let e_s2_fall = 1
let e_s2b_rise = 1
let e_s2b_fall = 1
let e_h2_rise = 1
let e_h2_fall = 1
let e_h2b_rise = 1
let e_h2b_fall = 1
let e_s3_rise = 1
let e_s3_fall = 1
let e_s3b_rise = 1
let e_s3b_fall = 1
let e_h3_rise = 1
let e_h3_fall = 1
let e_h3b_rise = 1
let e_h3b_fall = 1

* clock falls at 2600 ns and rises at 3000 ns
meas tran t_p1_fall_2590       when v(p1)=$&half fall=1 from=2590n to=2890n
meas tran t_p1b_rise_2590      when v(p1b)=$&half rise=1 from=2590n to=2890n
meas tran t_p1d_fall_2590      when v(p1d)=$&half fall=1 from=2590n to=2890n
meas tran t_p1db_rise_2590     when v(p1db)=$&half rise=1 from=2590n to=2890n
meas tran t_s0_fall_2590       when v(s0)=$&half fall=1 from=2590n to=2890n
meas tran t_s1_fall_2590       when v(s1)=$&half fall=1 from=2590n to=2890n
meas tran t_s2_fall_2590       when v(s2)=$&half fall=1 from=2590n to=2890n
meas tran t_s3_fall_2590       when v(s3)=$&half fall=1 from=2590n to=2890n
meas tran t_s0b_rise_2590      when v(s0b)=$&half rise=1 from=2590n to=2890n
meas tran t_s1b_rise_2590      when v(s1b)=$&half rise=1 from=2590n to=2890n
meas tran t_s2b_rise_2590      when v(s2b)=$&half rise=1 from=2590n to=2890n
meas tran t_s3b_rise_2590      when v(s3b)=$&half rise=1 from=2590n to=2890n
meas tran t_p2_rise_2590       when v(p2)=$&half rise=1 from=2590n to=2890n
meas tran t_p2b_fall_2590      when v(p2b)=$&half fall=1 from=2590n to=2890n
meas tran t_h0_rise_2590       when v(h0)=$&half rise=1 from=2590n to=2890n
meas tran t_h1_rise_2590       when v(h1)=$&half rise=1 from=2590n to=2890n
meas tran t_h2_rise_2590       when v(h2)=$&half rise=1 from=2590n to=2890n
meas tran t_h3_rise_2590       when v(h3)=$&half rise=1 from=2590n to=2890n
meas tran t_h0b_fall_2590      when v(h0b)=$&half fall=1 from=2590n to=2890n
meas tran t_h1b_fall_2590      when v(h1b)=$&half fall=1 from=2590n to=2890n
meas tran t_h2b_fall_2590      when v(h2b)=$&half fall=1 from=2590n to=2890n
meas tran t_h3b_fall_2590      when v(h3b)=$&half fall=1 from=2590n to=2890n
meas tran t_p1e_fall_2590      when v(p1e)=$&half fall=1 from=2590n to=2890n
meas tran t_p2_fall_2990       when v(p2)=$&half fall=1 from=2990n to=3290n
meas tran t_p2b_rise_2990      when v(p2b)=$&half rise=1 from=2990n to=3290n
meas tran t_h0_fall_2990       when v(h0)=$&half fall=1 from=2990n to=3290n
meas tran t_h1_fall_2990       when v(h1)=$&half fall=1 from=2990n to=3290n
meas tran t_h2_fall_2990       when v(h2)=$&half fall=1 from=2990n to=3290n
meas tran t_h3_fall_2990       when v(h3)=$&half fall=1 from=2990n to=3290n
meas tran t_h0b_rise_2990      when v(h0b)=$&half rise=1 from=2990n to=3290n
meas tran t_h1b_rise_2990      when v(h1b)=$&half rise=1 from=2990n to=3290n
meas tran t_h2b_rise_2990      when v(h2b)=$&half rise=1 from=2990n to=3290n
meas tran t_h3b_rise_2990      when v(h3b)=$&half rise=1 from=2990n to=3290n
meas tran t_p1_rise_2990       when v(p1)=$&half rise=1 from=2990n to=3290n
meas tran t_p1b_fall_2990      when v(p1b)=$&half fall=1 from=2990n to=3290n
meas tran t_p1e_rise_2990      when v(p1e)=$&half rise=1 from=2990n to=3290n
meas tran t_s0_rise_2990       when v(s0)=$&half rise=1 from=2990n to=3290n
meas tran t_s1_rise_2990       when v(s1)=$&half rise=1 from=2990n to=3290n
meas tran t_s2_rise_2990       when v(s2)=$&half rise=1 from=2990n to=3290n
meas tran t_s3_rise_2990       when v(s3)=$&half rise=1 from=2990n to=3290n
meas tran t_s0b_fall_2990      when v(s0b)=$&half fall=1 from=2990n to=3290n
meas tran t_s1b_fall_2990      when v(s1b)=$&half fall=1 from=2990n to=3290n
meas tran t_s2b_fall_2990      when v(s2b)=$&half fall=1 from=2990n to=3290n
meas tran t_s3b_fall_2990      when v(s3b)=$&half fall=1 from=2990n to=3290n
meas tran t_strobe_fall_2990   when v(strobe)=$&half fall=1 from=2990n to=3290n
meas tran t_p1d_rise_2990      when v(p1d)=$&half rise=1 from=2990n to=3290n
meas tran t_p1db_fall_2990     when v(p1db)=$&half fall=1 from=2990n to=3290n

* 10 to 90% edges
meas tran e_p1_rise      trig v(p1) val=$&low rise=1 td=2990n targ v(p1) val=$&high rise=1 td=2990n
meas tran e_p1_fall      trig v(p1) val=$&high fall=1 td=2590n targ v(p1) val=$&low fall=1 td=2590n
meas tran e_p1b_rise     trig v(p1b) val=$&low rise=1 td=2590n targ v(p1b) val=$&high rise=1 td=2590n
meas tran e_p1b_fall     trig v(p1b) val=$&high fall=1 td=2990n targ v(p1b) val=$&low fall=1 td=2990n
meas tran e_p1e_rise     trig v(p1e) val=$&low rise=1 td=2990n targ v(p1e) val=$&high rise=1 td=2990n
meas tran e_p1e_fall     trig v(p1e) val=$&high fall=1 td=2590n targ v(p1e) val=$&low fall=1 td=2590n
meas tran e_p1eb_rise    trig v(p1eb) val=$&low rise=1 td=2590n targ v(p1eb) val=$&high rise=1 td=2590n
meas tran e_p1eb_fall    trig v(p1eb) val=$&high fall=1 td=2990n targ v(p1eb) val=$&low fall=1 td=2990n
meas tran e_p1d_rise     trig v(p1d) val=$&low rise=1 td=2990n targ v(p1d) val=$&high rise=1 td=2990n
meas tran e_p1d_fall     trig v(p1d) val=$&high fall=1 td=2590n targ v(p1d) val=$&low fall=1 td=2590n
meas tran e_p1db_rise    trig v(p1db) val=$&low rise=1 td=2590n targ v(p1db) val=$&high rise=1 td=2590n
meas tran e_p1db_fall    trig v(p1db) val=$&high fall=1 td=2990n targ v(p1db) val=$&low fall=1 td=2990n
meas tran e_p2_rise      trig v(p2) val=$&low rise=1 td=2590n targ v(p2) val=$&high rise=1 td=2590n
meas tran e_p2_fall      trig v(p2) val=$&high fall=1 td=2990n targ v(p2) val=$&low fall=1 td=2990n
meas tran e_p2b_rise     trig v(p2b) val=$&low rise=1 td=2990n targ v(p2b) val=$&high rise=1 td=2990n
meas tran e_p2b_fall     trig v(p2b) val=$&high fall=1 td=2590n targ v(p2b) val=$&low fall=1 td=2590n
meas tran e_strobe_rise  trig v(strobe) val=$&low rise=1 td=2590n targ v(strobe) val=$&high rise=1 td=2590n
meas tran e_strobe_fall  trig v(strobe) val=$&high fall=1 td=2990n targ v(strobe) val=$&low fall=1 td=2990n
meas tran e_s0_rise      trig v(s0) val=$&low rise=1 td=2990n targ v(s0) val=$&high rise=1 td=2990n
meas tran e_s0_fall      trig v(s0) val=$&high fall=1 td=2590n targ v(s0) val=$&low fall=1 td=2590n
meas tran e_s0b_rise     trig v(s0b) val=$&low rise=1 td=2590n targ v(s0b) val=$&high rise=1 td=2590n
meas tran e_s0b_fall     trig v(s0b) val=$&high fall=1 td=2990n targ v(s0b) val=$&low fall=1 td=2990n
meas tran e_h0_rise      trig v(h0) val=$&low rise=1 td=2590n targ v(h0) val=$&high rise=1 td=2590n
meas tran e_h0_fall      trig v(h0) val=$&high fall=1 td=2990n targ v(h0) val=$&low fall=1 td=2990n
meas tran e_h0b_rise     trig v(h0b) val=$&low rise=1 td=2990n targ v(h0b) val=$&high rise=1 td=2990n
meas tran e_h0b_fall     trig v(h0b) val=$&high fall=1 td=2590n targ v(h0b) val=$&low fall=1 td=2590n
meas tran e_s1_rise      trig v(s1) val=$&low rise=1 td=2990n targ v(s1) val=$&high rise=1 td=2990n
meas tran e_s1_fall      trig v(s1) val=$&high fall=1 td=2590n targ v(s1) val=$&low fall=1 td=2590n
meas tran e_s1b_rise     trig v(s1b) val=$&low rise=1 td=2590n targ v(s1b) val=$&high rise=1 td=2590n
meas tran e_s1b_fall     trig v(s1b) val=$&high fall=1 td=2990n targ v(s1b) val=$&low fall=1 td=2990n
meas tran e_h1_rise      trig v(h1) val=$&low rise=1 td=2590n targ v(h1) val=$&high rise=1 td=2590n
meas tran e_h1_fall      trig v(h1) val=$&high fall=1 td=2990n targ v(h1) val=$&low fall=1 td=2990n
meas tran e_h1b_rise     trig v(h1b) val=$&low rise=1 td=2990n targ v(h1b) val=$&high rise=1 td=2990n
meas tran e_h1b_fall     trig v(h1b) val=$&high fall=1 td=2590n targ v(h1b) val=$&low fall=1 td=2590n
meas tran e_s2_rise      trig v(s2) val=$&low rise=1 td=2990n targ v(s2) val=$&high rise=1 td=2990n
meas tran e_s2_fall      trig v(s2) val=$&high fall=1 td=2590n targ v(s2) val=$&low fall=1 td=2590n
meas tran e_s2b_rise     trig v(s2b) val=$&low rise=1 td=2590n targ v(s2b) val=$&high rise=1 td=2590n
meas tran e_s2b_fall     trig v(s2b) val=$&high fall=1 td=2990n targ v(s2b) val=$&low fall=1 td=2990n
meas tran e_h2_rise      trig v(h2) val=$&low rise=1 td=2590n targ v(h2) val=$&high rise=1 td=2590n
meas tran e_h2_fall      trig v(h2) val=$&high fall=1 td=2990n targ v(h2) val=$&low fall=1 td=2990n
meas tran e_h2b_rise     trig v(h2b) val=$&low rise=1 td=2990n targ v(h2b) val=$&high rise=1 td=2990n
meas tran e_h2b_fall     trig v(h2b) val=$&high fall=1 td=2590n targ v(h2b) val=$&low fall=1 td=2590n
meas tran e_s3_rise      trig v(s3) val=$&low rise=1 td=2990n targ v(s3) val=$&high rise=1 td=2990n
meas tran e_s3_fall      trig v(s3) val=$&high fall=1 td=2590n targ v(s3) val=$&low fall=1 td=2590n
meas tran e_s3b_rise     trig v(s3b) val=$&low rise=1 td=2590n targ v(s3b) val=$&high rise=1 td=2590n
meas tran e_s3b_fall     trig v(s3b) val=$&high fall=1 td=2990n targ v(s3b) val=$&low fall=1 td=2990n
meas tran e_h3_rise      trig v(h3) val=$&low rise=1 td=2590n targ v(h3) val=$&high rise=1 td=2590n
meas tran e_h3_fall      trig v(h3) val=$&high fall=1 td=2990n targ v(h3) val=$&low fall=1 td=2990n
meas tran e_h3b_rise     trig v(h3b) val=$&low rise=1 td=2990n targ v(h3b) val=$&high rise=1 td=2990n
meas tran e_h3b_fall     trig v(h3b) val=$&high fall=1 td=2590n targ v(h3b) val=$&low fall=1 td=2590n

* ----------------------------------------------------------------------
* Figures in ns
* ----------------------------------------------------------------------

* a switch is open once both of its gates are past half supply
let fall_off = vector(12)
let fall_off[0] = t_p1_fall_2590
let fall_off[1] = t_p1b_rise_2590
let fall_off[2] = t_p1d_fall_2590
let fall_off[3] = t_p1db_rise_2590
let fall_off[4] = t_s0_fall_2590
let fall_off[5] = t_s1_fall_2590
let fall_off[6] = t_s2_fall_2590
let fall_off[7] = t_s3_fall_2590
let fall_off[8] = t_s0b_rise_2590
let fall_off[9] = t_s1b_rise_2590
let fall_off[10] = t_s2b_rise_2590
let fall_off[11] = t_s3b_rise_2590

let fall_on = vector(10)
let fall_on[0] = t_p2_rise_2590
let fall_on[1] = t_p2b_fall_2590
let fall_on[2] = t_h0_rise_2590
let fall_on[3] = t_h1_rise_2590
let fall_on[4] = t_h2_rise_2590
let fall_on[5] = t_h3_rise_2590
let fall_on[6] = t_h0b_fall_2590
let fall_on[7] = t_h1b_fall_2590
let fall_on[8] = t_h2b_fall_2590
let fall_on[9] = t_h3b_fall_2590

let rise_off = vector(10)
let rise_off[0] = t_p2_fall_2990
let rise_off[1] = t_p2b_rise_2990
let rise_off[2] = t_h0_fall_2990
let rise_off[3] = t_h1_fall_2990
let rise_off[4] = t_h2_fall_2990
let rise_off[5] = t_h3_fall_2990
let rise_off[6] = t_h0b_rise_2990
let rise_off[7] = t_h1b_rise_2990
let rise_off[8] = t_h2b_rise_2990
let rise_off[9] = t_h3b_rise_2990

let rise_on = vector(11)
let rise_on[0] = t_p1_rise_2990
let rise_on[1] = t_p1b_fall_2990
let rise_on[2] = t_p1e_rise_2990
let rise_on[3] = t_s0_rise_2990
let rise_on[4] = t_s1_rise_2990
let rise_on[5] = t_s2_rise_2990
let rise_on[6] = t_s3_rise_2990
let rise_on[7] = t_s0b_fall_2990
let rise_on[8] = t_s1b_fall_2990
let rise_on[9] = t_s2b_fall_2990
let rise_on[10] = t_s3b_fall_2990

let edges = vector(50)
let edges[0] = e_p1_rise
let edges[1] = e_p1_fall
let edges[2] = e_p1b_rise
let edges[3] = e_p1b_fall
let edges[4] = e_p1e_rise
let edges[5] = e_p1e_fall
let edges[6] = e_p1eb_rise
let edges[7] = e_p1eb_fall
let edges[8] = e_p1d_rise
let edges[9] = e_p1d_fall
let edges[10] = e_p1db_rise
let edges[11] = e_p1db_fall
let edges[12] = e_p2_rise
let edges[13] = e_p2_fall
let edges[14] = e_p2b_rise
let edges[15] = e_p2b_fall
let edges[16] = e_strobe_rise
let edges[17] = e_strobe_fall
let edges[18] = e_s0_rise
let edges[19] = e_s0_fall
let edges[20] = e_s0b_rise
let edges[21] = e_s0b_fall
let edges[22] = e_h0_rise
let edges[23] = e_h0_fall
let edges[24] = e_h0b_rise
let edges[25] = e_h0b_fall
let edges[26] = e_s1_rise
let edges[27] = e_s1_fall
let edges[28] = e_s1b_rise
let edges[29] = e_s1b_fall
let edges[30] = e_h1_rise
let edges[31] = e_h1_fall
let edges[32] = e_h1b_rise
let edges[33] = e_h1b_fall
let edges[34] = e_s2_rise
let edges[35] = e_s2_fall
let edges[36] = e_s2b_rise
let edges[37] = e_s2b_fall
let edges[38] = e_h2_rise
let edges[39] = e_h2_fall
let edges[40] = e_h2b_rise
let edges[41] = e_h2b_fall
let edges[42] = e_s3_rise
let edges[43] = e_s3_fall
let edges[44] = e_s3b_rise
let edges[45] = e_s3b_fall
let edges[46] = e_h3_rise
let edges[47] = e_h3_fall
let edges[48] = e_h3b_rise
let edges[49] = e_h3b_fall

let readings = vector(97)
let readings[0] = t_p1_fall_2590
let readings[1] = t_p1b_rise_2590
let readings[2] = t_p1d_fall_2590
let readings[3] = t_p1db_rise_2590
let readings[4] = t_s0_fall_2590
let readings[5] = t_s1_fall_2590
let readings[6] = t_s2_fall_2590
let readings[7] = t_s3_fall_2590
let readings[8] = t_s0b_rise_2590
let readings[9] = t_s1b_rise_2590
let readings[10] = t_s2b_rise_2590
let readings[11] = t_s3b_rise_2590
let readings[12] = t_p2_rise_2590
let readings[13] = t_p2b_fall_2590
let readings[14] = t_h0_rise_2590
let readings[15] = t_h1_rise_2590
let readings[16] = t_h2_rise_2590
let readings[17] = t_h3_rise_2590
let readings[18] = t_h0b_fall_2590
let readings[19] = t_h1b_fall_2590
let readings[20] = t_h2b_fall_2590
let readings[21] = t_h3b_fall_2590
let readings[22] = t_p1e_fall_2590
let readings[23] = t_p2_fall_2990
let readings[24] = t_p2b_rise_2990
let readings[25] = t_h0_fall_2990
let readings[26] = t_h1_fall_2990
let readings[27] = t_h2_fall_2990
let readings[28] = t_h3_fall_2990
let readings[29] = t_h0b_rise_2990
let readings[30] = t_h1b_rise_2990
let readings[31] = t_h2b_rise_2990
let readings[32] = t_h3b_rise_2990
let readings[33] = t_p1_rise_2990
let readings[34] = t_p1b_fall_2990
let readings[35] = t_p1e_rise_2990
let readings[36] = t_s0_rise_2990
let readings[37] = t_s1_rise_2990
let readings[38] = t_s2_rise_2990
let readings[39] = t_s3_rise_2990
let readings[40] = t_s0b_fall_2990
let readings[41] = t_s1b_fall_2990
let readings[42] = t_s2b_fall_2990
let readings[43] = t_s3b_fall_2990
let readings[44] = t_strobe_fall_2990
let readings[45] = t_p1d_rise_2990
let readings[46] = t_p1db_fall_2990
let readings[47] = e_p1_rise
let readings[48] = e_p1_fall
let readings[49] = e_p1b_rise
let readings[50] = e_p1b_fall
let readings[51] = e_p1e_rise
let readings[52] = e_p1e_fall
let readings[53] = e_p1eb_rise
let readings[54] = e_p1eb_fall
let readings[55] = e_p1d_rise
let readings[56] = e_p1d_fall
let readings[57] = e_p1db_rise
let readings[58] = e_p1db_fall
let readings[59] = e_p2_rise
let readings[60] = e_p2_fall
let readings[61] = e_p2b_rise
let readings[62] = e_p2b_fall
let readings[63] = e_strobe_rise
let readings[64] = e_strobe_fall
let readings[65] = e_s0_rise
let readings[66] = e_s0_fall
let readings[67] = e_s0b_rise
let readings[68] = e_s0b_fall
let readings[69] = e_h0_rise
let readings[70] = e_h0_fall
let readings[71] = e_h0b_rise
let readings[72] = e_h0b_fall
let readings[73] = e_s1_rise
let readings[74] = e_s1_fall
let readings[75] = e_s1b_rise
let readings[76] = e_s1b_fall
let readings[77] = e_h1_rise
let readings[78] = e_h1_fall
let readings[79] = e_h1b_rise
let readings[80] = e_h1b_fall
let readings[81] = e_s2_rise
let readings[82] = e_s2_fall
let readings[83] = e_s2b_rise
let readings[84] = e_s2b_fall
let readings[85] = e_h2_rise
let readings[86] = e_h2_fall
let readings[87] = e_h2b_rise
let readings[88] = e_h2b_fall
let readings[89] = e_s3_rise
let readings[90] = e_s3_fall
let readings[91] = e_s3b_rise
let readings[92] = e_s3b_fall
let readings[93] = e_h3_rise
let readings[94] = e_h3_fall
let readings[95] = e_h3b_rise
let readings[96] = e_h3b_fall

let gap_fall = (vecmin(fall_on) - vecmax(fall_off)) * 1e9
let gap_rise = (vecmin(rise_on) - vecmax(rise_off)) * 1e9
let nonoverlap = gap_fall
let max_gap = gap_rise
if gap_rise < gap_fall
  let nonoverlap = gap_rise
  let max_gap = gap_fall
end
let p1e_lead = (t_p1_fall_2590 - t_p1e_fall_2590) * 1e9

* the output short closes on whichever of its gates moves first
let short_close = t_p1d_rise_2990
if t_p1db_fall_2990 < short_close
  let short_close = t_p1db_fall_2990
end
let strobe_gap = (short_close - t_strobe_fall_2990) * 1e9
let edge = vecmax(edges) * 1e9

if vecmax(readings) < 0.5
  echo "nonoverlap_ns = $&nonoverlap"
  echo "p1e_lead_ns = $&p1e_lead"
  echo "strobe_gap_ns = $&strobe_gap"
  echo "max_gap_ns = $&max_gap"
  echo "edge_ns = $&edge"
else
  echo "phases: a crossing was not found, no figures printed"
end
.endc

.end
