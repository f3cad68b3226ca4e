====================================================
Fine-gain stage: crossings of supply and temperature
====================================================

1 Crossings
===========

The four corners of the specification tie the supply to the process. The
slow corners run at 1.62 V and the fast corner at 1.98 V, and the passives
follow the transistors. The specification's ranges (1.62 to 1.98 V, -20 to
85 C) also allow the crossings below, which put the supply at the other end
or turn the resistor and capacitor corners against the transistors. The two
passive crossings keep the supply and temperature of ss_cold and ff_hot.

The crossings are listed in the next table.

======================  =======  ======  ======  ===========
Crossing                Process  Supply  Temp.   Res and cap
======================  =======  ======  ======  ===========
ss_cold_high            ss       1.98 V  -20 C   high
ff_hot_low              ff       1.62 V  85 C    low
ff_cold_high            ff       1.98 V  -20 C   low
ss_cold_passives_low    ss       1.62 V  -20 C   low
ff_hot_passives_high    ff       1.98 V  85 C    high
======================  =======  ======  ======  ===========

2 Run
=====

Each block's shortest bench (ota, bias, cmfb, array, switches and phases)
and the function bench of the whole stage were run once at every crossing
by ``make crossings`` on 2026-12-20, which calls ``signoff run -j 3
sweeps/crossings.toml`` and prints the array's figures with ``signoff sim``.
The configuration is kept out of signoff/, so continuous integration does
not run it. Every figure below comes from the schematic, without mismatch.

The rows are the project's block targets and the specification's function
rows, with the limits given in the sign-off configuration. The switch row
holds only at ss_cold there, and here it is applied at every crossing. The
run took 492 s of CPU time, 2 min 56 s on three cores, and its verdict was
SIGNOFF OPEN, because its one missed row is on the pending list.

3 Results
=========

The figures at each crossing are listed in the next table. A figure that
misses its limit is marked with an asterisk.

==========================  =========  ============  ==========  ============  ====================  ====================
Figure                      Limit      ss_cold_high  ff_hot_low  ff_cold_high  ss_cold_passives_low  ff_hot_passives_high
==========================  =========  ============  ==========  ============  ====================  ====================
function.gain_error_db      max 0.1    0.01687       0.01736     0.00595       0.01515               0.01441
function.vocm_error_mv      max 30     4.263         4.203       4.960         2.426                 4.933
ota.dc_gain_db              min 70     75.19         71.00       74.43         73.48                 73.26
ota.tail_margin_mv          min 50     488.3         370.6       578.1         196.2                 654.5
ota.gm_us                   min 140    250.5         189.8       252.7         247.1                 191.5
ota.tau_ns                  max 40     26.37         23.64       17.75         18.24                 34.35
bias.supply_ua              max 12     10.02         10.01       10.03         9.989                 10.03
bias.startup_error_mv       max 5      0.169         below 0.01  below 0.01    0.417                 below 0.01
cmfb.vocm_error_mv          max 30     3.312         6.334       2.593         4.247                 4.833
switches.rc_ns              max 2.5    0.127         0.047       0.031         1.480                 0.034
phases.nonoverlap_ns        min 2      2.404         3.404       1.958 *       4.053                 2.346
phases.p1e_lead_ns          min 1.5    2.081         2.849       1.678         3.442                 1.986
phases.max_gap_ns           max 8      2.461         3.437       1.990         4.138                 2.369
phases.strobe_gap_ns        min 4      5.587         7.643       4.530         9.247                 5.338
phases.edge_ns              max 2      0.162         0.177       0.147         0.211                 0.166
==========================  =========  ============  ==========  ============  ====================  ====================

Every block works at every crossing, and every row is met except the
non-overlap of the phases at ff_cold_high. The gain per code of the
function bench is listed in the next table, in dB.

====================  ========  ========  ========  ========
Crossing              Code 0    Code 5    Code 10   Code 15
====================  ========  ========  ========  ========
Ideal                 0         0.994     1.994     3.008
ss_cold_high          -0.0143   0.9779    1.9777    2.9908
ff_hot_low            0.0158    1.0111    2.0095    3.0232
ff_cold_high          0.0060    0.9990    1.9995    3.0119
ss_cold_passives_low  0.0152    1.0084    2.0087    3.0220
ff_hot_passives_high  0.0144    1.0077    2.0083    3.0209
====================  ========  ========  ========  ========

The function bench at ff_hot_low is the ff_hot corner at 1.62 V, and that
case is also held in continuous integration by the row
function_fast_hot_low_supply.

4 Capacitor array
=================

The array's row reads each merged group against the 10.0 fF unit of the
typical cap corner, so it is not judged at the crossings, where the cap
corner moves the unit by about 20%. The groups were read against the unit
that the 87.5 fixed sampling units give at the same crossing instead, as
listed in the next table. No row holds this figure.

====================  ==========  ==========  ============================
Crossing              Unit (fF)   Group 8     Largest group error to unit
====================  ==========  ==========  ============================
ss_cold_high          12.157      97.267 fF   0.008%
ff_hot_low            8.189       65.521 fF   0.014%
ff_cold_high          8.189       65.518 fF   0.010%
ss_cold_passives_low  8.189       65.519 fF   0.013%
ff_hot_passives_high  12.158      97.267 fF   0.007%
====================  ==========  ==========  ============================

5 Missed row
============

At ff_cold_high the smallest non-overlap gap is 1.958 ns against the 2 ns
of the phase_nonoverlap row, and the other gap is 1.990 ns. The gaps are
made by the phase generator's return delays, six inverters of l = 1 um a
phase, which are fastest at the fast process, -20 C and 1.98 V. No corner
of the specification holds that case, because ff runs only at 85 C. The
phase generator has not been changed, and the row stands on the pending
list as crossings:spec:phase_nonoverlap.

6 Not run
=========

The crossings were not run on the linearity, settling, thd, noise,
stability, stability_step, startup and power benches, and no crossing was
run with mismatch.
