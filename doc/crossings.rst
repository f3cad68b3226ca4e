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
by ``make crossings`` on 2026-12-21, which calls ``signoff run -j 2
sweeps/crossings.toml``. The configuration is kept out of signoff/, so
continuous integration does not run it. Every figure below comes from the
schematic, without mismatch, on the revision that holds the 28 uA OTA, the
4/2 um PMOS units and the eight-stage return delays of the phase
generator (design failure notes 20 to 22).

The rows are the project's block targets and the specification's function
rows, with the limits of the sign-off configuration. The switch row holds
only at ss_cold there, and here it is applied at every crossing. The array
row reads each merged group against its own side's unit, so it holds at
any cap corner. The run took 619 s of CPU time, 5 min 27 s on two cores
beside other jobs, and its verdict was SIGNOFF PASS.

3 Results
=========

The figures at each crossing are listed in the next table.

==========================  =========  ============  ==========  ============  ====================  ====================
Figure                      Limit      ss_cold_high  ff_hot_low  ff_cold_high  ss_cold_passives_low  ff_hot_passives_high
==========================  =========  ============  ==========  ============  ====================  ====================
function.gain_error_db      max 0.1    0.00188       0.00053     0.00034       0.00251               0.00045
function.vocm_error_mv      max 30     1.468         0.813       0.814         0.668                 0.907
array.group_error_pct       max 1      0.0087        0.0144      0.0112        0.0139                0.0083
ota.dc_gain_db              min 70     77.29         71.52       75.41         75.56                 73.80
ota.tail_margin_mv          min 50     485.7         362.3       575.0         192.7                 647.2
ota.gm_us                   min 140    265.1         201.8       267.1         262.8                 202.9
ota.tau_ns                  max 40     27.50         24.59       18.58         19.01                 35.80
bias.supply_ua              max 12     10.02         10.01       10.03         9.989                 10.03
bias.startup_error_mv       max 5      0.109         0.219       0.049         0.466                 0.151
cmfb.vocm_error_mv          max 30     1.248         4.053       0.043         2.124                 1.778
switches.rc_ns              max 2.5    0.127         0.047       0.031         1.480                 0.034
phases.nonoverlap_ns        min 2      3.298         4.658       2.684         5.530                 3.215
phases.p1e_lead_ns          min 1.5    2.081         2.851       1.677         3.442                 1.986
phases.max_gap_ns           max 8      3.355         4.686       2.716         5.621                 3.241
phases.strobe_gap_ns        min 4      6.478         8.899       5.254         10.721                6.206
phases.edge_ns              max 2      0.162         0.178       0.147         0.211                 0.166
==========================  =========  ============  ==========  ============  ====================  ====================

Every block works at every crossing, and every row is met. The thinnest
margins are the OTA's gain at ff_hot_low (1.5 dB) and the p1e lead at
ff_cold_high (0.18 ns). The gain per code of the function bench is listed
in the next table, in dB.

====================  ========  ========  ========  ========
Crossing              Code 0    Code 5    Code 10   Code 15
====================  ========  ========  ========  ========
Ideal                 0         0.994     1.994     3.008
ss_cold_high          -0.0010   0.9922    1.9923    3.0058
ff_hot_low            -0.0003   0.9935    1.9937    3.0072
ff_cold_high          0.0003    0.9938    1.9941    3.0076
ss_cold_passives_low  0.0024    0.9961    1.9966    3.0101
ff_hot_passives_high  0.0005    0.9942    1.9941    3.0077
====================  ========  ========  ========  ========

The function bench at ff_hot_low is the ff_hot corner at 1.62 V, and that
case is also held in continuous integration by the row
function_fast_hot_low_supply, on the extracted array.

4 Missed row, mended
====================

The first run of the crossings, on the revision before, gave a smallest
non-overlap gap of 1.958 ns at ff_cold_high against the 2 ns of the
phase_nonoverlap row. The return delays of the phase generator now have
eight inverters a phase instead of six (design failure note 21), and the
gap is 2.684 ns there.

5 Not run
=========

The crossings were run on the schematic of every block, without the drawn
array's extraction. Linearity, settling, thd, noise, stability,
stability_step, startup and power were not run at the crossings.
