==================================
Fine-gain stage: mismatch runs
==================================

1 Mismatch
==========

The gain of the stage is a ratio of MIM units, and its step linearity is
held with eight fixed-seed mismatch samples at every corner by the
specification's own row. Matching also sets the absolute gain, through the
spread of the units and the offsets of the summing nodes, and the output
common mode, through the current balance of the OTA that the common-mode
feedback takes up.

An image sensor holds one stage a column, thousands a chip, so a figure
that mismatch sets must hold at four standard deviations, not in eight
draws. The output common mode is therefore judged by the mean magnitude
plus four times the 95% upper confidence bound of sigma, over 200
fixed-seed draws at tt and at ss_hot (section 4). The differential output
offset has no limit. It is stated as column fixed-pattern noise, which the
readout's correlated double sampling removes.

Every figure below comes from the kit's mismatch models switched on. Sample
n uses the seed n, so each sample can be run again, and sample n of one
run draws the same devices as sample n of another run of the same stage.

2 Runs
======

The runs are listed in the next table. All of them simulate the drawn
array's extraction (parallel devices merged), the gain register's cells
from their extracted layouts and the schematics of the other blocks.

==========================  ==============================================================================
Run                         Command
==========================  ==============================================================================
Column                      ``make column SWEEP_JOBS=6``, which runs ``signoff run -j 6 sweeps/column.toml``
                            and then ``python3 -m finegain.column`` on its records
Contributors                ``make contributors SWEEP_JOBS=5``, the column bench at tt with 20 samples and
                            mismatch in one block at a time (sweeps/quiet_blocks.py), then in all
Eight samples in CI         ``.ci/run`` on a clean clone, whose ``signoff run signoff/finegain.toml`` holds
                            the rows function_mismatch and output_common_mode_mismatch
Settling and THD            ``make mismatch SWEEP_JOBS=4``, which runs ``signoff run -j 4 sweeps/mismatch.toml``
==========================  ==============================================================================

The column bench (benches/column.sp) is the function bench cut to seven
cycles: three warm-up cycles at code 0, a pair of samples at +x and -x at
code 0, and a pair at code 15, each pair at 0.4 V differential output. It
prints signed figures, so that the spread keeps its mean. The offset is
the held output of the line through a pair at zero input, and the
common-mode error is read in the last cycle. The common-mode feedback
starts from the charge that it holds in the nominal stage, and a draw's
own error decays from about twice its final value, halving every cycle.
The reading of the seventh cycle therefore lies about 3% beyond the
settled value, on the same side.

3 Contributors to the common-mode error
=======================================

The kit's mismatch is scaled by the global parameter mismatch_factor,
which ngspice resolves from the innermost subcircuit that defines it.
sweeps/quiet_blocks.py copies the blocks with mismatch_factor = 0 inside
every block but one, and the column bench runs the same 20 draws with
mismatch in that block alone. Because a draw takes the same random numbers
whichever blocks are quiet, the blocks' errors can be added draw by draw.
Before the change below, the four blocks' errors added up to the error of
the stage with mismatch everywhere within 0.05 mV in each of the 20 draws,
so the spread is a linear sum of the blocks' own.

The sigma of the common-mode error over the 20 draws at tt is listed in
the next table for each block, before and after the change.

========================  ===============  ===============
Mismatch in               Before           After
========================  ===============  ===============
bias                      7.26 mV          2.85 mV
ota                       1.12 mV          0.56 mV
cmfb                      0.11 mV          not run
capacitor_array           0.002 mV         not run
every block               7.56 mV          section 4
========================  ===============  ===============

The bias network dominates. In steady state the switched-capacitor
feedback makes the output common-mode error equal to vcmfb - vbncm, which
is the sink current's error divided by the transconductance of the sinks
on vcmfb. XN4 and XP1 set vbp, single units, so their mismatch moves
every PMOS current of the OTA at once. The draws with
mismatch in the bias network alone reached 19.9 mV in one draw (sample 3),
and the mean plus four times the upper bound of sigma was 39.9 mV before
any other block was counted.

Two changes cut it at its cause:

* The vbp reference branch (XN3, XN4, XP1, XP2) is two units wide at 2 uA,
  the density of the OTA's own units, which divides its mismatch by the
  square root of 2. A branch of four units, two in parallel in series with
  two, kept 1 uA but cut the reference current through the body effect of
  the stacked NMOS (design failure note 31).
* 26 of the 28 sink units a side are on vcmfb, against 14 before, which
  nearly doubles the transconductance that takes up a current error. Two
  units stay on vbn, so that the folding nodes have a floor of current
  while vcmfb comes up from 0 V at start-up. The common-mode loop gain is
  unchanged, because the gate capacitance on vcmfb grows with the
  transconductance: the stability bench reads 87.9 degrees of
  common-mode phase margin at tt, against 87.6 before.

The bias network then draws 11.0 uA with the bench current at tt (at most
12 uA). Its own share of the spread fell from 7.26 to 2.85 mV, close to
the factor of 2.6 that the wider branch (the square root of 2) and the
sinks (26 against 14 units) give together. The mismatch of the OTA, which sets the differential offset, now
gives 0.56 mV of common-mode spread.

4 Spread across a column array
==============================

The column run of the present stage, whose input gates' wells are shorted
P to N in the amplify phase, gave the figures in the next two tables:
200 draws at tt and 199 at ss_hot of sweeps/column.toml on revision
53a9b07, read by ``python3 -m finegain.column``. The tt draws come from
``make column SWEEP_JOBS=4``, which was stopped after its 200 tt draws and
69 ss_hot draws so that continuous integration could run alone, and the
ss_hot draws from ``signoff sim -j 5 sweeps/column.toml column --corner
ss_hot --samples 200`` on the same circuit (revision 43e6f37), of which
199 gave figures. Every draw is within 0.1 dB, and at ss_hot two are
beyond 30 mV of common-mode error. Sigma is the sample sigma, its upper bound
the one-sided 95% confidence bound from the chi-square distribution with
n - 1 degrees of freedom (finegain/statistics.py), and the fourth column
is the mean's magnitude plus four times that bound. The worst draw is the
one of largest magnitude, with its sample number.

The figures at tt are listed in the next table.

==================================  =========  =========  ===========  ==========  ================
Figure                              Mean       Sigma      Sigma, 95%   Mean plus   Worst draw
                                                          bound        4 sigma
==================================  =========  =========  ===========  ==========  ================
Output common-mode error            0.19 mV    3.09 mV    3.37 mV      13.69 mV    10.82 mV (185)
Gain error, code 0                  0.0125 dB  0.0019 dB  0.0021 dB    0.0209 dB   0.0178 dB (32)
Gain error, code 15                 0.0090 dB  0.0021 dB  0.0023 dB    0.0181 dB   0.0153 dB (133)
Output offset, code 0               0.60 mV    4.06 mV    4.43 mV      18.31 mV    10.27 mV (117)
Output offset, code 15              0.84 mV    4.90 mV    5.34 mV      22.21 mV    12.51 mV (117)
Input-referred offset, code 0       0.60 mV    4.05 mV    4.42 mV      18.28 mV    10.25 mV (117)
Input-referred offset, code 15      0.59 mV    3.46 mV    3.77 mV      15.69 mV    8.84 mV (117)
==================================  =========  =========  ===========  ==========  ================

The figures at ss_hot are listed in the next table.

==================================  =========  =========  ===========  ==========  ================
Figure                              Mean       Sigma      Sigma, 95%   Mean plus   Worst draw
                                                          bound        4 sigma
==================================  =========  =========  ===========  ==========  ================
Output common-mode error            0.90 mV    5.54 mV    6.04 mV      25.07 mV    33.42 mV (150)
Gain error, code 0                  0.0104 dB  0.0029 dB  0.0031 dB    0.0230 dB   0.0159 dB (32)
Gain error, code 15                 0.0074 dB  0.0021 dB  0.0022 dB    0.0164 dB   0.0135 dB (133)
Output offset, code 0               0.59 mV    4.01 mV    4.37 mV      18.06 mV    9.67 mV (117)
Output offset, code 15              0.84 mV    4.84 mV    5.28 mV      21.95 mV    12.26 mV (117)
Input-referred offset, code 0       0.59 mV    4.00 mV    4.36 mV      18.04 mV    9.66 mV (117)
Input-referred offset, code 15      0.60 mV    3.42 mV    3.73 mV      15.51 mV    8.66 mV (117)
==================================  =========  =========  ===========  ==========  ================

At tt every draw holds the output common mode within 30 mV (10.8 mV at
worst), and the mean plus four times the upper bound of sigma is 13.7 mV.
At ss_hot it is 25.1 mV, but two draws lie beyond 30 mV (33.4 mV in
sample 150 and 32.5 mV in sample 59), and one draw (sample 191) gave no
figure because ngspice could not find its operating point, so the row
column_common_mode is not met at ss_hot on this revision and stands on
the pending list (design failure note 47). The run of revision e4a9f7f,
before the input gates' wells were switched, held every ss_hot draw
within 11.3 mV with a sigma of 3.50 mV, against 5.54 mV now. The cause
was not traced in this revision. The ss_hot table above holds the 199
draws that gave figures. The gain error stays within 0.023 dB at four
sigma, against 0.1 dB.

The differential offset is almost all the OTA's (section 3). Referred to
the input it has a sigma of 4.05 mV at code 0 and 3.46 mV at code 15 at
tt, and it appears as column fixed-pattern noise, which the readout's
correlated double sampling removes. No limit is set on it.

Twenty-four draws of the revision with the wells on vdd, with other
seeds, had given 5.0 and 4.2 mV. The sigma read from 24 draws lies
between 0.71 and 1.29 times the true sigma with 95% probability, which
puts 4.05 and 3.46 mV at 2.9 to 5.2 mV and 2.5 to 4.5 mV, so those
figures lie inside the spread of so few draws. The wells add little to
the offset: on the same 20 seeds at tt with mismatch in every block, the
revision with the wells on vdd (2c30f09, ``make contributors``) and the
present one gave 3.01 and 3.00 mV of input-referred offset sigma at code
0, and draw by draw the present offset lies 0.12 mV lower with a spread
of 0.05 mV. The array's own mismatch gave 0.06 mV of offset sigma on
2c30f09. The present array has more devices than that revision's, so the
array's devices draw other random numbers, while the OTA's draw the same.

5 Eight samples in continuous integration
=========================================

The rows function_mismatch and output_common_mode_mismatch run the
function bench with eight samples at tt and ss_hot in every sign-off. The
clean-clone run of revision 39b2c6e gave the figures in the next table.
The nominal line is the same run's rows function and output_common_mode,
without mismatch.

=========  ===============  ===============  ===============  ===============
Sample     Gain error, tt   Common mode, tt  Gain error,      Common mode,
                                             ss_hot           ss_hot
=========  ===============  ===============  ===============  ===============
Nominal    0.01256 dB       0.38 mV          0.01083 dB       0.11 mV
1          0.01356 dB       5.23 mV          0.01192 dB       5.42 mV
2          0.01172 dB       4.69 mV          0.00980 dB       4.79 mV
3          0.01394 dB       11.81 mV         0.01208 dB       10.96 mV
4          0.01218 dB       3.50 mV          0.01038 dB       3.64 mV
5          0.01094 dB       5.10 mV          0.00892 dB       4.64 mV
6          0.01431 dB       4.17 mV          0.01243 dB       3.59 mV
7          0.01036 dB       0.81 mV          0.00845 dB       0.98 mV
8          0.01025 dB       6.87 mV          0.00834 dB       6.69 mV
Worst      0.01431 dB       11.81 mV         0.01243 dB       10.96 mV
=========  ===============  ===============  ===============  ===============

Both rows are met in every sample. The common-mode error of the eight
draws reaches 11.8 mV, against 25.3 mV in the eight draws of the run of
revision 7058db2 before the changes of section 3. The function bench
reads the common mode as the largest distance over its measured cycles,
and the column bench in its last cycle, so the two differ by the part of a
draw's own error that is still settling.

6 Settling and THD at ss_hot
============================

The figures of the settling and thd benches at ss_hot with eight samples
are listed in the next table. Settling is the worse of the two step
directions at the end of the 400 ns amplify phase, with a limit of 0.05%,
and THD is taken at 1 Vpp differential output and code 15, with a limit of
-66 dBc. They come from ``make mismatch SWEEP_JOBS=4`` on 2026-12-21, on
the revision before the gain register and before the changes of section
3, and were not run again on this revision. The run took 87.5 minutes of
CPU time, and its verdict was SIGNOFF PASS.

=========  ================  ============
Sample     Settling error    THD
=========  ================  ============
1          0.01298%          -79.83 dBc
2          0.01146%          -80.18 dBc
3          0.00985%          -79.96 dBc
4          0.00912%          -80.34 dBc
5          0.00993%          -80.32 dBc
6          0.01210%          -80.12 dBc
7          0.01578%          -80.19 dBc
8          0.01082%          -79.98 dBc
Worst      0.01578%          -79.83 dBc
=========  ================  ============

Both rows were met in every sample.

7 Not run
=========

Mismatch was not run on the noise, stability, startup and power benches,
nor on settling and THD at tt, ss_cold and ff_hot. The contributors of the
common-mode feedback and the array were not run again after the change
of section 3, which touched neither block.
