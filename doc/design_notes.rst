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

9 Q read without the source's shunt
===================================

The AC benches divided OUTPA by the current that enters `in`, which leaves
out the 10 Mohm source's shunt on R1, so they read Q as for an ideal current
source (4.02 where the section gave 3.69, trim, tt). Fix: every AC bench
divides by the source's short-circuit current, and R1 was centred again. The
thd bench found f0 the same way and measured 1.5% below it until it was
changed too.

10 Q moving with the code
=========================

Q ran from 3.53 at code 0 to 4.43 at code 31 at tt (qcodes). Cause: the
array estimates put strap capacitance over bare substrate at `in` and
separate bottom plates at `amp`, none of it scaled by the code. Fix: per-unit
estimates from a Magic extraction of the kit's MIM cell, each on the node it
loads, C2's bottom plates as one sheet on `amp`, and seven fixed C2 units
that balance the fixed remainder. The spread is 0.42% at tt and 3.44% at
ss_hot_lowrc.

11 Switches in weak inversion when hot
======================================

The switch time constant was 2.86 ns at ss_hot (switches), against 3 ns,
although the plan expected ss_cold to be worst. At 85 C `in` sits near
0.8 V, so the switches run in weak inversion. Fix: 0.55 um of switch per
unit. They cannot shrink toward the 0.42 um minimum while `in` sits that
high.

12 Bias levels built on IBIAS times R
=====================================

Once the vref source was saturated, the level under vref followed IBIAS
times R, which doubles between corners, and the tail would have reached
0.54 V at ss_hot_lowrc (operating points at every corner, outside the
benches). Fix: a two-unit vref replica and a low-VT clamp that takes the
level over where IBIAS times R is large. The tail now stays within 0.246 V
to 0.278 V.

13 Held OUTPB ratio and THD with in close to the tail
=====================================================

With `in` 0.34 V above the tail the held ratio read 1.975 to 1.980 (core,
every corner), and with 0.42 V the THD was 1.01% (thd, tt). Cause: M2B's
drain current bends with its VDS. Fix: a lift of 30 resistor units between
vref and the follower's gate. A lift of 38 units gave 1.984 at ss_cold
instead of 1.982, but took the switch time constant at ss_hot_lowrc from 1.25
to 2.56 ns, so 30 were kept.

14 Deep composites
==================

Four-deep series composites in the bias core did not converge at ff, −40 C
and 1.62 V, and a stack of four is not the unit in the kit's models: its gm
was 1 to 4.3% low, varying with the corner. Fix: composites two deep
everywhere, with the same composite in the bias core and the sources, so the
pMOS mirror gain is exact.

15 R1/R2 falling at high IBIAS
==============================

With the bias core's nMOS at the core's own current density, R1/R2 fell 4.7%
from tt to ss_hot_lowrc, where IBIAS is 2.5 uA, and the trimmed Q there was
2.74 (core and trim, ss_hot_lowrc). Cause: gm·R_B of the beta multiplier
falls as the inversion level rises, more than the EKV model predicts. Fix:
the bias core's nMOS sides run at 4/3 of the core unit's density (1x side
2 × 3 units, 2x side 2 × 6), so the core unit's gm gains against the bias
unit's as IBIAS rises, and IBIAS was lowered to 1.3 uA to keep the 2x cascode
saturated at ss_hot_lowrc. R1/R2 now falls 2.9% there and Q is 3.33. The
same change cuts the bias core's nMOS area by a quarter and lowers IBIAS, which
raises σ of Q to 9.4% and 10.0% (signoff/pending, q_sigma).

16 Operating point lost at −40 C and 1.62 V
===========================================

The crossing sweep gave trimmed Q 2.11 at tt, typical R and C, −40 C and
1.62 V, and a dead start-up at eight cold crossings. Cause: Newton, gmin and
source stepping all fail there, and ngspice's transient fallback, 10 us with
the supplies on at once, can end before the bias has started. In the startup
bench the fallback also followed the supply's ramp, so the forced-on current
read as zero. Fix: the section benches start from working-state nodesets
(benches/section_state.spice), the trim bench's fallback runs 100 us with a
10 us supply ramp, and the startup bench takes its forced-on point with the
supply held flat. Setting the longer fallback for every deck broke the core
bench at ss_cold, whose two bias copies settle differently under a ramp, so
it is kept to the trim bench.

17 Drawn core over the amp budget
=================================

The first route of the core put 46 fF of wiring on `amp` and took the OUTM
bandwidth from 10.8 to 8.6 MHz at tt (core). Fix: M1A's drain joins the amp
track locally and each track spans only its own devices. The generator's
gate contact along the whole 6 um gate then still cost about 1 fF a device
to substrate, 153 fF at `amp` at ss_hot against the 150 fF budget, so each
gate is contacted by a small poly tab instead (12 fF of wiring, 149 fF in
all).

18 Model Q read low from a wide fit
===================================

The first fit of the model took B's single pole and the capacitance at `amp`
over the whole grid, 1 kHz to 500 kHz. B strayed from the single pole by 0.03
to 0.12% in the band, and the `amp` capacitance came out 114 fF against
86 fF at 100 kHz, so the model's Q was 1.7% low at tt and 2.6% low at ss_hot
against the trim bench. Fix: resistances are fitted at the lowest grid
frequency and capacitances and poles between 50 and 200 kHz. The model's Q
is now within 0.1% of the transistors at tt (model bench).

19 Model tests that could not fail
==================================

pytest's approx allows an absolute error of 1e-12 by default, which is larger
than every capacitance and noise density in the model, so those comparisons
passed whatever the value. Fix: the model's tests give abs=0. Planted
mutations of the model (27) were then all caught by the tests.

20 Model bench slow at −40 C
============================

Every AC run solves its own operating point. From the fixed working-state
guess, Newton needed more than 100 iterations at ss_cold and every run fell
back to gmin stepping, so the block simulations took 598 s there and the
bench 12.8 minutes against its 15-minute limit. Fix: one AC sweep per drive
over the whole grid, and the held deck starts from the bias, level and `amp`
voltages of the settled loaded copy. Without `amp` among them the runs still
fell back to gmin stepping. The bench now takes 3.4 minutes at ss_cold
(model bench).

21 Bias layout against the rules
================================

Two rule sets failed on the first drawn bias. The gate strips stopped at the
centre of each gate tab, so the contact had no metal 1 on one side (KLayout
m1.4 and m1.5, Magic met1.4); the strips now run 0.145 um past the centre.
The middle pMOS row was more than 15 um from an n-tap and the nMOS core, the
low-VT cascodes and the start-up too far from a p-tap (Magic LU.2 and LU.3);
tap strips on local interconnect now run between the mirror rows, below the
nMOS core and above the start-up row.

22 Bias devices read by name
============================

The core bench read VDS and VDSAT of the bias devices, and the startup bench
the start-up leg's and detector's currents, by their schematic names. The
extracted bias numbers its devices X0 to X171, so both benches stopped on a
missing device once the section simulated the drawn bias. Fix: those reads
moved to the bias_margins bench, which runs in the core's own configuration,
where the bias is still a schematic. The startup bench prints the leg's gate
level, which survives extraction because the net is labelled.

23 Start-up fault hidden by the drawn bias
==========================================

The planted start-up fault edited the bias generator alone. Once the section
simulated the extracted bias, the fault no longer reached the netlist that
bias_startup runs, and it could not be caught. Fix: the fault plants the
same slip in the layout script as well and rebuilds the layout.

24 Lowest crossing Q with the bias drawn
========================================

The drawn core's unit extracts at W 1.66 um (the generator's grid), and on a
schematic bias it had about 0.3% more gm than the bias core, which R1's
centring had absorbed. With both blocks drawn alike the cancellation went,
and the lowest trimmed Q of the crossings (sf, low R and C, 85 C, 1.98 V) fell
from 3.030 to 3.005. Fix: R1 136 units, which gives 3.047 there (trim,
outside the full sweep) and 4.13 at tt (model bench).

25 Core noise referred through the wrong path
=============================================

The first model bench wrote OUTPA's whole output noise over A² as the noise
at `amp`. That includes OUTPA's own source noise, which reaches OUTPA
directly, and the model then referred it through the loop, reading 4.35
pA/√Hz at tt against 3.12 from the noise bench. Fix: three `.noise` outputs
(OUTPA, OUTPB, and OUTPB less B/A times OUTPA) are solved for the common
noise at `amp`, OUTPB's own at `in` and OUTPA's own at the output, and the
model refers each through its own path (2.90 pA/√Hz at tt).

26 Extracted resistors
======================

Magic writes each res_high_po unit as the kit's fixed-width wrapper
(res_high_po_0p69) with no w, and the resistor itself one level down, so the
model bench's mismatch step found no width and no body. Fix: the width is
read from the name and the body addressed through the wrapper.

27 A C2 slip that Q over the code does not see
==============================================

A C2 array generated with six units per LSB in place of seven keeps its
ratio to C1 at every code, because the fixed part scales with the LSB too.
Q then falls at every code alike (Q over the 32 codes moves by 1.9%, qcodes at
tt), while the trimmed Q drops to 2.62 (trim, tt). The planted fault
c2_lsb_short is therefore caught by q_trimmed, and the model's fitted C2
step over C1 step shows the slip.

28 Bias core offset against the drop across R_B
===============================================

The beta multiplier held 60 mV across R_B at K = 2 (2·IBIAS at tt), and the
threshold offsets of its two sides acted directly against it. The pMOS mirror
was the largest part, because a current error between its sides moves the
loop as an offset does, and the 2x side's offset also reaches every source
through vbp. `make mismatch` at tt gave σ of Q of 8.38% at code 0 and 8.92% at
code 31, of which 4.9% came from the bias core (pMOS 3.08% and 2.52%, nMOS
2.32% and 1.57%, R_B 0.46%). One-sigma steps on each bias device gave σ of
IBIAS of 2.77% (bias_margins deck at tt, a scratch run outside the benches).

K = 4 doubles the drop across R_B, but gm·R_B then falls faster with the
inversion level. With the 1x side at 4/3 of the core's density, Q at code 12
rose 10.7% from tt to ss_cold against 5.6% at K = 2 (section, schematic
bias). A 1x side at twice the core's density (2 × 2 units) held the drift,
but put the 2x stack and its low-VT cascode 1 and 64 mV under VDSAT at
ss_hot_lowrc. Fix: each side runs at 2.5·IBIAS with five pMOS strings, which
puts the 1x side at 5/3 of the core's density, and R_B is three strings of
39.5 units. The bias now holds 117 mV across R_B at tt and its own gm·R_B
drifts from −3.45% to +3.13% over the 60 crossings (bias_margins) against
−2.46% to +1.71% at K = 2. The core unit's gm against the denser bias unit
takes that up, and Q at code 12 on the extracted core and bias spans −26.8%
to +10.2% of its tt value over the crossings, as before (section, outside
CI). The bias core's share of σ of Q falls to 2.75% and 2.86%, for 7.35% and
7.96% in all (`make mismatch`), and σ of IBIAS falls to 1.53%. Over 60
fixed-seed draws at tt (step_ends, outside CI) σ/mean of Q moves only from
8.12% and 8.77% to 7.94% and 8.70%. The pair's draws differ between the
two runs and its 6.8% dominates them, and 60 draws estimate σ only within
about 9%, so they cannot resolve the change. The
supply current rises by 1.4 uA to 26.3 uA (supply, tt).

At 5/3 the low-VT W 6.6 / L 6 cascode of the 2x side ran 30 mV under VDSAT
at ss_hot_lowrc, where it needed 0.12 V at 5.5 uA. Fix: six standard-VT
W 6.6 / L 1 devices in weak inversion (0.07 V) on a lift of six resistor
units. A low-VT L 1 cascode would have needed ncas below vbn, while the
standard device's threshold follows the bias core's, so the lift sets the
stack's VDS at every corner. The least margin is 5.8 mV at ss_hot_lowrc
against 6.9 mV before (bias_margins).

MNW, one core unit at vbn, carried 5/3·IBIAS at the new density. vcasp fell,
and the amp source's margin at ss_hot_lowrc went from 42 mV to 20 mV (core).
Fix: MNW W 1.32 um, which feeds 4/3·IBIAS as before (49 mV).

The section benches then lost their operating point at ss_cold. Newton,
gmin and source stepping all failed, the transient fallback ended early, and
Q read 3.66 in place of 4.66 (section, K = 4 at 4/3 of the core's
density). Fix: the working-state nodesets include nrb and x2, which the
layout labels so that they survive extraction.

29 Pair drains at the output levels
===================================

M2B drained into `in` (0.61 to 0.81 V) and M2A into `outpa` (0.86 to 1.08 V),
while M1A sat as a plain diode at `amp`. The pair's units therefore ran at
different VDS, B held was 1.958 to 1.966 over the five corners, and R1 sat at
2.23·R2 to make up for it (core bench). Fix: each of the six units drains
through its own cascode at `vcasn`, M1A as a cascoded diode, so the six
drains sit within a few millivolts of one level. B held is 1.980 to 1.993 and
OUTPB over OUTPA 1.997 to 1.999 at all 60 crossings (core, work on the
cascoded core before the Q word).

A fixed `vcasn`, a tap on the string that lifts vret, doubled THD at tt to
1.69%. The tail swings about ±45 mV with `amp` while the inner drains stay
put, so the pair's VDS moved across its saturation edge. `vcasn` is now built
on the tail itself (a diode copy of the cascode over 78 resistor units, fed
by a pMOS composite at IBIAS and returned by a seventh tail unit), so the
pair's VDS stays near 0.27 V at tt. A cascoded feed for that diode fell into
triode at ss_hot_lowrc, where `vcasn` reaches 1.32 V on a 1.62 V supply, and
its conductance seen from the tail took B to 1.966, so the feed has no
cascode.

30 B low at the hot crossings
=============================

With the cascodes in place, B at the 85 C crossings fell to 1.941 and
trimmed Q to 2.85, because the tail sat at 0.22 V and its cascode had 12 mV
of margin. Fix: the level clamp MCL narrowed from W 40 to W 20, which lifts
the tail about 25 mV at 85 C. B held at the 60 crossings then runs 1.973 to
1.994 (core). With an ideal tail ss_hot_lowrc reaches 1.990, so the tail sink
and the `vcasn` feed's conductance hold the rest.

31 Count ratios that the corners moved
======================================

The Q word's steps are a finger count over M2A's cascode. With the main part
drawn as one multi-finger device, OUTPB over OUTPA reached 1.965 at ff_cold,
because the kit's corner shifts depend on a device's total width: per
finger, a 157-finger W 78.5 device carried 0.64 (sf) to 1.63 (fs) times the
current of a lone W 0.5 finger, against 1 at tt. Fix: every cascode finger of M2A and M2B is
its own single-finger instance, so the ratios hold at every corner.

A wide L 4 to L 6 cascode for M2B put about 0.4 pF on `in`, and Q then moved
−10% and +9% over the f0 codes. M2B's cascode stays at L 1 in 45 fingers,
and only M2A's is long (172 fingers of W 0.42 / L 8), which brings its
inner drain within 12 mV of the others. W 0.5 / L 6 fingers had sat 16 mV
high and moved OUTPB over OUTPA by −0.3% to −1.7%.

32 The Q word shunts R1
=======================

A steered finger's drain sits on `in` without a cascode under it, so about
22 LSB of current bring their drain conductance to `in`. OUTPB's
conductance times R1 rose from 0.001 to 0.015 to 0.042 over the corners
(core, Q code 8), and R1 went up five units to 136 to hold Q at tt. The share
still moves with the corner, and a lasting cure needs more room between
`in` and the inner drains than the 0.14 V left at ss_cold.

33 Analyses after a transient operating point
=============================================

An analysis that followed an operating point taken from the ramped
transient, without a reset, started from a zero supply in ngspice and
returned zeros. The qword bench resets before each analysis. The step
benches run their transient after the operating point without a reset and
are watched for this at the cold corners.

34 Duplicate cell names in the core layout
==========================================

Naming each cascode cell after its device, with two halves per device, made
Magic keep one cell per name, and LVS saw MC1A at W 10. The halves are named
with a left and right suffix. MC2A's 8 um gate also sat 0.2 um above the
vcasn poly bus, under the 0.21 um poly spacing, so its link down to the bus
is as wide as the gate is long.

35 Q over the codes after the Q word
====================================

The CI run on 4141d08 found Q at Q code 8 rising with the f0 code at every
corner, from 3.84 at code 0 to 4.40 at code 31 at tt, so the code spread was
7.9% to 9.7% against a limit of 5%. Cause: the Q word's switches and M2B's
45 cascode fingers put fixed capacitance on `in`, which the seven fixed C2
units no longer balanced. R1 had been raised to 136 units to hold Q at
tt, which hid the loss of C2/C1 at code 12 but not its change with the code.
Fix: 24 fixed C2 units, which leave a spread of 2.1% at tt and 3.6% at
ss_hot_lowrc (qcodes at each; with 22 units, 1.8% and 4.3%), and R1 back
down to 125 units, which returns Q at Q code 8 to about 4.1 at code 12. Taking six or nine units out of C1's fixed part flattened
Q as well (3.5% and 1.6%), but raised f0, where the added C2 units and the
shorter R1 move f0 in opposite directions and tt still trims near code 11.

36 Distortion and noise benches without the Q word
==================================================

The same CI run could not run the thd and noise benches, because their
cell list in the sign-off configuration left out pisplit_qtrim, which the
top level instantiates. Fix: pisplit_qtrim is in both lists.

37 Model bench time-out
=======================

In the same run the model bench had not finished after 45 minutes at four
of the five corners. Each of its several hundred AC runs solves its own
operating point, and from a handful of bias nodesets Newton took about 60
iterations each, and some runs fell back to gmin stepping, with the Q
word's 451 devices in the netlist. Fix: the bench solves the held deck's
operating point once and sets every node on a MOS terminal from it. Newton
then takes about 7 iterations each. Resistor-string nodes are left out,
because each nodeset adds a row scan to every iteration.

38 Distortion after the Q word
==============================

Once the thd bench ran again, OUTPA THD at tt was 1.78% against 1%
(second harmonic 1.07%, third 1.24%), and 2.42% on the circuit before
note 35. It had been 0.80% with a stand-in Q word before the K = 4 bias.
At the row's level `in` swings from 0.575 to 0.850 V around 0.711 V, while
the inner drains sit at 0.515 to 0.62 V, so M2B's cascode fingers and the
steered M2A fingers on `in` run out of VDS on the low peaks. A held sweep
of `in` shows the steered fingers' current turning over below 0.6 V.
Raising `in` by 70 mV (vret lift 56 units) cut the third harmonic to
0.72% but doubled the second to 2.06%, with or without R1 re-centred, and
lowering the inner drains by 56 mV (pair drain lift 62 units) gave 1.58%.
The source of the second harmonic is not found yet, so the row stays
listed as missed.

39 Q word at its end code at ss_hot_lowrc
=========================================

With R1 at 125 units the CI run on 47815f0 trimmed ss_hot_lowrc to Q code
15, the word's last, while ss_hot took code 5, so a mismatch draw at
ss_hot_lowrc that needed more B had no code left. Fix: R1 at 128 units,
which moves ss_hot_lowrc to Q code 13 with Q 4.01 (trim at ss_hot_lowrc)
and the other corners one or two codes down (CI run on 8106772: Q codes 5,
5, 3, 8 and 13). The corners alone still span ten of the word's sixteen
codes. The longer R1 also lowers f0 by about 1%, so ss_hot now takes
capacitor code 0, unclamped, at 101.3 kHz.

The same run ended SIGNOFF FAIL on the THD row although the row was listed
as missed, because signoff/pending named it by the row alone. A listed
sign-off item takes the configuration, check and row (pisplit:spec:...).

40 OUTPB over OUTPA at the trimmed Q codes
==========================================

The first Q word moved one of M2A's 172 cascode fingers from `outpa` to
`in` per code, so OUTPB over OUTPA moved about 0.9% a code and was 2 only
near Q code 8, where the core bench held the word. At the codes that both
trims pick the ratio was 1.950 at tt (capacitor code 11, Q code 5; ratio at
tt, extracted core), outside 1.98 to 2.02. No bench took the ratio at the
trimmed codes, and the own row core_ratio_trimmed now does. Fix: the word
moved into R1, on which the damping is linear, and the pair's cascodes are
one W 20 / L 1 device a unit again, so nothing of the word is on `in` or on
the inner drains. The word's DC pool went with it, and the vret lift is
back at 30 units.

R1 is a fixed part from `in` and groups of 1.5, 3, 6, 12 and 24 units
toward `vret`, each shorted by a switch while its bit is low, so code 31 is
the whole string. A one-unit LSB (31 units in all) covered the five corners
(Q = 4 at Q codes 12.6 to 22.7 at capacitor code 13, qword at each) but not
the pair's 3 sigma about them, about 11 units each way, so the LSB is 1.5
units. Every node of the word sits at vret's level, 0.61 V at ss_cold and
0.83 V at ss_hot_lowrc, where a standard-VT nfet_01v8 of W 10 um had 6.8
kohm at 0.85 V and 1.62 V (ss, 85 C) against 400 ohm at 0.6 V. The
switches are nfet_01v8_lvt of W 80 um.

With nothing of the word on `in` or `xa`, OUTPA THD at tt fell from 1.76%
to 0.84% (thd at tt), which bears out note 38's reading that the steered
fingers' drains on `in` and their load on `xa` carried the distortion.

41 Q over the codes without the Q word's block
==============================================

Taking the word's fingers and switches off `in` left the 24 fixed C2 units
of note 35 balancing capacitance that was no longer there, and Q fell with
the f0 code at every corner but ss_hot_lowrc: 4.16 at code 0 to 3.74 at
code 28 at tt, a spread of 6.4% to 6.6% at tt and ss_cold against 5%
(qcodes at each). Fix: 18 fixed C2 units, which leave 1.2% to 3.2% over the
five corners (qcodes at each; 1.7% to 3.1% on the circuit as it stands).
C2/C1 fell with them by about 2% at code 12, which moved every corner two
Q codes up, and R1's fixed part went from 100 to 104 units to bring tt
back to Q code 13 before note 42 set it.

42 Damping at the top Q code
============================

On the first cut of the R1 word (100 fixed units, the whole string 146.5
units) 4 of 20 draws at sf, high R and C, −40 C, 1.62 V had negative
damping at Q code 31 with a 1 Gohm source, and one oscillated at 101 kHz
(design review W1). A Q code moves 1/Q by about 0.009, so 31 codes span
more than the whole damping at Q = 4, and the top codes of a high-Q part
reach zero. Fix: the whole string is set by the damping at that crossing.
AC runs of the section at Q codes 16 to 31 with a 1 Gohm source over 20
draws (a probe deck outside the project) gave 1/Q at code 31 of 0.036 mean
and 0.023 sigma with a string of 150.5 units, and 0.078 mean and 0.023
sigma with 142.5 units (96 fixed), 3.4 sigma. The lowest-Q corner,
ss_hot_lowrc, then trims to Q code 28, and its 20 draws to codes 23 to 30
(make q-mismatch). The step at Q code 31, 10 nA from 1 Gohm, decays to
0.621 at worst at ss_cold and 0.704 at the two sf, high R and C, −40 C
crossings over 20 draws each, and the own row step_decay_open_source holds
it at ss_cold in CI. The reference Q code of the f0 probes moved with it
to 18, where tt has Q near 4.
