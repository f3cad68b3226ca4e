=======================================
Fine-gain stage: gain-error budget
=======================================

1 Gain function
===============

The stage gives G(k) = (87.5 + k)/(87.5 - k) for the static code k. The
sampling capacitance is Cs = 87.5 + k units and the feedback capacitance
Cf = 87.5 - k units of 10 fF, because merged capacitor switching moves the
bit-1 groups of the 15 merged units from feedback to sampling. Over 16 codes
the gain runs from 0 dB to +3.008 dB, and the exact function itself lies
within 0.0082 dB of its least-squares line in dB.

Two specification rows bound the gain. The function rows allow 0.1 dB of
absolute gain error at codes 0, 5, 10 and 15. The step linearity row allows
0.04 dB of deviation of all 16 codes from their own fitted line, before trim,
which removes any error that is linear in k (a gain offset or a slope).

2 Contributions
===============

The contributions below were computed by ``python3 doc/error_budget.py``
(analysis with closed-form expressions, and 20,000 Monte Carlo draws of unit
mismatch with seed 1). They are not transistor results. A contribution's
line deviation is the deviation of its own error in dB from a straight line,
so the parts add at worst.

===================================  ===============  =================  ===========
Contributor                          Gain error (dB)  Line dev. (dB)     Budget (dB)
===================================  ===============  =================  ===========
Gain function against its line       0                0.0082             0.0082
Unit mismatch, worst of 20,000       0.0088           0.0022             0.003
Finite OTA gain, 70 dB               0.0070           below 0.0001       0.002
Incomplete settling, 0.05% at k=15   0.0043           0.0005             0.002
Parasitics (half-unit middle node)   0.0004           below 0.0001       0.010
Charge injection                     offset only      0                  0.004
Margin                                                                   0.011
Total                                                                    0.040
===================================  ===============  =================  ===========

The unit mismatch is the kit's MIM figure of 0.47% over the square root of
the area, which is 0.21% for a 2.09 um unit. A group of N units is one kit
instance with ``m=N mult=N``, which draws the spread of N units once.

Finite OTA gain lowers every gain by 1/(beta A). The feedback factor beta
falls from 0.47 at code 0 to 0.39 at code 15 with about 100 fF on each
summing node, so the error grows with k, but almost linearly, and the line
fit removes nearly all of it. The same holds for incomplete settling, whose
error shrinks as beta grows.

Parasitic capacitance on the summing nodes changes beta only. Bottom-plate
parasitics of the sampling units are driven by the input in the sampling
phase and meet at the input common mode in the amplify phase, so they move
no signal charge. Bottom-plate parasitics of the feedback units load the
outputs. The middle node of a half unit does enter the gain, because its
capacitance to substrate shrinks the series pair. Both half units shrink
alike, which moves the centre of the gain function from 87.5 by a
fraction of a unit and gives a smooth, nearly linear error.

The top-plate switches open first, on p1e, with the summing nodes at
vcmtop whatever the input. Their charge therefore does not depend on the
signal or the code, and it appears as an output offset, which the benches
cancel by reading each code at a positive and a negative input.

3 Absolute gain error
=====================

The function rows are 25 times looser than the sum of the contributions
above (about 0.02 dB), so the absolute gain is set by the capacitor ratio
and the OTA gain, and the budget leaves room for the extracted layout's
parasitics.
