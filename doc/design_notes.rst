======================
pisplit design notes
======================

Each design failure met so far is noted below with its cause and its fix.
Figures name the bench and corner that gave them; "outside CI" marks runs
made with the same decks at a corner that CI does not run.

1 Bias stuck with its start-up leg on
=====================================

The first start-up sensed the bias through a copy of its own current and
latched its leg on through positive feedback, so vbp was shorted to vbn and
the supply drew 0.7 uA at tt. Cause: the sense node was pulled low by a
device gated by the leg's own drive. Fix: a weak pull-up (W 0.42 um, L 8 um)
gated by vbn charges the leg's gate only while vbn is low, and a device gated
by vbn discharges it once the bias runs. The leg carries well under 1 nA after
start (startup bench).

2 Cascodes held off at zero current
===================================

With the leg working, the bias still stayed dead. The cascode gate vcasp is
made by a pMOS diode fed from vbn, so at zero current it floats near vdd and
holds every cascode off whatever the leg does to vbp. Fix: a second leg device
pulls vcasp down together with vbp. The same diode was first W 0.5 um, L 8 um,
which put vcasp at 0.12 V and pushed the mirror into triode; W 1 um and then
W 1.5 um with W 16 um cascodes leave the mirror devices 0.11 to 0.19 V
over the four corners.

3 OUTPA distortion from M2B's drain swing
=========================================

THD was 4.4% at tt on the first run, against a 1% limit. Cause: at f0 the node
in swings about √2·R2·0.4·IBIAS (0.13 V) while M2B sat only 0.30 V above the
tail, so its drain current bent with its VDS (second harmonic), and the thd
bench also set its amplitude from the small-signal gain, which compresses by
about a quarter at this level, so the output peak was 0.44 uA, not 0.60 uA.
Fixes: the thd bench scales the input twice from the transient's own peak and
fails unless the peak is within 3% of 0.4·IBIAS; vret was raised to put in
0.44 V above the tail at tt (0.59 V at ss_cold, within the switches' 0.6 V);
the core unit went from L 4 um to L 6 um (W 1.65 um), and the array switches
were doubled to 0.5 um per unit, which removed the fourth and fifth harmonics.
THD was then 0.84% (thd, tt), and is 0.87% with the vref filter of section 7.
L 8 um gave 0.76% but cut the OUTM bandwidth to 5.0 MHz at ss_hot, so it was
not taken.

4 OUTPB ratio with OUTPB into R1
================================

core_ratio reads OUTPB over OUTPA with OUTPB into R1, as in the section. It
read 1.72 at first, 1.85 after the vret change and 1.90 with the L 6 um unit
(core, tt), against 1.98 to 2.02; with OUTPB shorted the same core gives 2.009.
Cause: OUTPB's output resistance, about 6 Mohm for the two M2B units at 0.44 V
of VDS, shunts R1 (340 kohm), so the loaded ratio is the shorted one times
r/(r + R1). 1% needs r above 50·R1, and a cascode on M2B has no headroom below
the 0.6 V level of in at ss_cold. In the section this resistance is part of
R1, which is centred on the loaded Q. The row stays unmet and listed.

5 Q read after a transient
==========================

The section bench gave Q 4.11 where an AC-only run of the same netlist gave
4.05. Cause: the operating point after a transient was solved to the default
reltol of 1e-3, and Q moves 14 times as fast as B. Fix: every run uses
reltol=1e-4 (signoff/pisplit.toml). Scratch runs must also use the sign-off's
.spiceinit (ngbehavior=hsa), which moved Q by 1.6% when it was missing.

6 Low Q at high IBIAS and 1.62 V
================================

Outside CI, ss at 85 C with low resistance and capacitance gave a trimmed Q
of 2.63, and ff at 85 C and 1.62 V gave 3.33 (trim). Both corners run IBIAS
above 2.2 uA at the low supply: the amp source's cascode had about 0.2 V left
and went into triode, the tail units lost their headroom, and gm·R_B drifted
about 4% from tt. Fix so far: W 16 um cascodes and tail units and the W 1.5 um
cascode gate diode, which gave 3.06 and 3.50 at the same corners with no
change at tt (3.18 and 3.57 with the present design). The level-shift source of the vret generator (MPR) is not
cascoded and has 0.11 V across it at 1.62 V and 85 C, so the tail and in
levels still move with the supply (tail about 0.33 V at 1.62 V and 0.45 V at 1.98 V,
ff at 85 C). This is open for the corner work.

7 Input noise from the tail reference and vref
==============================================

The input noise was 5.9 pA/√Hz at tt (noise), against the plan's 3 pA/√Hz
budget and the 5 pA/√Hz stretch row. The device breakdown at tt put 3.8
pA/√Hz on MTBR and 1.9 pA/√Hz on MPT (a one-unit tail reference, mirrored six
times into the tail), 2.8 pA/√Hz on the bias core's nMOS and 1.5 pA/√Hz on
the core itself, and R_B's poly units gave 1.0 pA/√Hz, which also shows that
res_high_po makes thermal noise in .noise. Two paths were left out of the plan's thermal estimate. Noise
of the tail reference enters every core branch and reaches in through OUTPB,
and bias noise moves the level that vref is built on, which reaches the M2
gates directly. Fixes: the tail reference is three units into three diode
units (the tail mirror gain drops from 6 to 2, for 3 uA more supply current),
and two W 10 um, L 15 um gate capacitors put 2.3 pF on vref. The noise is now
3.2 to 4.7 pA/√Hz over the four corners (4.26 at tt). 4.6 pF gave 3.7 pA/√Hz
at tt but raised THD to 0.92% and lowered Q by 3%, so half of it was kept.

8 Start-up read as dead from integrator ringing
===============================================

After the vref filter went in, bias_startup reported the run length at
ss_cold with the 1 us ramp, and the planted fault could no longer be told
from the good circuit. The nodes had settled, but the supply current
alternated between 17.7 and 19.9 uA from one time point to the next, about
the 18.8 uA of the forced-on operating point. Cause: trapezoidal integration
ringing on the current of the ideal supply source. Fix: the startup bench
integrates with gear, and reads 1.1 us there.
