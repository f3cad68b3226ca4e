finegain register: stage control in kit standard cells, codes taken on p1 and kept in power-down
* ======================================================================
* register.sp  Stage control logic alone, in transistors
* ======================================================================
.include ../cells/stage_control.spice

Vsupply  vdd     0       {vdd}
Vground  vss     0       0

* ----------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------

* high for 600 ns from the start, so the first rising edge is at 1 us
Vclock   clocksrc  0     pulse({vdd} 0 600n 1n 1n 398n 1000n)
Rclock   clocksrc  clk   50

* Chain that ends in the phase generator's p1 driver and load. Its
* second stage is a NOR with park_sample, which holds p1 low in
* power-down.
XMN1     clock_bar    clk          vss  vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMP1     clock_bar    clk          vdd  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN2     request      clock_bar    vss  vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMN2P    request      park_sample  vss  vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMP2     request_mid  clock_bar    vdd  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMP2P    request      park_sample  request_mid  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN3     sample_bar   request      vss  vss  sky130_fd_pr__nfet_01v8      w=3    l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMP3     sample_bar   request      vdd  vdd  sky130_fd_pr__pfet_01v8      w=6    l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMN4     p1           sample_bar   vss  vss  sky130_fd_pr__nfet_01v8      w=18   l=0.15  ad=5.22   as=5.22   pd=36.58  ps=36.58
XMP4     p1           sample_bar   vdd  vdd  sky130_fd_pr__pfet_01v8      w=36   l=0.15  ad=10.44  as=10.44  pd=72.58  ps=72.58

* 528 um of lvt switch gate and the wire estimate of p1
XMLOAD   vss          p1           vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=132 mult=132
Cp1      p1           0            15f

* ----------------------------------------------------------------------
* Reset, power-down and gain bits
* ----------------------------------------------------------------------

Vreset   resetsrc  0     pwl(0 0 100n 0 101n {vdd})
Rreset   resetsrc  reset_n  1k

* pd is high from 18.3 to 21.3 us, so p1 is parked at the rises at 21
* to 23 us, from the third falling edge with pd high to the third with
* pd low
Vpd      pdsrc     0     pwl(0 0 18300n 0 18301n {vdd} 21300n {vdd} 21301n 0)
Rpd      pdsrc     pd    1k

* Code 15 stands on the bits during reset. From 800 ns the bits count
* 0, 1, 2 and on, one step 200 ns after each falling edge of the clock,
* also in power-down, so the rise at k us takes code k - 1 (mod 16).
Vgain0   gainsrc0  0     pulse({vdd} 0 800n 1n 1n 999n 2000n)
Vgain1   gainsrc1  0     pulse({vdd} 0 800n 1n 1n 1999n 4000n)
Vgain2   gainsrc2  0     pulse({vdd} 0 800n 1n 1n 3999n 8000n)
Vgain3   gainsrc3  0     pulse({vdd} 0 800n 1n 1n 7999n 16000n)
Rgain0   gainsrc0  gain0  1k
Rgain1   gainsrc1  gain1  1k
Rgain2   gainsrc2  gain2  1k
Rgain3   gainsrc3  gain3  1k

* ----------------------------------------------------------------------
* Stage control, code-driver inputs and analog-side loads
* ----------------------------------------------------------------------

XCONTROL vdd vss clk p1 reset_n pd gain3 gain2 gain1 gain0 code3 code2 code1 code0
+ park_sample park_amplify standby hold stage_control

XMN10    load0        code0        vss  vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMP10    load0        code0        vdd  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN11    load1        code1        vss  vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMP11    load1        code1        vdd  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN12    load2        code2        vss  vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMP12    load2        code2        vdd  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN13    load3        code3        vss  vss  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMP13    load3        code3        vdd  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
Ccode0   code0        0            10f
Ccode1   code1        0            10f
Ccode2   code2        0            10f
Ccode3   code3        0            10f
Cpark_sample   park_sample   0   20f
Cpark_amplify  park_amplify  0   20f
Cstandby       standby       0   20f
Chold          hold          0   20f

.csparam vddc={vdd}

.control
set num_threads=1
save v(p1) v(code0) v(code1) v(code2) v(code3)
tran 0.1n 27100n 0 2n

let half = vddc / 2
let low = vddc / 10
let high = vddc * 9 / 10
let cycles = 26
let first_parked = 21
let last_parked = 23
let errors = 0
let missing = 0
let slowest = 0

* ----------------------------------------------------------------------
* Reset value, before the first rising edge
* ----------------------------------------------------------------------
foreach moment 90n 990n
  foreach bit 0 1 2 3
    let level = 1
    meas tran level find v(code$bit) at=$moment
    if level > low
      let errors = errors + 1
      echo "register: code$bit reads $&level V at $moment, not the reset value"
    end
  end
end

* ----------------------------------------------------------------------
* Each rising edge of clk
* ----------------------------------------------------------------------
* The rise k takes code k - 1, unless p1 is parked. The code is read
* 20 ns after the edge and 5 ns before the next clock edge, and each bit
* that moves is timed from p1. A bit that does not move when it should
* fails its cycle, and the bench lists the crossing measure under
* may_fail for that case. A parked cycle fails if p1 leaves its low level
* or the code moves, and a running cycle fails if its p1 edge is not
* within 50 ns of the clock edge, which starts 1 ns before k us.
let previous = 0
let rise = 1
let cycle = 1
while cycle <= cycles
  let parked = 0
  if cycle >= first_parked
    if cycle <= last_parked
      let parked = 1
    end
  end
  let wrong = 0

  if parked = 1
    let code = previous
    let edge = cycle * 1000n
    let window_start = edge - 300n
    let window_stop = edge + 995n
    let p1_peak = 0
    meas tran p1_peak max v(p1) from=$&window_start to=$&window_stop
    if p1_peak > low
      let wrong = 1
      echo "register: p1 reaches $&p1_peak V in the parked cycle $&cycle"
    end
  else
    let code = cycle - 1 - 16 * floor((cycle - 1) / 16)
    let edge = 0
    meas tran edge when v(p1)=$&half rise=$&rise
    if edge = 0
      let missing = missing + 1
    end
    if edge < cycle * 1000n - 1n
      let wrong = 1
    end
    if edge > cycle * 1000n + 50n
      let wrong = 1
    end
    let rise = rise + 1
  end

  let bit = 0
  while bit < 4
    let expected = floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))
    let before = floor(previous / 2^bit) - 2 * floor(previous / 2^(bit + 1))
    let early = edge + 20n
    let late = cycle * 1000n + 995n
    let level_early = 1
    let level_late = 1
    meas tran level_early find v(code$&bit) at=$&early
    meas tran level_late find v(code$&bit) at=$&late
    foreach level level_early level_late
      if expected = 1
        if $level < high
          let wrong = 1
        end
      else
        if $level > low
          let wrong = 1
        end
      end
    end

    if expected <> before
      let crossing = 0
      let window = edge + 500n
      meas tran crossing when v(code$&bit)=$&half cross=1 from=$&edge to=$&window
      if crossing = 0
        let wrong = 1
      else
        if crossing - edge > slowest
          let slowest = crossing - edge
        end
      end
    end
    let bit = bit + 1
  end

  if wrong = 1
    let errors = errors + 1
    echo "register: wrong code or p1 in cycle $&cycle, code $&code expected"
  end
  let previous = code
  let cycle = cycle + 1
end

* ----------------------------------------------------------------------
* p1 edge, 20 to 80% as the Liberty views count it
* ----------------------------------------------------------------------
let lower = vddc / 5
let upper = vddc * 4 / 5
let p1_edge = 0
meas tran p1_edge trig v(p1) val=$&lower rise=2 targ v(p1) val=$&upper rise=2

let clock_to_code = slowest * 1e9
let p1_edge = p1_edge * 1e9
if missing = 0
  echo "code_errors = $&errors"
  echo "clock_to_code_ns = $&clock_to_code"
  echo "p1_edge_ns = $&p1_edge"
else
  echo "register: $&missing edges or crossings were not found, no figures printed"
end
.endc

.end
