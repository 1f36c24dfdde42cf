=====================================================
pisplit: 100 kHz current-mode bandpass biquad, SKY130
=====================================================

1 Description
=============

pisplit is a second-order current-mode bandpass section for a sensor or
audio front end, on SKY130 at 1.8 V. It is centred on 100 kHz with a Q of 4.
A static 5-bit word scales both filter capacitors together, so the host pulls
the centre frequency back to 100 kHz at power-up and after a change of
temperature while Q stays where it is.

The active element is the split nMOS differential pair with three current
outputs (−2, +1, +2) from "Multiple output CMOS current amplifier"
(Bulletin of the Polish Academy of Sciences: Technical Sciences, vol. 64,
no. 2, 2016, sections 2 and 5). Its input resistance R2 = 2/gm is the
second resistor of the biquad, and its +2 output (OUTPB) is fed back into the
input node, where it cancels most of the damping. The signal current enters
`in`, R1 returns `in` to the level `vret`, C1 ties `in` to ground and C2
couples `in` to the amplifier input `amp`::

                 +------------------- OUTPB (+2) -------------------+
                 v                                                  |
 vsig --Rs--> in +--[ C2 array ]--> amp --> split-pair core --------+--> OUTPA (+1) --> outpa
                 |                          R2 = 2/gm at amp        +--> OUTM  (-2) --> outm
                 +--[ R1 ]--> vret
                 +--[ C1 array ]--> vss

The current into `amp` is

    i_amp / i_in = s R1 C2 / (s² R1 R2 C1 C2 + s D + 1),
    D = R1 C1 + R2 C2 + R1 C2 − B R1 C2

With B = 2, R1 = 1.75·R2 and C2 = 1.75·C1, D = 0.4375·R2C1, Q = 4 and
f0 = 1/(2π·1.75·R2C1). The centre-band gain is +7 to OUTPA and −14 to OUTM.
Q moves by about 14 times a relative error in B and 3.5 times a relative
error in R1/R2 or C2/C1. A constant-gm bias on the same res_high_po unit as
R1 makes R2 track R1, and C2/C1 is a count of one MIM unit, so Q is set by
ratios and the trim moves f0 alone.

Q is trimmed too. Each of the six pair units drains through its own cascode,
so every pair drain sits at one level and B holds near 2 whatever the output
levels. A static 5-bit Q word shorts binary groups of R1's units at the
`vret` end, where the node barely moves. The damping is linear in R1, so a
code moves R1 by 1.5 units (about 1.2%) and Q by 3% to 4.5% of itself,
and the core's outputs keep their 1:2 ratio at every code. Code 31 shorts
nothing and gives the highest Q. The host trims f0 first and then Q, in the
same two-point way.

The section is built of six cells, listed in the table below.

+-----------------+--------------------------------------------------------------+-----------+
| Cell            | Contents                                                     | View      |
+=================+==============================================================+===========+
| pisplit_bias    | Constant-gm beta multiplier (K = 4, each side at 2.5·IBIAS)  | drawn     |
|                 | on res_high_po, cascoded pMOS mirror, 2x-side cascodes,      |           |
|                 | cascode-gate branch, start-up                                |           |
+-----------------+--------------------------------------------------------------+-----------+
| pisplit_sources | Cascoded pfet_01v8 IBIAS sources (1, 2, 2 and 4·IBIAS), the  | schematic |
|                 | 7·IBIAS tail, the vref replica, the vret follower and the    |           |
|                 | vcasn replica built on the tail                              |           |
+-----------------+--------------------------------------------------------------+-----------+
| pisplit_core    | Split pair, six nfet_01v8 units of W 1.65 um and L 6 um,     | drawn     |
|                 | each with its own W 20 / L 1 cascode at vcasn (M1A a         |           |
|                 | cascoded diode)                                              |           |
+-----------------+--------------------------------------------------------------+-----------+
| pisplit_r1      | R1 and the Q word: 96 fixed res_high_po units of W 0.69 um   | schematic |
|                 | and L 4.7 um, then groups of 1.5 to 24 units toward vret,    |           |
|                 | each shorted by a W 80 um nfet_01v8_lvt switch through an    |           |
|                 | inverter while its bit (qtrim4 to qtrim0) is low             |           |
+-----------------+--------------------------------------------------------------+-----------+
| pisplit_c1,     | 5-bit arrays of one cap_mim_m3_1 unit (3.52 um), 4 units per | schematic |
| pisplit_c2      | LSB in C1 and 7 in C2, a fixed part of 24 LSB and 18 more C2 |           |
|                 | units, nfet_01v8 switches on the `in` side                   |           |
+-----------------+--------------------------------------------------------------+-----------+

2 Ports
=======

The ports are listed in the table below. Every figure of section 3 holds for
the source and the reference loads in the last column, because the
testbenches are built on them.

+----------------+-----------+-------------------------+--------------------------------------------+
| Port           | Direction | DC level                | Function and conditions                    |
+================+===========+=========================+============================================+
| vdd, vss       | supply    | 1.62 to 1.98 V          | Supply and ground                          |
+----------------+-----------+-------------------------+--------------------------------------------+
| in             | input     | vret, 0.62 to 0.83 V    | Signal current from a source of 10 Mohm or |
|                |           |                         | more and 30 fF (100 fF at most). R1 is     |
|                |           |                         | centred on 10 Mohm; Q rises toward an open |
|                |           |                         | source (section 4)                         |
+----------------+-----------+-------------------------+--------------------------------------------+
| outpa          | output    | 0.86 to 1.09 V          | +7 centre-band current on IBIAS of DC.     |
|                |           |                         | Reference load: one diode-connected        |
|                |           |                         | nfet_01v8 of W 0.5 um and L 5 um per IBIAS |
+----------------+-----------+-------------------------+--------------------------------------------+
| outm           | output    | 0.86 to 1.09 V          | −14 centre-band current on 2·IBIAS of DC.  |
|                |           |                         | Load: two such devices in parallel         |
+----------------+-----------+-------------------------+--------------------------------------------+
| trim4 to trim0 | input     | 0 or vdd, static        | Capacitor code, trim4 the MSB. Code 0      |
|                |           |                         | gives the highest f0                       |
+----------------+-----------+-------------------------+--------------------------------------------+
| qtrim4 to      | input     | 0 or vdd, static        | Q code, qtrim4 the MSB. A higher code      |
| qtrim0         |           |                         | keeps more of R1 and gives a higher Q,     |
|                |           |                         | 3% to 4.5% a step near Q = 4. Code 31 is   |
|                |           |                         | the whole of R1                            |
+----------------+-----------+-------------------------+--------------------------------------------+

A wider next-stage diode of W 2.19 um and L 5 um brings OUTPA to 0.70 to
0.75 V over the five corners, and OUTPB over OUTPA then stays within 1.997
to 2.000 (ratio bench with that load at the trimmed codes, outside CI, on
b7488ac); the other figures of section 3 are not run with it. A short, wide
next-stage diode (W 5 um, L 0.5 um) pulls OUTPA and OUTM down to the tail
level and takes the pair out of saturation; with it the trimmed Q fell to
2.62 at tt on an earlier revision (trim bench, load swapped, outside CI).

3 Electrical characteristics
============================

The table below holds the figures of `signoff sim` of each bench at the
five corners on commit b7488ac, with the core and the bias extracted
(Magic, capacitance only); the sources, R1 with the Q word and the arrays
are schematics with junction areas and estimated wire loads. The sign-off
prints such rows as "on the schematic" because part of the section is a
schematic. Rows marked "model" come from pisplit/model.py fitted to the
model bench's block simulations on the same netlists. The corners are tt
(1.80 V, 27 C), ss_cold (1.62 V, −40 C, high R and C), ss_hot (1.62 V, 85 C,
high R and C), ff_cold (1.98 V, −40 C, low R and C) and ss_hot_lowrc
(1.62 V, 85 C, low R and C). The source is 10 Mohm and 30 fF and the loads
are the reference diodes unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 12 8 8 8 8 10 16

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_hot_lowrc
     - Bench, source
   * - Centre frequency after trim (kHz)
     - 96 to 104
     - 100.94
     - 101.17
     - 101.02
     - 100.38
     - 100.44
     - trim, both trims
   * - Trimmed code (none clamped)
     - 0 to 31
     - 12, Q code 19
     - 4, Q code 17
     - 2, Q code 17
     - 27, Q code 20
     - 21, Q code 28
     - trim
   * - Q at the trimmed code
     - 3.0 to 5.5
     - 4.06
     - 4.02
     - 3.95
     - 3.94
     - 4.00
     - trim, both trims
   * - Centre-band gain, OUTPA over the source's short-circuit current
     -
     - 6.57
     - 6.35
     - 6.21
     - 6.46
     - 6.49
     - trim
   * - Q with 100 fF at in
     - 3.0 to 5.5
     - 3.96
     - 3.94
     - 4.01
     - 4.05
     - 4.04
     - trim, both trims again
   * - Q with a 1 Gohm source
     - 3.0 to 5.5
     - 4.54
     - 4.53
     - 4.47
     - 4.31
     - 4.42
     - trim, at the codes picked with 10 Mohm
   * - Q over the 32 codes, largest deviation from code 12 (%)
     - 5
     - 2.80
     - 3.11
     - 1.85
     - 2.40
     - 1.74
     - qcodes
   * - Step decay, worst of the 32 codes, Q code 31 (30 fF; 100 fF is lower)
     - 0.9
     - 0.168
     - 0.294
     - 0.345
     - 0.071
     - 0.029
     - step
   * - Step decay, codes 0 and 31, Q code 31, 20 mismatch draws
     - 0.9
     - 0.242
     -
     -
     -
     -
     - step_ends
   * - Step decay, codes 0 and 31, Q code 31, 10 nA from 1 Gohm, 20 draws
     - 0.9
     - 0.325
     - 0.621
     -
     -
     -
     - step_ends
   * - σ/mean of Q over 20 draws at Q code 18, code 0 and code 31 (%)
     - 7.5, target
     - 5.40, 5.42
     -
     -
     -
     -
     - step_ends
   * - OUTPB over OUTPA, both outputs held, at the trimmed codes
     - 1.98 to 2.02
     - 1.9986
     - 1.9974
     - 1.9987
     - 1.9979
     - 1.9991
     - ratio
   * - B, OUTPB over the current into amp, held
     -
     - 1.993
     - 1.993
     - 1.989
     - 1.993
     - 1.978
     - core, held
   * - OUTPB's output conductance times R1
     -
     - 0.0008
     - 0.0008
     - 0.0009
     - 0.0008
     - 0.0012
     - core
   * - OUTM bandwidth (MHz)
     - 5 at ss_hot
     - 7.27
     - 6.50
     - 6.27
     - 8.63
     - 7.10
     - core
   * - OUTPA and OUTM DC level (V)
     -
     - 0.91, 0.90
     - 0.89, 0.89
     - 0.95, 0.94
     - 0.86, 0.86
     - 1.09, 1.09
     - core
   * - IBIAS (uA)
     -
     - 1.29
     - 0.89
     - 1.29
     - 1.24
     - 2.23
     - core
   * - OUTPA THD at f0, 0.4·IBIAS peak (%)
     - 1 at tt
     - 0.83
     - 0.93
     - 1.23
     - 0.85
     - no value
     - thd, at each corner's trimmed codes
   * - Supply current (uA)
     - 40 at tt
     - 27.6
     - 18.9
     - 27.6
     - 26.7
     - 46.9
     - supply; startup's forced-on point agrees
   * - Start-up after a 1 us ramp (us)
     - 50
     - 3.52
     - 3.91
     - 3.98
     - 3.00
     - 3.14
     - startup
   * - Start-up after a 1 ms ramp (us)
     - 50
     - 0
     - 0
     - 0
     - 0
     - 31.7
     - startup
   * - vret follower step decay
     - 0.9
     - 0.013
     - 0.010
     - 0.017
     - 0.011
     - 0.013
     - vret_step
   * - Array switch R_on·C, worst segment (ns)
     - 3
     - 0.12
     - 0.28
     - 0.73
     - 0.04
     - 2.15
     - switches
   * - Q word switch R_on, each (ohm)
     -
     - 18
     - 22
     - 56
     - 8
     - 134
     - switches, Q code 0
   * - Input noise at 100 kHz (pA/√Hz)
     - 5, stretch
     - 3.37
     - 2.75
     - 3.40
     - 3.34
     - 4.60
     - noise
   * - Model against transistors on the trimmed f0 (%)
     - 2
     - 0.03
     - 0.21
     - 0.00
     - 0.03
     - 0.00
     - model
   * - Model against transistors on the trimmed Q (%)
     -
     - 0.46
     - 1.49
     - 0.62
     - 0.86
     - 0.69
     - model
   * - 3-sigma Q spread under mismatch without the Q trim (%)
     - 15, stretch
     - 19.0
     - 29.0
     - 17.1
     - 23.0
     - 7.3
     - model, missed
   * - 3-sigma Q spread under mismatch after both trims (%)
     -
     - 3.3
     - 3.5
     - 3.1
     - 3.0
     - 2.7
     - model
   * - OUTPA THD at f0, 0.4·IBIAS peak (%)
     -
     - 0.74
     - 0.82
     - 0.74
     - 0.79
     - 0.39
     - model
   * - Input noise at 100 kHz (pA/√Hz)
     -
     - 3.10
     - 2.45
     - 3.14
     - 2.97
     - 4.27
     - model
   * - Trimmed Q with res and cap at opposite corners, least and greatest
     -
     - 3.94, 4.05
     - 3.94, 4.04
     - 3.94, 4.04
     - 3.90, 4.09
     - 3.94, 4.04
     - model

The step decay is the peak deviation of the OUTPA current 70 to 100 us after
an input step over that 10 to 40 us after it. The supply current over 40 uA
at ss_hot_lowrc is outside the specification's condition (typical corner);
it follows IBIAS, which is 2.2 uA there.

The model's noise misses the vret follower's noise, which reaches `in`
through R1, so it reads under the noise bench. Its Q error is the loaded
Q at the model's codes against the section's.
The res-against-cap rows come from each corner's model bench, which
predicts the eight crossings of its own process (res high with cap low and
the reverse, at −40 and 85 C, 1.62 and 1.98 V) after both trims.

The crossing sweep (sweeps/crossings.toml) runs the trim, startup and core
benches at every combination of the five MOS corners, res and cap together
low, typical or high, −40 and 85 C, and 1.62 and 1.98 V. Its figures are
summarised in the table below, from `make crossings` on commit
b7488ac (SIGNOFF PASS, doc/crossings_table.md).

+----------------------------------------------+--------+----------+----------------------------------+
| Figure (60 crossings)                        | Least  | Greatest | Where                            |
+==============================================+========+==========+==================================+
| f0 after both trims (kHz)                    | 98.69  | 101.36   | sf, high R and C, −40 C, 1.98 V  |
|                                              |        |          | (greatest)                       |
+----------------------------------------------+--------+----------+----------------------------------+
| Q after both trims (limit 3.0 to 5.5)        | 3.913  | 4.084    | tt, typical R and C, −40 C,      |
|                                              |        |          | 1.62 V (least)                   |
+----------------------------------------------+--------+----------+----------------------------------+
| Capacitor code and Q code after both trims   | 2, 16  | 28, 28   | none clamped                     |
+----------------------------------------------+--------+----------+----------------------------------+
| OUTPB over OUTPA, outputs held, Q code 18    | 1.9972 | 1.9991   | fs, high R and C, −40 C, 1.62 V  |
|                                              |        |          | (least)                          |
+----------------------------------------------+--------+----------+----------------------------------+
| B held                                       | 1.973  | 1.994    | sf, low R and C, 85 C, 1.62 V    |
|                                              |        |          | (least)                          |
+----------------------------------------------+--------+----------+----------------------------------+
| Start-up, either ramp (us)                   | 0      | 36.1     | sf, low R and C, −40 C, 1.62 V,  |
|                                              |        |          | 1 ms ramp                        |
+----------------------------------------------+--------+----------+----------------------------------+

Q after both trims stays inside the design target of 3.6 to 4.4 at every
crossing, OUTPB over OUTPA inside 2 ± 0.3%, and no code clamps. The Q word
takes codes 16 to 28, the highest at the hot, low-resistance crossings where
IBIAS reaches 2.2 uA. The host does not trim again on a change of supply.
With both codes held, Q moves by at most 0.8% between 1.62 V and 1.98 V at
tt, ss_cold, ss_hot and ff_cold, and by 10.3% at ss_hot_lowrc, where the
amp source's cascode keeps 21 mV of margin at 1.62 V (trim with held codes;
listed in signoff/pending).

Q under mismatch after both trims and the damping at the top Q code are
run by `make q-mismatch` (20 fixed-seed draws at extreme crossings, too
long for CI). Its figures are listed in the table below, from the run on
commit b7488ac (SIGNOFF PASS).

+--------------------------------------------------+-------------+-----------+--------------------+
| Figure (20 draws each)                           | Least       | Greatest  | Q codes            |
+==================================================+=============+===========+====================+
| Q after both trims, sf, low R and C, 85 C,       | 3.910       | 4.078     | 21 to 29           |
| 1.98 V, 10 Mohm and 1 Gohm                       |             |           |                    |
+--------------------------------------------------+-------------+-----------+--------------------+
| Q after both trims, sf, high R and C, −40 C,     | 3.910       | 4.073     | 9 to 19            |
| 1.62 V, 10 Mohm and 1 Gohm                       |             |           |                    |
+--------------------------------------------------+-------------+-----------+--------------------+
| Q after both trims, ss_cold, 10 Mohm and 1 Gohm  | 3.897       | 4.092     | 10 to 20           |
+--------------------------------------------------+-------------+-----------+--------------------+
| Q after both trims, ss_hot_lowrc, 10 Mohm and    | 3.929       | 4.076     | 23 to 30           |
| 1 Gohm                                           |             |           |                    |
+--------------------------------------------------+-------------+-----------+--------------------+
| Step decay at Q code 31, codes 0 and 31, 10 nA   |             | 0.704     |                    |
| from 1 Gohm, sf, high R and C, −40 C, 1.62 and   |             |           |                    |
| 1.98 V                                           |             |           |                    |
+--------------------------------------------------+-------------+-----------+--------------------+

The whole of R1 (Q code 31) is set so that a part with a +3.3σ pair at the
least damped crossing keeps positive damping with a 1 Gohm source, and the
lowest-Q corner, ss_hot_lowrc, takes Q code 28 (design note 42). The model
prints the 3-sigma spread of Q at each corner without the Q trim and after
both trims (section 6).

THD at each corner's trimmed codes is listed in the table below, from the
thd bench and from the model, in the runs of the table above. At
ss_hot_lowrc the bench's input scaling leaves the OUTPA peak outside 3% of
0.4·IBIAS, because the section compresses where `in` nears 1.05 V and the
array switches lose their drive, so it gives no value. The model leaves out
the outputs' own swings, their sources' compliance and the array switches,
so it reads under the bench at ss_hot and ss_hot_lowrc.

+----------------+------------+-------------------+-------------------+
| Corner         | Bench (%)  | Model, amp and in | Model, amp alone  |
|                |            | (%)               | (%)               |
+================+============+===================+===================+
| tt             | 0.83       | 0.74              | 0.76              |
+----------------+------------+-------------------+-------------------+
| ss_cold        | 0.93       | 0.82              | 0.83              |
+----------------+------------+-------------------+-------------------+
| ss_hot         | 1.23       | 0.74              | 0.73              |
+----------------+------------+-------------------+-------------------+
| ff_cold        | 0.85       | 0.79              | 0.80              |
+----------------+------------+-------------------+-------------------+
| ss_hot_lowrc   | no value   | 0.39              | 0.69              |
+----------------+------------+-------------------+-------------------+

The specification holds THD at tt only (1% at most), where the bench
meets it.

4 Typical curves
================

Each curve below names its corner and view. The four section curves are
written by `make plots` (scripts/plot_curves.py) at tt and Q code 18 with
every block as its schematic, including the core and the bias, on commit
b7488ac; Q against code and corner at Q code 18 is written by `make
model` (scripts/model_report.py) from the committed corner files of the
same commit.

.. figure:: response_tt.png

   OUTPA and OUTM current gain at codes 0, 12 and 31, tt, schematic.

.. figure:: model_q.png

   Q against code at the five corners at Q code 18, from the model; the
   dots mark each corner's f0 trim at that Q code.

.. figure:: q_source_tt.png

   Q against source resistance at code 12, 30 fF, tt, schematic. R1 is
   centred with 10 Mohm; a 1 Gohm source raises Q by about 12%.

.. figure:: step_tt.png

   OUTPA after a 100 nA input step at code 12, tt, schematic.

.. figure:: startup_tt.png

   Supply current after a 1 us supply ramp, code 12, tt, schematic.

5 Trim
======

The host runs two trims, f0 first. With the Q word at code 18 it measures
f0 at capacitor codes 8 and 24, fits 1/f0 = a + b·code, which is exact for
C = C0 + code·ΔC, and picks the code nearest 100 kHz, clamped to 0 to 31. A
step is 1.8% to 3.8% of f0, so the nearest code lands within 1.9%. The
arrays span 2.2:1 against an R·C spread of 0.705 to 1.365 of nominal over
the kit's corners. The fixed part of 24 LSB leaves two codes at the high-f0
end, and the tt point sits at code 12.

At that capacitor code the host then measures f0 and Q, from the peak and
the two −3 dB points, at Q codes 8 and 24. The damping 1/(2π·f0·Q) and
1/f0² are both linear in R1, and so in the Q code, so two lines through the
probes predict f0 and Q at every Q code, and the host takes the code whose
predicted Q lies nearest 4, clamped to 0 to 31. A fit whose Q does not rise
by at least 1% a code is refused, because it cannot come from a working
word. The Q word moves f0 by about 19% over its 32 codes (qword at tt), so
the host scales both f0 probes by the ratio that the lines predict between
Q code 18 and the picked code, and picks the capacitor code again. It then measures
the section at both codes. Where the next Q code, with the measured Q scaled
by the fit's step, lies nearer 4, the host moves the Q code by one and picks
the capacitor code for it once more.

The host trims again after a change of temperature of 20 K. At held codes
f0 falls by up to 0.09%/K on heating (between 56 and 85 C) and rises by up
to 0.05%/K on cooling (between 0 and 27 C): trimmed at tt and 27 C (codes
12 and 19, 100.94 kHz) and held, f0 is 103.35, 102.19, 99.08 and 96.49 kHz
at −40, 0, 56 and 85 C (trim bench with held codes at tt, on 3406ae8).
With the trim's residual of up to 1.9%, a change of 20 K keeps f0 within
96 to 104 kHz. Q at the held codes stays within 3.88 to 4.09 over the same
range.

The trim bench and the model run both procedures. The bench prints both
codes, both clamps, the predicted f0 ratio and whether the final check moved
the Q code, and every Q and f0 row reads the section after both trims.

6 Model
=======

pisplit/model.py is a two-node model of the section, fitted at each corner to
block simulations that the model bench (benches/model.py) makes on the same
netlists and corner as the rest of the sign-off. The bench writes one corner
file per corner; `make corner-files` copies them to tests/cases/, and
`make model` runs the model alone from those files. Its equations are:

- KCL at `in`: (Ys + Y1 + Yb + sCwi + sC1 + y11)·v_in + (y12 − B·Ya)·v_amp = i_s,
  with i_s the source's short-circuit current.
- KCL at `amp`: y12·v_in + (y22 + sCwa + Ya)·v_amp = 0.
- Ys = 1/Rs + sCs, Y1 = 1/R1 + sC_R1, Yb = g_OUTPB + sC_in (OUTPB's output
  conductance beside R1), Ya = 1/R2 + sC_amp with R2 = 2/gm of the core unit.
- C1 = C1,0 + code·ΔC1 and C2 = C2,0 + code·ΔC2, with C2's bottom-plate
  terms at `in` and `amp`, each an offset and a step.
- B = B0/(1 + jf/f_B), A = A0/(1 + jf/f_A), from tail and output conductance.
- i_OUTPA = A·Ya·v_amp; f0 and Q come from the peak and the half-power points
  of the magnitude of i_OUTPA over i_s.
- R1 against the Q code: R1's admittance at every one of the 32 Q codes at
  100 kHz, from R1 on its held node and the vret follower. At a Q code the
  fitted R1 is scaled by R1 there over R1 at Q code 18, and C_R1 moves by
  the change of R1's capacitance.
- THD: v(amp) = v0 + R·i + k2·i² + k3·i³ fitted over the signal's swing, with
  k2·I²/2 at 2f0 and k3·I³/4 at 3f0 carried to OUTPA as voltages in series
  with R2, and the same for the current into `in` against v(in) with OUTPB
  and its source. OUTPA's and OUTM's own swings, their sources' compliance
  and the array switches are outside the model, so it reads low where those
  bind (ss_hot, ss_hot_lowrc). Its figure is printed as thd_pct, with the
  amp curve alone as thd_amp_pct.
- Noise: 4kT(1/Rs + 1/R1), the equivalent currents at `in` and `amp`, and
  OUTPA's own source noise, each referred to the input, from `.noise` at
  100 kHz.
- Q budget: for each device (a one-sigma threshold step), each resistor group
  and each capacitor array, ΔQ/Q from the fitted model with that block's
  change; groups add in quadrature.

The model runs both trims of section 5 on itself, f0 and then Q, and the
bench then simulates the section at the model's two codes on transistors.
The bench also prints Q's sensitivity to B (q_per_b, d ln Q / d ln B), the
3-sigma spread of Q without the Q trim (q_spread_3sigma_pct, the
specification's stretch row) and after both trims
(q_spread_trimmed_3sigma_pct, 200 fixed-seed draws of the one-sigma steps,
each trimmed). Model against transistors on the
trimmed f0 is the row model_f0_agreement (2% at most). The same fit predicts
what the sign-off's corners cannot run: res and cap at opposite corners, at
−40 and 85 C and 1.62 and 1.98 V, from block simulations under the res
corner's and the cap corner's models.

7 Layout
========

The core and the bias are drawn by Magic Tcl scripts (layout/), checked by
their own configurations (signoff/pisplit_core.toml and
signoff/pisplit_bias.toml: DRC in the kit's KLayout deck and in Magic, LVS
with netgen, extraction), and the section is simulated on their extracted
netlists. The pictures are written by `make layout-png`
(scripts/plot_layout.py). The drawn blocks are listed in the table below.

+--------------+-----------------+------------+-------------------------------------------------+
| Cell         | Size (um)       | Wiring (fF)| Arrangement                                     |
+==============+=================+============+=================================================+
| pisplit_core | 100.2 × 25.1    | 139        | Pair row of twelve half-units, each device's    |
|              |                 |            | halves mirrored about the centre, a dummy at    |
|              |                 |            | each end; a cascode row above it in the same    |
|              |                 |            | order of W 10 / L 1 halves, one over each pair  |
|              |                 |            | half-unit, vcasn poly bus, tap ring             |
+--------------+-----------------+------------+-------------------------------------------------+
| pisplit_bias | 229.7 × 62.5    | 900        | Fifteen nMOS columns with the 1x strings in     |
|              |                 |            | columns 2, 7 and 12, five pMOS strings a side   |
|              |                 |            | about a middle dummy column (ABBAA, dummy,      |
|              |                 |            | BBABA), R_B and RC in one row of 131 units with |
|              |                 |            | dummy ends, twelve L 1 cascode fingers,         |
|              |                 |            | start-up and cascode-gate branch, tap rings     |
+--------------+-----------------+------------+-------------------------------------------------+

.. figure:: pisplit_core.png

   pisplit_core.

.. figure:: pisplit_bias.png

   pisplit_bias.

8 Changes from the 90 nm design
===============================

The published amplifier runs at 1.2 V (±0.6 V) in a 90 nm process with simple
current sources. Three things had to change in the move to SKY130 at 1.62 to
1.98 V.

8.1 Threshold and headroom
--------------------------

The published core needs the pair's VGS and the saturation voltages of its
sources between the rails, and its 4·IBIAS source adds one VDS,SAT over a
simple mirror (its section 4); it runs on ±0.6 V. In SKY130 the pair's VGS
(L = 6 um, held near gm/ID 9 for THD) is 0.81 to 0.90 V over the five
corners (amp less tail, core bench), and every source is cascoded
(section 8.2), which costs a second VDS,SAT. At 1.62 V the
chain from vdd to vss is therefore the amp source (two devices), the pair's
VGS, and the cascoded 6·IBIAS tail (two devices), and the levels are set so
that each keeps a margin at the worst corner. The levels are listed in the
table below (core bench, same runs as section 3).

+-------------------+-------+---------+--------+---------+--------------+-----------------------------------------+
| Node              | tt    | ss_cold | ss_hot | ff_cold | ss_hot_lowrc | Set by                                  |
+===================+=======+=========+========+=========+==============+=========================================+
| tail (V)          | 0.287 | 0.258   | 0.269  | 0.279   | 0.286        | vref less the VGS of M2                 |
+-------------------+-------+---------+--------+---------+--------------+-----------------------------------------+
| in (V)            | 0.712 | 0.615   | 0.741  | 0.650   | 0.832        | vret follower, 30 units above vref      |
+-------------------+-------+---------+--------+---------+--------------+-----------------------------------------+
| amp (V)           | 1.105 | 1.085   | 1.093  | 1.090   | 1.192        | the pair's VGS above the tail           |
+-------------------+-------+---------+--------+---------+--------------+-----------------------------------------+
| vdd less amp (V)  | 0.695 | 0.535   | 0.527  | 0.890   | 0.428        | headroom of the cascoded IBIAS source   |
+-------------------+-------+---------+--------+---------+--------------+-----------------------------------------+
| outpa (V)         | 0.905 | 0.888   | 0.947  | 0.865   | 1.090        | the next-stage load                     |
+-------------------+-------+---------+--------+---------+--------------+-----------------------------------------+
| Least VDS less    | 0.021 | 0.019   | 0.022  | 0.020   | 0.021        | the tail and its reference, core bench  |
| VDSAT, sources (V)|       |         |        |         |              |                                         |
+-------------------+-------+---------+--------+---------+--------------+-----------------------------------------+

`in` sits 0.36 to 0.55 V above the tail, which keeps M2B out of its low-VDS
region and leaves the C2 switches, which sit on the `in` side, enough gate
drive at ss_cold. The least margin of the bias devices is 7 mV at
ss_hot_lowrc (the bias core's 2x cascode, bias_margins bench on the
schematic bias), and the cascode-gate sink there runs 0.14 V into triode,
where it only lowers the current of the vcasp diode. From 1.62 V to 1.98 V at
tt IBIAS moves by 0.11% and `in` by 0.8 mV (core bench, an earlier revision
with the bias as a schematic), because every device whose drain would
follow the supply is cascoded.

8.2 Output resistance of the bias sources
-----------------------------------------

The published core's outputs have about the output resistance of a simple
current mirror (its section 3), and its sources are single devices. In the
biquad OUTPB's output conductance sits at `in` beside R1: it is an R1 term,
on which Q moves 3.5 times as fast, not a B term (14 times). With a
single-device source its conductance would be a sizeable part of 1/R1 and
would move with the corner. Here every IBIAS source is a cascoded composite
of the bias core's pMOS unit, so OUTPB's conductance is 0.08% to 0.12% of
1/R1 over the five corners (core bench), and R1 is centred with it included.
Its spread over the corners moves R1 by ±0.02%. The tail is a cascoded
6·IBIAS sink at 0.25 V or more, so that its conductance pulls B down by
0.4% to 1.1% (B 1.978 to 1.993 held), which the Q word takes up.

8.3 Temperature drift of R2
---------------------------

R2 = 2/gm. With IBIAS held constant over temperature, gm of a square-law
device follows the square root of the mobility, which falls roughly as
T^−1.5, so R2 would rise by about 38% from −40 to 85 C while res_high_po
rises by about 6% (an estimate from the square law, not simulated). R1/R2,
and Q with it, would then move far outside the specification's window. The
bias is therefore a constant-gm beta multiplier whose R_B is a string of the
same res_high_po unit as R1, so gm·R_B is nearly constant and R2 follows R_B,
and the bias nMOS run at the core unit's density (4/3 of it) so that the core
unit's gm tracks the bias core's. The figures at the two ss corners, which
differ only in temperature, are listed in the table below.

+------------------------------+----------------+---------------+--------+------------------------------+
| Quantity                     | ss_cold, −40 C | ss_hot, 85 C  | Change | Source                       |
+==============================+================+===============+========+==============================+
| R_B (kohm)                   | 25.42          | 26.80         | +5.4%  | bias_margins, schematic bias |
+------------------------------+----------------+---------------+--------+------------------------------+
| gm·R_B of the bias core's 1x | 0.4766         | 0.4710        | −1.2%  | bias_margins, schematic bias |
| side                         |                |               |        |                              |
+------------------------------+----------------+---------------+--------+------------------------------+
| R2 (kohm)                    | 189.6          | 198.3         | +4.6%  | model, extracted core, bias  |
+------------------------------+----------------+---------------+--------+------------------------------+
| R1 at Q code 18 (kohm)       | 369.7          | 393.3         | +6.4%  | model                        |
+------------------------------+----------------+---------------+--------+------------------------------+
| R1/R2                        | 1.950          | 1.984         | +1.7%  | model                        |
+------------------------------+----------------+---------------+--------+------------------------------+

R1/R2 moves 1.7% over the temperature range, which moves Q by about 6%,
and the host's two trims take up that and the drift of f0. gm·R_B falls as
the inversion level rises, so R1/R2 drifts with IBIAS itself: at
ss_hot_lowrc (IBIAS 2.2 uA) it is 1.939 against 1.957 at tt (model, same
runs as section 3). The bias_margins figures come from `signoff sim
signoff/pisplit_core.toml bias_margins` at the five corners on commit
25bb30b.

9 Open items
============

The items that are open are listed in signoff/pending, which CI prints.
They are:

- The 3-sigma Q spread without the Q trim (stretch row, 15%) is missed. The
  pair sets the floor, and a pair unit of twice the area takes the OUTM
  bandwidth under 5 MHz at ss_hot. The Q trim takes the spread out for the
  host.
- B held within 0.5% of 2 is missed at the hot crossings (1.973), which the
  Q word takes up.
- The sources and the tail keep less than 50 mV of margin beyond the signal
  swing at ss_hot_lowrc, and there Q at held codes moves by 10.3% from
  1.62 V to 1.98 V.
- OUTPA THD is over 1% at ss_hot and gives no value at ss_hot_lowrc at the
  trimmed codes (the specification holds THD at tt).
- The crossing sweep and the sweep under mismatch run outside CI.
- pisplit_sources, R1 with the Q word and the arrays are not drawn, the whole
  section is not assembled in layout, the views a user integrates are not
  built, and the fourth-order mode is not designed.
