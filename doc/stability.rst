===============================================
Fine-gain stage: stability of the amplify phase
===============================================

1 Loop
======

In the amplify phase the OTA closes its loop through the feedback units. The
feedback factor is (87.5 - k)/(175 + p), with p the summing-node
capacitance in units, so the loop is slowest at code 15. The dominant pole
is set at the outputs by the 1 pF next-stage load, the feedback units and
the common-mode feedback's sense capacitors. The next poles, at the folding
nodes of the cascode, lie well above crossover. The specification asks
for 60 degrees of phase margin in the differential loop and 55 degrees in
the common-mode loop.

Every figure below comes from the schematic at tt (1.8 V, 27 C). The copies
of benches named in sections 2 to 4 were run outside the sign-off set, at
tt only, and are not part of it. They were made before the OTA got its
0.2 pF output load and 28 uA tail (design failure note 20). On the present
stage with the extracted array, the clean-clone sign-off run gave 88.7
degrees for the differential loop and 87.6 degrees for the common-mode
loop at tt. The step bench of that run read 0.019% of overshoot, which is
a slow tail and not the loop's overshoot. Section 5 traces it and gives
the bench's present method and figures.

2 Margin from the loop probe
============================

The stability bench holds the amplify phase static and breaks the loop at
each output with a Tian probe (a series voltage and a shunt current
injection), which gives the loop gain whatever the impedances at the break.
Its results are listed in the next table.

=====  ==============  ===============  ============
Code   Loop            Crossover (MHz)  Margin (deg)
=====  ==============  ===============  ============
0      differential    7.42             87.8
15     differential    6.61             88.1
0      common mode     3.38             88.0
15     common mode     3.59             87.6
=====  ==============  ===============  ============

A copy of the stability bench moved the Tian probe from the outputs to the
amplifier's inputs, between the summing nodes and the input pair. It gave
7.42 MHz and 87.8 degrees at code 0, and 6.61 MHz and 88.1 degrees at code
15, the same loop as at the outputs.

3 Step response
===============

The stability_step bench applies a 20 mV differential step at code 15 and
reads the output over a 2 us amplify phase. Copies of it were run at half,
four and sixteen times the step. The response is listed in the next table.
The time constant is the slope of the log of the remaining error between 10%
and 0.1%, where the fit leaves an rms residual of 0.2% or less.

=========  =============  ==============  ===============  ========
Step (mV)  Overshoot (%)  10% to 1% (ns)  1% to 0.1% (ns)  Tau (ns)
=========  =============  ==============  ===============  ========
10         +0.0004        53.4            53.3             23.2
20         -0.0004        53.5            53.4             23.2
80         -0.0001        53.5            53.4             23.2
320        -0.0001        53.7            53.4             23.3
=========  =============  ==============  ===============  ========

No step overshoots by more than 0.0004%, and each decade of error takes the
same 2.30 tau, so the response is a single exponential. Its pole lies 1.038
times above the 6.61 MHz crossover of the loop probe at code 15. In a loop
with an integrator and one further pole, that ratio needs a damping factor
of 2.7, which is a margin of 88.0 degrees. A loop with 76.3 degrees (damping
1) has a double pole, and its error would fall by the first two decades in
2.75 and 2.59 time constants of that pole rather than in equal times.

4 Closed-loop response
======================

A copy of the stability bench put a differential AC source in series with
the fixed share switch, so that the held amplify phase amplifies it as it
amplifies the sampled charge. The response is listed in the next table.

=====  ==============  ===============  ===================
Code   Peaking (dB)    -3 dB (MHz)      Phase at -3 dB (deg)
=====  ==============  ===============  ===================
0      0               8.26             -61.3
15     0               7.09             -56.7
=====  ==============  ===============  ===================

The path through the feedback units adds a right-half-plane zero at the
input pair's transconductance over Cf (217 uS, ota bench), at 39 MHz for code
0 and 48 MHz for code 15, which takes 11.8 and 8.5 degrees at the -3 dB
frequency. Without it the phase is -49.5 and -48.2 degrees. A loop of 88
degrees gives about -47.5 degrees there, and one of 76.3 degrees gives
-65.5 degrees.

5 The step bench's figure
=========================

The stability_step bench applies a 20 mV differential step at code 15 in a
2 us amplify phase, with the rest of the stage as in the other transient
benches. Its figures are listed in the next table. The final value is the
output at the end of the 2 us phase.

==============  ===========================================================  =============
Figure          Definition                                                   Judged
==============  ===========================================================  =============
overshoot_pct   highest output in the 250 ns after the phase starts, over    at most 8.77%
                the final value, less one (zero or negative without
                overshoot)
floor_pct       largest distance of the output from the final value after    no
                those 250 ns, over the final value
pm_deg          margin of a loop with an integrator and one further pole     no
                that overshoots by overshoot_pct, printed only when
                overshoot_pct is three floors or more
==============  ===========================================================  =============

Such a loop overshoots by 8.77% at 60 degrees of margin, less at higher
margins and not at all from 76.3 degrees up, so the row phase_margin_step
(overshoot_pct at most 8.77%) holds the margin to 60 degrees or more
whether the step overshoots or not. At the 6.6 MHz crossover a loop of 60
degrees peaks about 70 ns after the step, well inside the window. The
bench refuses a run whose output is not within 1% of the final value at
the end of the window, because the window would then miss the loop's
response. The floor takes in what the run cannot tell from an overshoot:
slow settling after the window and the simulator's error. A margin is
derived only from an overshoot above three floors, and a run without one
gives no pm_deg, which no row reads.

The runs of the present bench on the stage of revision f5cbefb at tt gave
the figures in the next table (``signoff sim signoff/finegain.toml
stability_step --corner tt``, and the same with ``--schematic``).

====================  ================  ===========  ========
Array                 overshoot_pct     floor_pct    pm_deg
====================  ================  ===========  ========
Extracted             +0.0025           0.0193       none
Schematic             -0.0036           0.0035       none
====================  ================  ===========  ========

On the extracted array the output rises as a single exponential with a
time constant of 29.4 ns between 10% and 1% of error, and reaches its
final value 255 ns after the phase starts. It then rises further by
3.8 uV (0.019%) to a peak 330 ns after the start and falls back with a
time constant of 242 ns. The former bench sought its peak up to 800 ns
after the start and read this tail as an overshoot of 0.019% (74.7
degrees). The tail is not the loop's. A copy of the bench with an 80 mV
step read a tail of 3.4 uV, so it does not scale with the step, a copy at
reltol=1e-5 read the same 0.019%, and the output common mode carries a
tail of about 150 uV with the same time constant. It is five times
smaller on the schematic array. The copies were run on the extracted
array at tt outside the sign-off set.

The phase margin of the differential loop at tt is 88.7 degrees on the
extracted array, as the loop probe gives, and the step bench shows no
overshoot above its floor, which agrees with any margin from 76.3 degrees
up.
