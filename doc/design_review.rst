==========================================
Fine-gain stage: design review of the plan
==========================================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second reading of the plan added two more
cases. Each finding is listed in the next table with its failing case, its
severity, the fix taken and the test or run that covers it. A row name is a
row of the sign-off configuration signoff/finegain.toml.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The kit's MIM uses ``mult`` only in its mismatch term, so a group of 8
       written with ``mult=8`` holds one unit. Code 0 then reads +1.17 dB and
       the line deviation is 0.23 dB.
     - Function and step linearity fail at every corner.
     - A group of N units is one instance with ``m=N mult=N``.
     - Row array_groups (each group reads 1, 2, 4 and 8 units within 1%),
       rows function_typical and function.
   * - 2
     - With the summing nodes near 0.5 V, the PMOS pair's source sits near
       1.6 V at ss_cold, leaving the tail 20 to 70 mV.
     - Tail current, gm, slew and gain collapse at the ss corners.
     - vcmtop near 0.25 V from the bench current in a kit poly resistor, and
       the input pair in its own n-well tied to its source.
     - Row ota_tail_margin at every corner, through the input kick.
   * - 3
     - At ss_cold a mid-rail transmission gate is near threshold. A gate
       sized for nominal conditions is near 27 kOhm, giving HD3 near
       -52 dBc.
     - thd fails at ss_cold, and the share gates slow settling.
     - Gates sized for on-resistance times driven capacitance of 2.5 ns or
       less over 0.55 to 1.25 V.
     - Row switch_rc at ss_cold, and row thd at ss_cold.
   * - 4
     - A folded cascode slews each side with half the tail. With 40 uA and
       2.0 pF of effective load at ss_hot, settling needs more than 400 ns.
     - Settling fails at the ss corners.
     - Tail 24 uA or more, folded branches 12 uA or more, gm 140 uS or more
       at ss_hot, kit MIM loads.
     - Row settling (both step directions) at every corner, rows
       ota_transconductance and ota_time_constant (into 2.0 pF).
   * - 5
     - The start-up bench read the ramp, and with refresh capacitors of a
       quarter of the sense capacitors the common mode was still 38 mV off
       after ten cycles.
     - startup fails at ss_cold or passes by accident.
     - Ten amplify phases counted from the end of the ramp, 21 us from
       discharged capacitors, refresh capacitors at least half the sense
       capacitors.
     - Row startup, which prints the error after every amplify phase and
       the time of its measure.
   * - 6
     - In the amplify phase the summing nodes, the share nodes, the
       half-unit middle nodes and vcmfb have no DC path, so the operating
       point fails or puts the outputs on a rail.
     - Phase margins and noise are unmeasured or wrong.
     - Bench-only paths of 10 GOhm from sources at the sampling-phase
       voltages, noiseless, and a printed operating point.
     - Rows stability_operating_point, stability_summing_nodes and
       noise_operating_point, and row phase_margin_step (a transient
       cross-check at tt).
   * - 7
     - A register on the rising clock edge changes the feedback switches
       before p2 has opened, which moves the sample in flight by 50 mV.
     - Every code change corrupts one sample.
     - The gain register takes the code on the rising edge of p1.
     - Not built yet: the gain register is on the pending list.
   * - 8
     - The mismatch budget was understated (0.0033 dB, not 0.001 dB), and
       at ff_hot noise rises to about 265 uV.
     - Margin only.
     - Budgets corrected, and faults aimed at short benches.
     - Row noise at every corner, and the error budget.
   * - 9
     - Near 1.1 V at ss_cold both devices of a bottom-plate transmission
       gate are about 0.1 V below threshold, so with ordinary widths the
       on-resistance times capacitance is tens of ns and signal-dependent.
     - Tracking error near 1% at the thd input frequency, against 0.05%
       allowed.
     - The input gates (fixed and group sample gates) are three unit gates
       per 10 fF, with the p1 drivers and the code drivers' sample outputs
       scaled to match. Section 2 gives the runs.
     - Row thd at every corner, row thd_high_common_mode (input common mode
       1.0 V) at ss_cold, and row switch_rc at ss_cold.
   * - 10
     - The next stage must sample at the end of p2, which it cannot see, and
       the output short closed about 2 ns after p2 opened.
     - A next stage with its own clock buffers captures a collapsing
       output.
     - A buffered strobe that ends with p2 is a port, and the output short
       closes on its own phase p1d, 4 ns or more after strobe has fallen.
       The function bench reads the held voltage of a switched 1 pF load.
     - Rows phase_strobe_gap, function_typical and function.

2 Runs on the findings
======================

The runs below are ``signoff sim signoff/finegain.toml BENCH --corner C``
on the schematic, and the whole ``signoff run`` gives the same figures.

Finding 3 and case 9 describe one mechanism, and the runs confirmed it with
a different worst point. The switches bench finds the largest on-resistance
times capacitance of any bottom-plate gate at ss_cold near 0.91 V, where
both devices are weak, and not near 1.1 V, where the PMOS still conducts.
With one unit gate per 10 fF that product is 2.2 ns, inside the plan's
2.5 ns, yet THD at ss_cold was -65.2 dBc at an input common mode of 0.9 V
(against -66 dBc) and -73.7 dBc at 1.0 V. The distortion was third order.
Four times wider input gates moved the stage's own third harmonic (outputs
read 2 ns before the end of the amplify phase) from -66.5 to -75.9 dBc, so
the tracking error of the bottom plates at the sampling instant sets it.
The 2.5 ns target alone therefore does not guarantee the THD row. With
three unit gates per 10 fF, THD at ss_cold is -74.3 dBc at 0.9 V and
-77.1 dBc at 1.0 V. At ss_hot it is -67.3 dBc, and wider array switches
do not move it there (-66.9 dBc with ten times wider input gates), so that
corner is limited elsewhere, most likely by the amplifier when hot.

Case 10 is closed by the strobe port and the p1d phase. strobe is a
buffered copy of p2 sized to fall no later than p2 (61 ps ahead at ff_hot
in a phases run before the input gates were widened; that margin is not
printed as a figure), and the output short
closes 5.3 ns after strobe at ff_hot and 9.6 ns at ss_hot (row
phase_strobe_gap). The function bench loads each
output with the next stage's 1 pF through a bottom-plate sampler driven by
strobe, and reads the voltage held across the capacitor in the following
sampling phase.

Finding 6 needed one more change. Plain 10 GOhm paths let junction leakage
pull the summing nodes 7.4 mV off vcmtop at tt, so the stability and noise
decks now servo each floating node to its sampling-phase voltage through
the 10 GOhm. The phase margin from the overshoot of a 20 mV step at code 15
is a lower bound of 76 degrees, because the step shows no overshoot, which
agrees with the 87.7 degrees of the small-signal run at tt.

3 Review of the first cut
=========================

The first whole-stage cut met every row at the four corners, and a review
of it asked for the four repairs in the next table before the array was
drawn. The runs named are ``signoff sim signoff/finegain.toml BENCH
--corner C`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - THD at ss_hot was -67.3 dBc against -66 dBc, noise at ff_hot
       278 uV against 300 uV, and the OTA's gain at ss_hot 70.6 dB against
       its 70 dB row, with the drawn array still to add parasitics.
     - Margin only.
     - The OTA's curve over the swing accounts for about -94 dBc, so the
       distortion was traced to the next stage's bottom-plate switch, now
       1 um wide (-80.7 dBc at ss_hot). The noise deck now reads the whole
       summing-node capacitance and leaves out the next stage's switches.
       The OTA got a 0.2 pF output load, a 28 uA tail and longer PMOS
       cascodes (263.7 uV at ff_hot, 72.5 dB at ss_hot). Design failure
       notes 18 to 20.
     - Rows thd, noise and ota_dc_gain at every corner, and the stretch
       rows thd_stretch (-70 dBc) and noise_stretch (270 uV).
   * - 12
     - Code 0 read +0.0056 dB at tt, where the capacitor ratio is 1 and
       finite OTA gain gives -0.0037 dB.
     - The model could not agree within 0.01 dB per code.
     - The next stage's held sample reads the output 0.10% high (error
       budget, section 4). With the 1 um bottom-plate switch the read term
       is 0.0042 to 0.0053 dB, and code 0 reads +0.0009 dB at tt.
     - Function bench, held sample against the stage's output, at the four
       corners.
   * - 13
     - The step bench gave 76 degrees of phase margin at tt and the loop
       probe 87.8 degrees.
     - Doubt on the stability rows.
     - The step bench prints 76.3 degrees, its bound, whenever a step does
       not overshoot. The loop probe is right, and three other runs agree
       with it (stability note).
     - Rows phase_margin_differential, phase_margin_common_mode and
       phase_margin_step.
   * - 14
     - Six transient decks repeated their sources and settled start, and
       the phases bench read 98 measures one by one.
     - Maintenance only.
     - One include (benches/whole_stage.spice) and a loop over the gates in
       the phases bench, with the same figures at tt before and after.
     - Every whole-stage row, and ``make crossings`` for the phases bench.

4 Review of the gain register
=============================

The gain register adds a reset port and four flip-flops on p1, so the
changed plan and the specification went to one reviewer who had no part in
the plan before the register was joined to the stage. The reviewer ran
copies of the function and startup decks with four kit flip-flops on p1 at
tt, ss_cold and ff_hot. The findings are listed in the next table. The runs
named are ``signoff sim signoff/finegain.toml BENCH --corner C`` with the
extracted array.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 15
     - The measurement read the code from the gain pins at the start and
       the end of each amplify phase. With the pins changing 200 ns into the
       amplify phase, every cycle of a change was marked as a change inside
       the cycle, and a code held for three cycles could not be paired.
     - Function and step linearity print no figure at any corner.
     - The records carry the register's outputs as the code, which change
       as p1 rises. The first sample after a change is judged by a bench
       of its own, code_change, which holds each code for three cycles.
     - Function at tt reads 0.01238 dB at code 0 and 3.01662 dB at code 15,
       as before the register. Row code_change_first_sample (2e-5 dB at
       tt), and pytest cases of the three-cycle record.
   * - 16
     - The register's 112 transistors beside the stage's 319 add 40 to 42%
       of CPU time to every whole-stage run (74 s against 104 s for the
       function bench at tt, in pairs), and 58% with port and clock
       buffers.
     - Continuous integration runs longer than the 30 minutes it aims at.
     - The register stays in every whole-stage bench. The THD record was
       halved (5 cycles in 32 samples, -81.06 dBc at tt against -81.0),
       and the clean-clone time is recorded with the CI time item on the
       pending list.
     - Clean-clone ``.ci/run`` (foyer-gain: fine-gain switched-capacitor
       amplifier IP, section 13).
   * - 17
     - A gain pin that changes as p1 rises, 4.1 to 7.3 ns after clk, can be
       taken by some flip-flops and missed by others, so one sample has a
       wrong code.
     - One wrong sample. No row fails, because the benches change the pins
       in the amplify phase.
     - The datasheet gives the window around the rising edge of clk in
       which the gain pins must be stable. The phases bench prints the
       clk-to-p1 delay.
     - Phases bench: clk_to_p1_ns 5.0 at tt, 7.1 at ss_cold, 7.3 at ss_hot
       and 4.1 at ff_hot (clean-clone sign-off run of 7058db2).
   * - 18
     - reset_n asserted in the amplify phase clears the code at once, so
       the merged units leave the share mid-amplify and the sample being
       held is wrong.
     - One wrong sample after a reset.
     - The datasheet marks the sample in progress at a reset as invalid.
     - None; it is a rule of use.

The reviewer found the rest sound. Four clock pins add about 7 fF to the
roughly 1 pF on p1, and the register's outputs change 0.15 to 0.40 ns
after p1, 3.9 to 7.0 ns after strobe has fallen, so no share gate and no
held sample sees a new code. The code reaches the drivers while p1e holds
the summing nodes. With reset_n held through the supply ramp and released
at its end, the startup bench at ss_cold reads 0.389 mV, as before. The
slow Liberty corner (1.60 V) covers the stage's 1.62 V. The fast one is at
1.95 V, 30 mV below the stage's 1.98 V, and the 5% derate of the flow is
taken to cover that gap.

5 Review beyond the specification
=================================

The plan for the work beyond the specification (power-down, matching
across a column array, the drawn core and the hard macro) went to one
reviewer with the specification, the plan and the built cells, before any
of it was built. The signed-off stage was reviewed again at the same time.
The findings are listed in the next table. Rows marked not built yet
belong to parts that later work builds, and their tests stand on the
pending list until then. The runs named are ``signoff sim
signoff/finegain.toml BENCH --corner C`` on the extracted array unless a
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - Eight draws gave 25.3 mV of output common-mode error at tt, which
       points to a sigma near 10 to 15 mV. A column array needs the mean
       plus four sigma within 30 mV, and the single reference units XN4
       and XP1 were thought to explain only about 5.7 mV rms.
     - The column-array target fails at tt and ss_hot.
     - Mismatch in one block at a time found 7.3 of 7.6 mV of sigma in
       the bias network, set by XN4 and XP1. The vbp branch is two units
       wide, and 26 of 28 sink units a side are on vcmfb (mismatch runs,
       section 3; design failure notes 30 and 31).
     - ``make contributors`` and ``make column`` (mismatch runs, sections
       3 and 4). Rows function_mismatch and output_common_mode_mismatch.
   * - 20
     - Waking from power-down, the outputs start near a rail and the
       refresh charge also splits onto the sinks' gates on vcmfb, so each
       cycle keeps about 0.84 of the common-mode error.
     - wake_up fails at every corner.
     - The first sampling phase after power-down presets the sense
       capacitors as the settled loop holds them. The hold signal puts the
       outputs on vocm and vcmfb on vbncm from the entry into power-down
       to the end of that phase. The bias network takes about 1.5 us to
       restart, so standby ends two falling clock edges before p1 is
       released (design failure note 36).
     - Rows wake_up and wake_up_supply_ramp at every corner, the wake_up
       deck starting in power-down with pd at the worst clock point of
       ``make wake_up``, printing the common-mode error and gain of every
       sample. Rows wake_up_preset_gap and wake_up_first_sample.
   * - 21
     - An asynchronous pd cuts p2 and strobe, or gives p1 a runt pulse
       that clocks gain_register while a gain pin changes.
     - The kept code and the sample in flight are corrupted.
     - A two-flop synchronizer on the falling edges of clk. park_sample
       changes only after a falling edge and gates the p1 request of the
       phase generator, park_amplify only after a rising edge and gates
       the p2 request, so the amplify phase in flight and its strobe end
       normally, every phase is parked low, and p1 rises only on clk.
     - Row logic_bench: the power-down bench in Icarus, pd rising and
       falling at every whole ns of the clock and within 1 ps of each
       edge, counting state mismatches, wrong codes, runt phases and
       glitches. Row register_codes (code kept and p1 parked through a
       power-down, in transistors). Rows wake_up_parked_phases and
       wake_up_first_sample, and ``make wake_up``.
   * - 22
     - The extracted array and the register doubled the simulation rate to
       about 8 CPU s per simulated us, and drawn phase and code blocks
       could take continuous integration to 110 to 120 minutes.
     - The 120-minute limit of continuous integration is at risk.
     - Capacitance-only extraction with fingers merged and small coupling
       lumped, and the function bench timed before and after each block
       joins.
     - Not built yet (drawn core): the recorded CPU time per simulated
       microsecond of each block. The clean-clone time of each run stands
       in the README.
   * - 23
     - Once the top cell holds the routes between blocks, only its own
       row at tt would see their extraction.
     - THD at ss_cold and the common-mode rows would be signed off
       without the macro's parasitics.
     - The route capacitances read from the top cell's extraction replace
       the estimated wire loads, with the script that reads them.
     - Not built yet (hard macro): the function bench at tt on the
       whole-cell extraction against the leaves with the read-back routes.
   * - 24
     - THD at ss_cold read -69.85 dBc, short of the project's stretch of
       -70 dBc, with H3 at -70.8 dBc at the stage's own outputs.
     - The stretch row thd_stretch is missed at ss_cold.
     - Traced to the input gates, whose PMOS had their body on vdd, so
       that near 0.93 V neither device conducted well and the bottom
       plates lagged the input by up to 1.23 ns. The PMOS wells now join
       the input in p1 and vdd in p2 (design failure notes 34 and 35).
     - Rows thd and thd_stretch at every corner, and thd_high_common_mode
       at ss_cold (harmonic distortion record, with the harmonics before
       and after).
   * - 25
     - The settling error at ss_hot was 0.0114% on the extracted array and
       0.0023% on the schematic, with no account of the difference.
     - None found, but the cause was not traced before the amplifier is
       drawn.
     - Traced to the array's wiring: a feedback factor of 0.369 against
       0.389 and 341 fF more load a side, which predict 38.3 ns of time
       constant against 37.8 ns measured. No circuit change.
     - Settling at ss_hot on both arrays (error budget, section 6).
   * - 26
     - The step bench printed its formula's bound, 76.3 degrees, whenever
       the step did not overshoot, and read the extracted array's slow
       tail as 0.019% of overshoot.
     - phase_margin_step judged a number that was not measured.
     - The bench prints the overshoot within 250 ns of the step and its
       floor, and a margin only above three floors. The row judges the
       overshoot against the 8.77% of a 60-degree loop (design failure
       note 32).
     - Row phase_margin_step at tt (stability document, section 5).
   * - 27
     - The continuous-integration time on the pending list (59 min 31 s)
       was measured with other simulations on the machine. A quiet clean
       clone took 26.6 minutes.
     - The pending list was not true.
     - Continuous integration is timed only on a clean clone with nothing
       else running.
     - The clean-clone ``.ci/run`` of revision 39b2c6e with nothing else
       running took 62 min 15 s on 8 cores, which stands on the pending
       list as ci_time.
   * - 28
     - The output common mode overshoots on a supply step (design failure
       note 17), and no row covered it.
     - A supply step while the stage runs could corrupt samples unseen.
     - A supply step bench (1.62 to 1.98 V in 100 ns and back, the supply
       behind 1 Ohm in every whole-stage bench) and an amplify-phase
       supply-rejection deck.
     - Rows supply_step_recovery and psrr_operating_point at every corner
       (supply document).
   * - 29
     - The crossings of the ranges were run on the schematic array before
       the register, without the settling and THD benches.
     - A crossing that the signed-off stage misses would go unseen.
     - ``make crossings`` runs the stage as the sign-off simulates it, with
       the settling and THD benches added.
     - ``make crossings`` on revision aba8fd0, SIGNOFF PASS at all five
       crossings, THD -77.7 dBc at worst (crossings record).
   * - 30
     - gainmodel/netlist.py and layout/reduce_netlist.py each held a
       reader of SPICE continuation lines and a device parser.
     - Two readers can drift apart on the same netlist.
     - One reader in the gain model's package, with each caller's
       differences as options. The merged extraction is byte-identical.
     - pytest (tests of the reader and of the merge).

6 Review of the input's load, the macro and simulation time
===========================================================

After the power-down mode landed, the plan for the input's load on its
driver, simulation time and the hard macro went to one reviewer with the
specification, the plan and the built cells. Findings 31 and 32 come from
transients of the stage, the others from reading and arithmetic. The
findings are listed in the next table. Rows marked not built yet belong
to the drawn core or the hard macro, and their tests stand on the pending
list until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 31
     - At code 15, mid-scale, tt and 2 kOhm a side, each input received
       about 200 fC a cycle out of the stage on the extracted array, a
       DC current of about 0.2 uA from vdd into the driver. The input
       gates' wells returned to vdd whenever p1 was low and were emptied
       into the input in the next sampling phase.
     - The driver's load, which merged switching exists to cut, was
       larger than stated, and a supply current flowed into the input.
     - The wells of side P and side N are shorted in the amplify phase,
       as the bottom plates are. Each group's sample gate has a well of
       its own, which joins its side's well while the group samples and
       sits on vdd while it is in feedback, through 0.5 um switches
       (design failure note 42).
     - Row input_supply_current at every corner (benches/input_charge.sp)
       and the planted fault input_wells_to_vdd, which puts the wells
       back on vdd.
   * - 32
     - At the crossing sf_cold_high, s0b dipped 0.2 V as h0 fell with p2,
       and the phases bench read the dip's 90% crossing as the start of
       a 3.66 ns edge.
     - A false failure, and an unmeasured glitch on a gate line.
     - Each edge is timed between the last 10% and 90% crossings in its
       window, and the deepest dip of every gate line while it holds is
       printed (design failure note 43).
     - Row phase_gate_glitch (at most 0.25 V) at every corner, and the
       phases bench at nine crossings, the skewed processes sf and fs at
       both ends of supply and temperature among them (``make
       crossings``).
   * - 33
     - The summing node's coupling to the opposite output adds +0.016 to
       +0.019 dB and the other side's bottom plates take -0.007 dB, so
       cutting one coupling leaves the absolute gain 0.010 to 0.012 dB
       off on the other side.
     - The 0.010 dB aim for absolute gain is missed either way.
     - A signed gain budget per code and corner, the net wiring term
       centred by the summing-node routes.
     - Not built yet (drawn core and hard macro).
   * - 34
     - The drawn array's two summing nodes differ by 7 to 17% in their
       couplings, and a common-centroid input quad needs a crossover.
     - A rule of mirror images within 2% cannot be met and bounds the
       wrong quantity.
     - Each summing node's couplings known in the model within 0.2 fF,
       and asymmetry judged by offset and supply rejection on the whole
       cell.
     - Not built yet (hard macro).
   * - 35
     - Routes read back as loads to vss drop the couplings between nets
       that set the gain, and a committed read-back goes stale.
     - The other corners would run without the couplings.
     - Couplings between the core's nets read back as capacitors between
       them, made by the build, and compared by signed gain at codes 0,
       5, 10 and 15 at tt and ff_hot.
     - Not built yet (hard macro).
   * - 36
     - Bootstrapped NMOS input gates would draw the gate charge from the
       input and dump it to vss every cycle, about 0.7 uA a side.
     - The DC-current row would fail by 7 to 70 times.
     - Not taken. The wells follow their role instead (finding 31).
     - Row input_supply_current, and ``make input_range`` (thd deck at
       code 0, full scale, input common mode 0.8 V and 1.0 V).
   * - 37
     - A slow driver first costs gain: the bottom plates start each
       sampling phase at the input common mode, and code 15 loses about
       0.01 dB at 29 kOhm, which THD barely sees.
     - A driver sized from THD would give several times the 0.010 dB
       aim for absolute gain.
     - The source impedance is stated where every code stays within
       0.002 dB of its gain with 2 kOhm, step linearity within 0.02 dB
       and THD within -70 dBc, at every corner.
     - ``make driver`` (function, linearity and thd decks over the
       source impedance, finegain.driver), datasheet section 7.
