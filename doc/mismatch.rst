==================================
Fine-gain stage: mismatch runs
==================================

1 Mismatch
==========

The gain of the stage is a ratio of MIM units, and its step linearity is
held with eight fixed-seed mismatch samples at every corner by the
specification's own row. Matching also sets the absolute gain, through the
offsets of the summing nodes and the spread of the units, and the output
common mode, through the offsets of the common-mode feedback. The function
bench is therefore run with eight samples at tt and at ss_hot, the corner
with the largest gain error without mismatch, by two project rows in the
sign-off configuration (function_mismatch and
output_common_mode_mismatch), so continuous integration holds them.

Settling and THD depend on matching less, and a THD run takes about five
minutes of CPU time at ss_hot, which is too long for continuous
integration with eight samples. They are run by ``make mismatch`` from a
configuration of its own in sweeps/, at ss_hot alone, because that corner
has the least margin for both rows without mismatch.

Every figure below comes from the kit's mismatch models switched on, with
the netlist that each section names. Sample n uses the seed n, so each sample can be run again.

2 Runs
======

The runs are listed in the next table. Both simulate the drawn array's
extraction (parallel devices merged) with the schematics of the other
blocks, and both ran on 2026-12-21 on this revision's circuits.

=========================  ===========  ==========================================================================
Run                        CPU time     Command
=========================  ===========  ==========================================================================
Function with mismatch     part of the  ``.ci/run`` on a clean clone, whose ``signoff run signoff/finegain.toml``
                           whole run    holds the rows function_mismatch and output_common_mode_mismatch
Settling and THD           5250 s       ``make mismatch SWEEP_JOBS=4``, which runs ``signoff run -j 4 sweeps/mismatch.toml``
=========================  ===========  ==========================================================================

The nominal line of the next table is the same run's rows function and
output_common_mode, without mismatch.

3 Gain error and output common mode
===================================

The figures of the function bench are listed in the next table. The gain
error is the worst of codes 0, 5, 10 and 15 against G(k), with a limit of
0.1 dB, and the common-mode error is the distance of the output common mode
from 0.9 V, with a limit of 30 mV.

=========  ===============  ===============  ===============  ===============
Sample     Gain error, tt   Common mode, tt  Gain error,      Common mode,
                                             ss_hot           ss_hot
=========  ===============  ===============  ===============  ===============
Nominal    0.01238 dB       1.19 mV          0.01057 dB       0.69 mV
1          0.01256 dB       2.85 mV          0.01064 dB       3.27 mV
2          0.01063 dB       0.29 mV          0.00887 dB       0.37 mV
3          0.01303 dB       6.48 mV          0.01123 dB       5.57 mV
4          0.01199 dB       8.23 mV          0.01011 dB       7.29 mV
5          0.01647 dB       10.52 mV         0.01478 dB       9.62 mV
6          0.01080 dB       0.98 mV          0.00868 dB       1.79 mV
7          0.01201 dB       10.42 mV         0.01024 dB       10.89 mV
8          0.00936 dB       7.70 mV          0.00778 dB       6.91 mV
Worst      0.01647 dB       10.52 mV         0.01478 dB       10.89 mV
=========  ===============  ===============  ===============  ===============

Both rows are met in every sample. Mismatch moves the gain error by less
than 0.005 dB, well inside the limit. The common-mode error rises from
about 1 mV to at most 10.9 mV (ss_hot, sample 7), which leaves 19 mV of
margin. The first run of these rows, with PMOS current-source units of
2/1 um, reached 26.4 mV at tt (design failure note 22).

4 Settling and THD at ss_hot
============================

The figures of the settling and thd benches at ss_hot are listed in the
next table. Settling is the worse of the two step directions at the end of
the 400 ns amplify phase, with a limit of 0.05%, and THD is taken at 1 Vpp
differential output and code 15, with a limit of -66 dBc. They come from
``make mismatch SWEEP_JOBS=4`` on 2026-12-21, which simulates the drawn
array's extraction (parallel devices merged) and the schematic of every
other block. The run took 87.5 minutes of CPU time, 22 min 24 s on four
cores beside other jobs, and its verdict was SIGNOFF PASS.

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

Both rows are met in every sample. THD lies between -80.34 and -79.83 dBc,
about 14 dB inside the limit, because the next stage's bottom-plate switch
that set it at ss_hot is now 1 um wide (design failure note 18). The
settling error is at most 0.016%, a third of its limit.

An earlier run of the same target, on the schematic array with the first
next stage and the first OTA, gave THD between -68.39 and -66.65 dBc and
settling errors between 0.00089% and 0.00231%.

5 Not run
=========

Mismatch was not run on the noise, stability, startup and power benches,
nor on settling and THD at tt, ss_cold and ff_hot.
