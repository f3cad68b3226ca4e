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
supply_step --corner tt,ss_cold`` on the stage of revision f5cbefb with the
extracted array are listed in the next table.

==========================  =========  =========
Figure                      tt         ss_cold
==========================  =========  =========
recovery_cycles             0          0
vocm_error_mv, rise         7.214      6.980
vocm_error_mv, fall         5.285      5.172
gain_error_db, rise         0.00485    0.00403
gain_error_db, fall         0.00433    0.00382
==========================  =========  =========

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
was not run at ss_hot and ff_hot, with mismatch, or with the edges in the
sampling phase.
