=====================================================
Fine-gain stage: supply steps and supply rejection
=====================================================

1 Supply in the benches
=======================

Every whole-stage transient bench takes the stage's supply from
benches/whole_stage.spice, a PWL source behind 1 Ohm that stands for the
supply's source and wiring. It holds the corner's supply unless a deck
sets its levels and edge times, as the supply step bench does. The stage's
own switching current through the 1 Ohm dips vdd by up to 8.5 mV at the
clock edges at tt. The gain register's reset input is driven at the
supply's level.

The 5 uA bench current is an ideal source from vdd. It follows the supply
and stays at 5 uA through a step, so the benches see the stage's own
response and not that of the chip's reference, which is outside the
stage. The output common-mode reference vocm stays at 0.9 V.

2 Supply step
=============

The supply_step bench runs the stage at code 15 with an input of +x and -x
in turn (0.4 V differential output), so that every sample forms a gain
pair with the one before it. After three cycles at 1.62 V the supply
rises to 1.98 V in 100 ns, and it falls back to 1.62 V five cycles later.
Each edge starts 10 ns into an amplify phase, where it disturbs the output
that is read at the end of that phase. The clock and the code pins are
driven at the supply's level. The stage's output is read 2 ns before the
end of each amplify phase. The figures of the bench are listed in the next
table.

====================  =========================================================
Figure                Definition
====================  =========================================================
recovery_cycles       number of the last sample after a step that misses a
                      bound, worse of the two steps, 0 when none misses
vocm_error_mv         largest distance of the output common mode from 0.9 V
                      over the samples after either step
gain_error_db         largest distance of a pair's gain from G(15) over the
                      samples after either step
====================  =========================================================

The bounds are 30 mV of common mode and 0.1 dB of gain, the
specification's own, and the first sample read after the supply has moved
a tenth of the step is sample 1. Its pair holds the last sample before the
step. The post script refuses a record in which the stage is not within
both bounds for at least the last two samples after a step. The row
supply_step_recovery allows 3 cycles, which is what the common-mode
feedback's refresh, halving a stored error every cycle, needs to bring
240 mV within 30 mV. The figures of ``signoff sim signoff/finegain.toml
supply_step`` at the four corners on the stage of revision f5cbefb with
the extracted array are listed in the next table. Each run took about
170 s of CPU time.

==========================  =========  =========  =========  =========
Figure                      tt         ss_cold    ss_hot     ff_hot
==========================  =========  =========  =========  =========
recovery_cycles             0          0          0          0
vocm_error_mv, rise         7.214      6.980      7.677      8.579
vocm_error_mv, fall         5.285      5.172      4.986      5.916
gain_error_db, rise         0.00485    0.00403    0.00307    0.00563
gain_error_db, fall         0.00433    0.00382    0.00241    0.00482
==========================  =========  =========  =========  =========

The stage is within both bounds from the first sample after each step.
The worst gain error after a step is the stage's static error at the new
supply, which is 0.0005 dB higher at 1.98 V than at 1.62 V at tt. The
first sample after each step lies about 0.4 mV (differential) off its
settled value, and the two pairs that hold it read up to 0.0045 dB below
the others.

The waveforms come from a longer run of the same bench at tt, with eight
cycles after each step and vcmtop and vcmfb saved, which set the number
of cycles. Against the cycle with the same input two cycles before the
rise, the output common mode rises by 32.7 mV at the end of the edge,
110 ns into the amplify phase, while vcmfb rises by 11.4 mV and vcmtop by
2.5 mV. At the read the common mode is still 6.9 mV up. The fall gives the mirror image (-31.8 mV,
-6.6 mV at the read). vcmtop recovers with its own time constant of about
250 ns (125 kOhm and 2 pF) and is still 2.1 mV off at the read, but the
next sample's common mode is within 0.15 mV of its final value. The bench
was not run with mismatch or with the edges in the sampling phase.

3 Supply rejection
==================

The psrr bench holds the amplify phase static as the stability and noise
benches do (static phases, bench-only 10 GOhm holds from noiseless sources
at the sampling-phase voltages), loads the outputs with the next stage's
sampling input, and puts a 1 V AC source on vdd. The phase levels at vdd
carry the ripple, because the phase generator and the code pins' drivers
sit on the same supply, while the bench current, vocm and the input stay
clean. The rejection is the ripple over the output in dB, positive being
good, for the differential output and for the output common mode, at
10 kHz and 1 MHz, worse of codes 0 and 15. The bench prints the operating
point and withholds the rejection when an output lies more than 30 mV
from 0.9 V, and the row psrr_operating_point then fails.

The holds keep both summing nodes at vcmtop, which leaves the differential
loop open at DC. With mismatch the amplifier's offset then drove the
outputs 100 to 650 mV off 0.9 V, so the bench adds a servo of its own
that moves the summing nodes against the differential output through a
0.16 Hz low-pass, which keeps it out of the AC result. With it the
outputs lie within 2.5 mV of 0.9 V in every sample.

The figures of ``signoff sim signoff/finegain.toml psrr --corner
tt,ss_cold,ss_hot,ff_hot`` on the stage of revision f5cbefb with the
extracted array are listed in the next table, in dB.

=========  ==================  ============  ============  ==========  ==========
Corner     Operating point     Diff. 10 kHz  Diff. 1 MHz   CM 10 kHz   CM 1 MHz
=========  ==================  ============  ============  ==========  ==========
tt         1.39 mV             69.2          57.7          42.1        21.6
ss_cold    1.41 mV             69.3          58.4          31.5        17.6
ss_hot     1.99 mV             70.5          57.5          37.9        20.3
ff_hot     1.93 mV             67.4          56.2          44.5        21.0
=========  ==================  ============  ============  ==========  ==========

The common-mode rejection of about 20 dB at 1 MHz agrees with the supply
step of section 2, which moved the output common mode by 0.09 V per volt
at the end of its edge. The differential rejection comes from the
extracted array's asymmetry. On the schematic array the same run at tt
reads 210 dB, the numerical floor. The spread of eight fixed-seed
mismatch samples at tt (``--samples 8``) is listed in the next table, in
dB.

======================  ==============  ==============  ==============  ==============
Array                   Diff. 10 kHz    Diff. 1 MHz     CM 10 kHz       CM 1 MHz
======================  ==============  ==============  ==============  ==============
Extracted, 8 samples    67.5 to 70.9    57.1 to 59.0    41.7 to 42.5    21.5 to 21.7
Schematic, 8 samples    77.1 to 90.0    73.8 to 84.4    42.2 to 43.0    21.4 to 21.7
======================  ==============  ==============  ==============  ==============

Mismatch alone leaves more than 73 dB of differential rejection, and the
extracted array's asymmetry sets the figure with or without it. The
specification sets no limit on supply rejection, so no row judges these
figures. The bench gives the rejection of the held amplify phase. The
ripple's path through the sampling phase, in which the top plates sample
vcmtop, is not in it, and at 10 kHz the holds pass part of vcmtop's ripple
to the summing nodes as the sampling phase would.
