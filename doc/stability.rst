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
loop at tt. Its step bench read an overshoot of 0.019%, which the formula
of section 5 turns into 74.7 degrees. That overshoot was not traced, and
the step was not run again at other amplitudes on the extracted array.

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

The stability_step bench turns overshoot into a damping factor and the
damping factor into a margin with the formulas of a unity-feedback loop with
an integrator and one further pole. Such a loop overshoots only when its
damping factor is below 1, which is a margin below 76.3 degrees. When the
overshoot is 0.01% or less the bench sets the damping factor to 1, so it
prints 76.3 degrees, the value of the formula at that point. At tt the
overshoot is -0.0004%, and 76.3 degrees is therefore this lower bound, not a
measurement. It will read the same at any corner where the margin is above
76.3 degrees.

The phase margin of the differential loop at tt is 87.8 degrees, as the loop
probe gives. The other runs agree with it. The probe at the amplifier's
inputs gives the same figures, the step's time constant gives 88.0 degrees,
and the closed-loop phase lies within 2 degrees of that of an 88-degree
loop. The step row (at least 60 degrees) still judges correctly, because a
margin below 76.3 degrees would overshoot and be converted.
