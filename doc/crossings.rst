====================================================
Fine-gain stage: crossings of supply and temperature
====================================================

1 Crossings
===========

The four corners of the specification tie the supply to the process. The
slow corners run at 1.62 V and the fast corner at 1.98 V, and the passives
follow the transistors. The specification's ranges (1.62 to 1.98 V, -20 to
85 C) also allow the crossings below, which put the supply at the other end,
turn the resistor and capacitor corners against the transistors, or skew
the two kinds of transistor against each other. The two passive crossings
keep the supply and temperature of ss_cold and ff_hot. The skewed
processes (sf, slow NMOS and fast PMOS, and fs) run at both ends of supply
and temperature with the kit's typical passives.

The crossings are listed in the next table.

======================  =======  ======  ======  ===========
Crossing                Process  Supply  Temp.   Res and cap
======================  =======  ======  ======  ===========
ss_cold_high            ss       1.98 V  -20 C   high
ff_hot_low              ff       1.62 V  85 C    low
ff_cold_high            ff       1.98 V  -20 C   low
ss_cold_passives_low    ss       1.62 V  -20 C   low
ff_hot_passives_high    ff       1.98 V  85 C    high
sf_cold_high            sf       1.98 V  -20 C   typical
sf_hot_low              sf       1.62 V  85 C    typical
fs_cold_high            fs       1.98 V  -20 C   typical
fs_hot_low              fs       1.62 V  85 C    typical
======================  =======  ======  ======  ===========

2 Run
=====

Each block's shortest bench (ota, bias, cmfb, array, switches and phases)
and the function, settling and thd benches of the whole stage were run
once at every crossing by ``make crossings SWEEP_JOBS=4`` on 2026-12-21,
which calls ``signoff run -j 4 sweeps/crossings.toml``, on revision
53a9b07. The configuration is kept out of signoff/, so continuous
integration does not run it. The whole-stage benches simulate the stage as
the sign-off does: the drawn array's merged extraction, the register's
and synchronizer's cells from their extracted layouts, and the schematics
of the other blocks, without mismatch. The block benches simulate the
schematics, except the array and switch benches, which simulate the
extraction.

The rows are the project's block targets and the specification's rows
for the three whole-stage benches, with the limits of the sign-off
configuration. The switch row holds only at ss_cold there, and here it is
applied at every crossing. The array row reads each merged group against
its own side's unit, so it holds at any cap corner. The run's spec check
took 1290 s on four cores beside other simulations, and its verdict was
SIGNOFF PASS.

3 Results
=========

The figures at the five crossings of supply, temperature and passives are
listed in the next table.

==========================  =========  ============  ============  ============  ====================  ====================
Figure                      Limit      ss_cold_high  ff_hot_low    ff_cold_high  ss_cold_passives_low  ff_hot_passives_high
==========================  =========  ============  ============  ============  ====================  ====================
function.gain_error_db      max 0.1    0.00819       0.01399       0.01452       0.01655               0.00996
function.vocm_error_mv      max 30     0.796         0.683         0.385         0.148                 0.606
settling.error_pct          max 0.05   0.00122       0.00285       0.00072       0.00087               0.00765
thd.thd_dbc                 max -66    -81.59        -91.27        -83.64        -77.96                -85.16
array.group_error_pct       max 1      0.359         0.526         0.525         0.524                 0.358
ota.dc_gain_db              min 70     77.29         71.56         75.41         75.57                 73.82
ota.tail_margin_mv          min 50     485.7         363.9         575.1         192.7                 648.9
ota.gm_us                   min 140    265.1         200.9         267.1         262.8                 202.1
ota.tau_ns                  max 40     27.50         24.70         18.59         19.02                 35.93
bias.supply_ua              max 12     11.02         11.00         11.03         10.99                 11.01
bias.startup_error_mv       max 5      0.771         0.328         0.002         0.116                 0.257
cmfb.vocm_error_mv          max 30     2.159         10.983        2.768         8.822                 1.898
switches.rc_ns              max 2.5    0.127         0.047         0.031         1.480                 0.034
phases.nonoverlap_ns        min 2      3.398         4.728         2.742         5.704                 3.264
phases.p1e_lead_ns          min 1.5    2.029         2.792         1.631         3.383                 1.931
phases.max_gap_ns           max 8      3.414         4.778         2.763         5.731                 3.302
phases.strobe_gap_ns        min 4      6.653         9.087         5.388         10.970                6.351
phases.edge_ns              max 2      0.510         0.516         0.421         0.708                 0.417
phases.gate_glitch_v        max 0.25   0.173         0.137         0.182         0.147                 0.164
==========================  =========  ============  ============  ============  ====================  ====================

The figures at the four crossings of the skewed processes are listed in
the next table.

==========================  =========  ============  ============  ============  ============
Figure                      Limit      sf_cold_high  sf_hot_low    fs_cold_high  fs_hot_low
==========================  =========  ============  ============  ============  ============
function.gain_error_db      max 0.1    0.00891       0.01154       0.01356       0.01241
function.vocm_error_mv      max 30     0.621         0.149         0.587         0.484
settling.error_pct          max 0.05   0.00075       0.00437       0.00095       0.00449
thd.thd_dbc                 max -66    -84.06        -82.90        -81.61        -95.10
array.group_error_pct       max 1      0.433         0.433         0.431         0.431
ota.dc_gain_db              min 70     76.57         72.58         76.15         71.76
ota.tail_margin_mv          min 50     477.3         261.2         579.2         365.6
ota.gm_us                   min 140    265.7         200.3         266.5         200.5
ota.tau_ns                  max 40     22.71         30.18         22.71         30.25
bias.supply_ua              max 12     11.02         11.00         11.03         10.99
bias.startup_error_mv       max 5      3.573         0.369         1.180         0.291
cmfb.vocm_error_mv          max 30     2.155         6.034         3.559         7.143
switches.rc_ns              max 2.5    0.060         0.099         0.058         0.092
phases.nonoverlap_ns        min 2      3.169         5.510         2.963         5.116
phases.p1e_lead_ns          min 1.5    1.894         3.237         1.763         3.013
phases.max_gap_ns           max 8      3.199         5.567         2.977         5.139
phases.strobe_gap_ns        min 4      6.200         10.557        5.801         9.849
phases.edge_ns              max 2      0.504         0.620         0.423         0.563
phases.gate_glitch_v        max 0.25   0.198         0.153         0.161         0.148
==========================  =========  ============  ============  ============  ============


Every block and the whole stage work at every crossing, and every row is
met. The thinnest margins are the OTA's gain at ff_hot_low (1.6 dB) and
fs_hot_low (1.8 dB), and the p1e lead at ff_cold_high (0.13 ns). THD is
lowest at ss_cold_passives_low, -78.0 dBc in the held samples and
-79.1 dBc at the stage's own outputs, where the input gates are slow and
the units large, and it meets the project's stretch of -70 dBc at every
crossing. The largest glitch on a holding gate line is 0.198 V at
sf_cold_high, on s0b as h0 falls with p2 (design failure note 43). The
gain per code of the function bench is listed in the next table, in dB.

====================  ========  ========  ========  ========
Crossing              Code 0    Code 5    Code 10   Code 15
====================  ========  ========  ========  ========
Ideal                 0         0.994     1.994     3.008
ss_cold_high          0.0082    1.0012    2.0002    3.0133
ff_hot_low            0.0140    1.0062    2.0049    3.0171
ff_cold_high          0.0145    1.0068    2.0056    3.0180
ss_cold_passives_low  0.0166    1.0090    2.0078    3.0203
ff_hot_passives_high  0.0100    1.0027    2.0015    3.0142
sf_cold_high          0.0089    1.0014    2.0001    3.0127
sf_hot_low            0.0115    1.0041    2.0031    3.0156
fs_cold_high          0.0136    1.0057    2.0048    3.0173
fs_hot_low            0.0124    1.0051    2.0038    3.0162
====================  ========  ========  ========  ========

The gains lie about 0.01 dB above those of the first run, which simulated
the schematic array. The extracted array's summing-node coupling to the
opposite output reads as that offset (gain-error budget, section 5). The
function bench at ff_hot_low is the ff_hot corner at 1.62 V, and that
case is also held in continuous integration by the row
function_fast_hot_low_supply.

4 Missed rows, mended
=====================

The first run of the crossings, on an earlier revision with the schematic
array, gave a smallest non-overlap gap of 1.958 ns at ff_cold_high against
the 2 ns of the phase_nonoverlap row. The return delays of the phase
generator now have eight inverters a phase instead of six (design failure
note 21), and the gap is 2.742 ns there.

At sf_cold_high the phases bench once read a 3.66 ns edge on s0b against
the 2 ns of phase_edges. The edge itself takes 0.10 ns, and the reading
came from a coupling dip as h0 falls. Edges are now timed between the last
crossings of their levels, and the dip is judged by phase_gate_glitch
(design failure note 43).

5 Not run
=========

Mismatch was not run at the crossings. Linearity, code_change, noise,
stability, stability_step, startup, supply_step, psrr, power, input_charge,
standby and the wake-up benches were not run at the crossings.
