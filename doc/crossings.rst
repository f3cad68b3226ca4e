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
and the function, settling and thd benches of the whole stage were run
once at every crossing by ``make crossings SWEEP_JOBS=3`` on 2026-12-21,
which calls ``signoff run -j 3 sweeps/crossings.toml``, on revision
aba8fd0. The configuration is kept out of signoff/, so continuous
integration does not run it. The whole-stage benches simulate the stage as
the sign-off does: the drawn array's merged extraction, the gain
register's cells from their extracted layouts, and the schematics of the
other blocks, without mismatch. The block benches simulate the
schematics, except the array and switch benches, which simulate the
extraction.

The rows are the project's block targets and the specification's rows
for the three whole-stage benches, with the limits of the sign-off
configuration. The switch row holds only at ss_cold there, and here it is
applied at every crossing. The array row reads each merged group against
its own side's unit, so it holds at any cap corner. The run's spec check
took 1417 s on three cores beside other simulations, and its verdict was
SIGNOFF PASS.

3 Results
=========

The figures at each crossing are listed in the next table.

==========================  =========  ============  ==========  ============  ====================  ====================
Figure                      Limit      ss_cold_high  ff_hot_low  ff_cold_high  ss_cold_passives_low  ff_hot_passives_high
==========================  =========  ============  ==========  ============  ====================  ====================
function.gain_error_db      max 0.1    0.00874       0.01351     0.01455       0.01642               0.00929
function.vocm_error_mv      max 30     0.648         0.184       0.386         0.082                 0.254
settling.error_pct          max 0.05   0.00086       0.00179     0.00038       0.00058               0.00682
thd.thd_dbc                 max -66    -81.78        -92.35      -83.37        -77.72                -84.66
array.group_error_pct       max 1      0.358         0.520       0.526         0.524                 0.359
ota.dc_gain_db              min 70     77.29         71.53       75.41         75.57                 73.80
ota.tail_margin_mv          min 50     485.7         362.6       575.0         192.7                 647.2
ota.gm_us                   min 140    265.1         201.7       267.1         262.8                 202.8
ota.tau_ns                  max 40     27.50         24.62       18.59         19.02                 35.80
bias.supply_ua              max 12     11.02         11.01       11.03         10.99                 11.03
bias.startup_error_mv       max 5      0.771         0.045       0.002         0.116                 2.444
cmfb.vocm_error_mv          max 30     2.126         11.66       2.660         8.842                 2.645
switches.rc_ns              max 2.5    0.127         0.047       0.031         1.480                 0.034
phases.nonoverlap_ns        min 2      3.386         4.718       2.738         5.663                 3.263
phases.p1e_lead_ns          min 1.5    1.973         2.731       1.589         3.300                 1.889
phases.max_gap_ns           max 8      3.431         4.795       2.792         5.732                 3.324
phases.strobe_gap_ns        min 4      6.562         8.987       5.319         10.842                6.277
phases.edge_ns              max 2      0.502         0.506       0.414         0.699                 0.409
==========================  =========  ============  ==========  ============  ====================  ====================

Every block and the whole stage work at every crossing, and every row is
met. The thinnest margins are the OTA's gain at ff_hot_low (1.5 dB) and
the p1e lead at ff_cold_high (0.09 ns). THD is lowest at
ss_cold_passives_low, -77.7 dBc in the held samples and -78.5 dBc at the
stage's own outputs, where the input gates are slow and the units large,
and it meets the project's stretch of -70 dBc at every crossing. The gain
per code of the function bench is listed in the next table, in dB.

====================  ========  ========  ========  ========
Crossing              Code 0    Code 5    Code 10   Code 15
====================  ========  ========  ========  ========
Ideal                 0         0.994     1.994     3.008
ss_cold_high          0.0087    1.0015    2.0004    3.0132
ff_hot_low            0.0135    1.0057    2.0043    3.0166
ff_cold_high          0.0146    1.0067    2.0057    3.0180
ss_cold_passives_low  0.0164    1.0090    2.0076    3.0201
ff_hot_passives_high  0.0093    1.0022    2.0012    3.0139
====================  ========  ========  ========  ========

The gains lie about 0.01 dB above those of the first run, which simulated
the schematic array. The extracted array's summing-node coupling to the
opposite output reads as that offset (gain-error budget, section 5). The
function bench at ff_hot_low is the ff_hot corner at 1.62 V, and that
case is also held in continuous integration by the row
function_fast_hot_low_supply.

4 Missed row, mended
====================

The first run of the crossings, on an earlier revision with the schematic
array, gave a smallest non-overlap gap of 1.958 ns at ff_cold_high against
the 2 ns of the phase_nonoverlap row. The return delays of the phase
generator now have eight inverters a phase instead of six (design failure
note 21), and the gap is 2.738 ns there.

5 Not run
=========

Mismatch was not run at the crossings. Linearity, code_change, noise,
stability, stability_step, startup, supply_step, psrr and power were not
run at the crossings.
