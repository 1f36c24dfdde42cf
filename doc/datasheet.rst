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
levels. A static 4-bit Q word steers a binary number of single-finger
cascodes, out of the 172 that carry M2A's current, between `outpa` and `in`,
so B moves in steps of about 0.29% and Q in steps of about 4% of itself. The
host trims f0 first and then Q, in the same two-point way.

The section is built of seven cells, listed in the table below.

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
|                 | each with its own cascode at vcasn (M1A a cascoded diode)    |           |
+-----------------+--------------------------------------------------------------+-----------+
| pisplit_qtrim   | The Q word: 171 of M2A's and 43 of M2B's cascode fingers,    | schematic |
|                 | 15 of them steered by qtrim3 to qtrim0, a DC pool that       |           |
|                 | holds the current drawn from `in`, switches and inverters    |           |
+-----------------+--------------------------------------------------------------+-----------+
| pisplit_r1      | R1, 128 res_high_po units of W 0.69 um and L 4.7 um          | schematic |
+-----------------+--------------------------------------------------------------+-----------+
| pisplit_c1,     | 5-bit arrays of one cap_mim_m3_1 unit (3.52 um), 4 units per | schematic |
| pisplit_c2      | LSB in C1 and 7 in C2, a fixed part of 24 LSB and 24 more C2 |           |
|                 | units, nfet_01v8 switches on the `in` side                   |           |
+-----------------+--------------------------------------------------------------+-----------+

2 Ports
=======

The ports are listed in the table below. Every figure of section 3 holds for
the source and loads in the last column, because the testbenches are built on
them.

+----------------+-----------+-------------------------+--------------------------------------------+
| Port           | Direction | DC level                | Function and conditions                    |
+================+===========+=========================+============================================+
| vdd, vss       | supply    | 1.62 to 1.98 V          | Supply and ground                          |
+----------------+-----------+-------------------------+--------------------------------------------+
| in             | input     | vret, 0.61 to 0.81 V    | Signal current from a source of 10 Mohm or |
|                |           |                         | more and 30 fF (100 fF at most). R1 is     |
|                |           |                         | centred on 10 Mohm; Q rises toward an open |
|                |           |                         | source (section 4)                         |
+----------------+-----------+-------------------------+--------------------------------------------+
| outpa          | output    | 0.86 to 1.08 V          | +7 centre-band current on IBIAS of DC.     |
|                |           |                         | Load: one diode-connected nfet_01v8 of     |
|                |           |                         | W 0.5 um and L 5 um per IBIAS, holding     |
|                |           |                         | OUTPA at 0.75 V or more                    |
+----------------+-----------+-------------------------+--------------------------------------------+
| outm           | output    | 0.87 to 1.09 V          | −14 centre-band current on 2·IBIAS of DC.  |
|                |           |                         | Load: two such devices in parallel         |
+----------------+-----------+-------------------------+--------------------------------------------+
| trim4 to trim0 | input     | 0 or vdd, static        | Capacitor code, trim4 the MSB. Code 0      |
|                |           |                         | gives the highest f0                       |
+----------------+-----------+-------------------------+--------------------------------------------+
| qtrim3 to      | input     | 0 or vdd, static        | Q code, qtrim3 the MSB. Code 8 is the      |
| qtrim0         |           |                         | design B of 2, and a higher code gives a   |
|                |           |                         | higher Q, about 4% a step near Q = 4       |
+----------------+-----------+-------------------------+--------------------------------------------+

A short, wide next-stage diode (W 5 um, L 0.5 um) pulls OUTPA and OUTM down
to the tail level and takes the pair out of saturation; with it the trimmed
Q fell to 2.62 at tt on an earlier revision (trim bench, load swapped,
outside CI).

3 Electrical characteristics
============================

The table below holds the figures of `bash .ci/run` on commit 8106772
where a row's last column names that commit, with the core and the bias
extracted. Rows that name no commit come from the CI run on 25bb30b, the
revision before the pair's cascodes, the Q word and the K = 4 bias, and
rows that name 1e79092 from the Q word's design runs with every block a
schematic. The core and the bias are
their extracted layouts (Magic, capacitance only) unless a row says
schematic; the sources, the Q word, R1 and
the arrays are schematics with junction areas and estimated wire loads. The
sign-off prints such rows as "on the schematic" because part of the section
is a schematic. Rows marked "model" come from pisplit/model.py fitted to the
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
     - 99.50
     - 101.50
     - 101.31
     - 99.72
     - 100.28
     - trim, both trims (8106772)
   * - Trimmed code (none clamped)
     - 0 to 31
     - 11, Q code 5
     - 2, Q code 5
     - 0, Q code 3
     - 26, Q code 8
     - 22, Q code 13
     - trim (8106772)
   * - Q at the trimmed code
     - 3.0 to 5.5
     - 3.94
     - 4.05
     - 3.97
     - 4.05
     - 4.01
     - trim, both trims (8106772)
   * - Centre-band gain, OUTPA over the source's short-circuit current
     -
     - 6.49
     - 6.58
     - 6.46
     - 6.63
     - 6.05
     - trim (8106772)
   * - Q with 100 fF at in
     - 3.0 to 5.5
     - 4.04
     - 3.97
     - 4.02
     - 4.03
     - 3.98
     - trim, both trims again (8106772)
   * - Q with a 1 Gohm source
     - 3.0 to 5.5
     - 4.41
     - 4.61
     - 4.53
     - 4.46
     - 4.44
     - trim, at the codes picked with 10 Mohm (8106772)
   * - Q over the 32 codes, largest deviation from code 12 (%)
     - 5
     - 2.27
     - 2.98
     - 1.46
     - 1.84
     - 3.83
     - qcodes (8106772)
   * - Step decay, worst of the 32 codes (30 fF; 100 fF is lower)
     - 0.9
     - 0.053
     - 0.127
     - 0.120
     - 0.013
     - 0.010
     - step
   * - Step decay, codes 0 and 31, 20 mismatch draws
     - 0.9
     - 0.084
     -
     -
     -
     -
     - step_ends
   * - σ/mean of Q over 20 draws, code 0 and code 31 (%)
     - 7.5, target
     - 8.4, 9.0
     -
     -
     -
     -
     - step_ends (missed)
   * - OUTPB over OUTPA, both outputs held
     - 1.98 to 2.02
     - 2.001
     - 1.987
     - 2.009
     - 1.986
     - 2.014
     - core, Q code 8 (8106772)
   * - B, OUTPB over the current into amp, held and into R1
     -
     - 1.994
     - 1.989
     - 1.993
     - 1.990
     - 1.985
     - core, held, Q code 8, schematic (1e79092)
   * - OUTPB's output conductance times R1
     -
     - 0.022
     - 0.016
     - 0.025
     - 0.019
     - 0.042
     - core, Q code 8, schematic (1e79092)
   * - OUTM bandwidth (MHz)
     - 5 at ss_hot
     - 7.20
     - 6.37
     - 6.21
     - 8.48
     - 7.08
     - core (8106772)
   * - OUTPA and OUTM DC level (V)
     - 0.75
     - 0.90, 0.90
     - 0.88, 0.89
     - 0.94, 0.94
     - 0.86, 0.87
     - 1.08, 1.09
     - core
   * - IBIAS (uA)
     -
     - 1.29
     - 0.89
     - 1.29
     - 1.24
     - 2.23
     - core (8106772)
   * - OUTPA THD at f0, 0.4·IBIAS peak (%)
     - 1 at tt
     - 1.76
     - 1.56
     - 2.02
     - 1.37
     -
     - thd, missed at tt (8106772)
   * - Supply current (uA)
     - 40 at tt
     - 28.8
     - 17.1
     - 24.8
     - 24.2
     - 42.0
     - supply at tt (8106772); startup's forced-on point elsewhere (25bb30b)
   * - Start-up after a 1 us ramp (us)
     - 50
     - 5.30
     - 6.30
     - 6.27
     - 4.41
     - 5.10
     - startup
   * - Start-up after a 1 ms ramp (us)
     - 50
     - 0
     - 0
     - 0
     - 0
     - 31.1
     - startup
   * - vret follower step decay
     - 0.9
     - 0.014
     - 0.007
     - 0.022
     - 0.009
     - 0.023
     - vret_step (8106772)
   * - Switch R_on·C, worst segment (ns)
     - 3
     - 0.12
     - 0.29
     - 0.74
     - 0.04
     - 2.09
     - switches (8106772)
   * - Input noise at 100 kHz (pA/√Hz)
     - 5, stretch
     - 3.41
     - 2.81
     - 3.41
     - 3.42
     - 4.66
     - noise (8106772)
   * - Model against transistors on the trimmed f0 (%)
     - 2
     - 0.30
     - 0.60
     - 0.48
     - 0.23
     - 0.29
     - model (8106772)
   * - Model against transistors on the trimmed Q (%)
     -
     - 5.31
     - 6.19
     - 6.38
     - 4.98
     - 4.65
     - model (8106772)
   * - 3-sigma Q spread under mismatch (%)
     - 15, stretch
     - 20.3
     - 29.5
     - 18.2
     - 24.6
     - 7.6
     - model, missed (8106772)
   * - OUTPA THD at f0, 0.4·IBIAS peak (%)
     -
     - 6.11
     - 0.82
     - 10.11
     - 2.18
     - 33.27
     - model (8106772)
   * - Input noise at 100 kHz (pA/√Hz)
     -
     - 3.12
     - 2.48
     - 3.15
     - 3.02
     - 4.33
     - model (8106772)
   * - Trimmed Q with res and cap at opposite corners, least and greatest
     -
     - 3.93, 4.06
     - 3.96, 4.05
     - 3.96, 4.05
     - 3.94, 4.07
     - 3.96, 4.05
     - model (8106772)

The step decay is the peak deviation of the OUTPA current 70 to 100 us after
an input step over that 10 to 40 us after it. The supply current over 40 uA
at ss_hot_lowrc is outside the specification's condition (typical corner);
it follows IBIAS, which is 2.2 uA there.

The model's noise misses the vret follower's noise, which reaches `in`
through R1, so it reads under the noise bench. Its Q error is the loaded
Q at the model's codes against the section's, before the Q trim closes it.
The res-against-cap rows come from each corner's model bench, which
predicts the eight crossings of its own process (res high with cap low and
the reverse, at −40 and 85 C, 1.62 and 1.98 V) after both trims.

The crossing sweep (sweeps/crossings.toml) runs the trim, startup and core
benches at every combination of the five MOS corners, res and cap together
low, typical or high, −40 and 85 C, and 1.62 and 1.98 V. Its figures are
summarised in the table below, from the CI run on b03e202, where the arrays
had 7 fixed C2 units and R1 136 units. The sweep has not run since the
arrays took 24 fixed C2 units and R1 128 units (design notes 35 and 39).

+----------------------------------------------+--------+----------+----------------------------------+
| Figure (60 crossings)                        | Least  | Greatest | Where                            |
+==============================================+========+==========+==================================+
| f0 after both trims (kHz)                    | 98.78  | 101.55   | sf, high R and C, 85 C, 1.62 V;  |
|                                              |        |          | ff, high R and C, 85 C, 1.98 V   |
+----------------------------------------------+--------+----------+----------------------------------+
| Q after both trims (limit 3.0 to 5.5)        | 3.932  | 4.073    | sf, high R and C, 85 C, 1.62 V;  |
|                                              |        |          | ss, low R and C, 85 C, 1.62 V    |
+----------------------------------------------+--------+----------+----------------------------------+
| Change of Q from 1.62 V to 1.98 V (%)        |        | 3.22     | tt, typical R and C, −40 C       |
+----------------------------------------------+--------+----------+----------------------------------+
| OUTPB over OUTPA, outputs held, Q code 8     | 1.983  | 2.015    | ff, high R and C, −40 C, 1.62 V; |
|                                              |        |          | ss, low R and C, 85 C, 1.98 V    |
+----------------------------------------------+--------+----------+----------------------------------+
| Start-up, either ramp (us)                   | 0      | 35.9     | sf, low R and C, −40 C, 1.62 V,  |
|                                              |        |          | 1 ms ramp                        |
+----------------------------------------------+--------+----------+----------------------------------+

Q after both trims stays inside the design target of 3.6 to 4.4 at every
crossing, and no code clamps. The Q word takes codes 6 to 14, the highest
at the hot, low-resistance crossings where IBIAS reaches 2.2 uA. The change
of Q with the supply is a change of Q code between the two supplies, within
one step of the word. Two crossings (ff, high R and C, 85 C) take capacitor
code 0 without clamping, so the high-f0 end has no code to spare there.

Q under mismatch after both trims is run by `make q-mismatch` (20
fixed-seed draws at four extreme crossings with 10 Mohm and 1 Gohm sources,
too long for CI). One crossing has been run over the draws, with the result
in the table below; the figures without the Q trim are Q at Q code 8 from
the fit of the two Q probes.

+------------------------------+--------+-------+-----------+------------+
| sf, high R and C, −40 C,     | Mean   | σ/mean| Least     | Greatest   |
| 1.62 V, 20 draws             |        | (%)   |           |            |
+==============================+========+=======+===========+============+
| 10 Mohm, Q code 8            | 4.375  | 8.8   | 3.693     | 4.915      |
+------------------------------+--------+-------+-----------+------------+
| 10 Mohm, both trims          | 3.985  | 1.2   | 3.925     | 4.061      |
+------------------------------+--------+-------+-----------+------------+
| 1 Gohm, Q code 8             | 5.022  | 10.4  | 4.108     | 5.741      |
+------------------------------+--------+-------+-----------+------------+
| 1 Gohm, both trims           | 3.986  | 1.2   | 3.912     | 4.074      |
+------------------------------+--------+-------+-----------+------------+

These come from the trim bench with 20 samples in the crossing
configuration (`signoff sim`, the circuit of b03e202, before the 24 fixed
C2 units and R1 at 128 units). The model prints the
3-sigma spread of Q at each corner without the Q trim and after both trims
(section 6).

THD at each corner's trimmed codes is listed in the table below, from the
thd bench and from the model, in the CI run on 8106772. At ss_hot_lowrc the
bench's input scaling left the OUTPA peak outside 3% of 0.4·IBIAS, so it
gave no value. The model's figure with the curve of `in` reads far above
the bench at tt and the hot corners, and its amp curve alone reads under
0.8% at every corner, so the model does not yet describe the distortion
that the bench sees.

+----------------+------------+-------------------+-------------------+
| Corner         | Bench (%)  | Model, amp and in | Model, amp alone  |
|                |            | (%)               | (%)               |
+================+============+===================+===================+
| tt             | 1.76       | 6.11              | 0.72              |
+----------------+------------+-------------------+-------------------+
| ss_cold        | 1.56       | 0.82              | 0.78              |
+----------------+------------+-------------------+-------------------+
| ss_hot         | 2.02       | 10.11             | 0.69              |
+----------------+------------+-------------------+-------------------+
| ff_cold        | 1.37       | 2.18              | 0.76              |
+----------------+------------+-------------------+-------------------+
| ss_hot_lowrc   | no value   | 33.27             | 0.71              |
+----------------+------------+-------------------+-------------------+

The specification holds THD at tt only (1% at most), where the bench misses
it (signoff/pending, design note 38).

4 Typical curves
================

Each curve below names its corner and view. The four section curves are
written by `make plots` (scripts/plot_curves.py) at tt with every block as
its schematic, including the core and the bias, on commit 25bb30b; Q against
code and corner is written by `make model`
(scripts/model_report.py) from the committed corner files.

.. figure:: response_tt.png

   OUTPA and OUTM current gain at codes 0, 12 and 31, tt, schematic.

.. figure:: model_q.png

   Q against code at the five corners, from the model; the dots mark each
   corner's trimmed code.

.. figure:: q_source_tt.png

   Q against source resistance at code 12, 30 fF, tt, schematic. R1 is
   centred with 10 Mohm; an open source raises Q by about 13%.

.. figure:: step_tt.png

   OUTPA after a 100 nA input step at code 12, tt, schematic.

.. figure:: startup_tt.png

   Supply current after a 1 us supply ramp, code 12, tt, schematic.

5 Trim
======

The host runs two trims, f0 first. With the Q word at code 8 it measures
f0 at capacitor codes 8 and 24, fits 1/f0 = a + b·code, which is exact for
C = C0 + code·ΔC, and picks the code nearest 100 kHz, clamped to 0 to 31. A
step is 1.8% to 3.8% of f0, so the nearest code lands within 1.9%. The
arrays span 2.2:1 against an R·C spread of 0.705 to 1.365 of nominal over
the kit's corners. The fixed part of 24 LSB leaves two codes at the high-f0
end, and the tt point sits at code 11.

At that capacitor code the host then measures Q, from the peak and the two
−3 dB points, at Q codes 4 and 12. The damping is linear in B and B is
linear in the Q code, so it fits 1/Q = a + b·code and picks the code
nearest Q = 4, clamped to 0 to 15. A fit whose Q does not rise by at least
1% a code is refused, because it cannot come from a working word. If the Q
code moved f0 by more than half a capacitor step, the capacitor code is
picked again. The Q word moves f0 by 0.2% to 0.46% over its 16 codes and
`in` by at most 2.3 mV (qword bench, schematic Q word), far inside half a
step, so the second pick has not been needed at any corner run.

The trim bench and the model run both procedures. The bench prints both
codes, both clamps and whether f0 was picked again, and every Q and f0 row
reads the section after both trims.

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
- B against the Q code: B and OUTPB's admittance at `in` from the held core
  at every one of the 16 Q codes at 100 kHz.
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
| pisplit_core | 100.2 × 25.1    | 105        | Pair row of twelve half-units, each device's    |
|              |                 |            | halves mirrored about the centre, a dummy at    |
|              |                 |            | each end; a cascode row above it in the same    |
|              |                 |            | order (M1A and M1B W 10 / L 1 halves, one       |
|              |                 |            | finger each of M2A's and M2B's cascodes,        |
|              |                 |            | mirrored dummies), vcasn poly bus, tap ring     |
+--------------+-----------------+------------+-------------------------------------------------+
| pisplit_bias | 229.7 × 62.5    | 900        | Fifteen nMOS columns with the 1x strings in     |
|              |                 |            | columns 2, 7 and 12, five pMOS strings a side   |
|              |                 |            | about a middle dummy column (ABBAA, dummy,      |
|              |                 |            | BBABA), R_B and RC in one row of 131 units with |
|              |                 |            | dummy ends, twelve L 1 cascode fingers,         |
|              |                 |            | start-up and cascode-gate branch, tap rings     |
+--------------+-----------------+------------+-------------------------------------------------+

The Q word's block, pisplit_qtrim, is not drawn yet, so the sizes above
leave out the 171 and 43 cascode fingers that it holds.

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
table below (core bench, same run as section 3).

+-------------------+-------+---------+--------+---------+--------------+-----------------------------------------+
| Node              | tt    | ss_cold | ss_hot | ff_cold | ss_hot_lowrc | Set by                                  |
+===================+=======+=========+========+=========+==============+=========================================+
| tail (V)          | 0.271 | 0.255   | 0.245  | 0.276   | 0.261        | vref less the VGS of M2                 |
+-------------------+-------+---------+--------+---------+--------------+-----------------------------------------+
| in (V)            | 0.689 | 0.606   | 0.709  | 0.643   | 0.806        | vret follower, 30 units above vref      |
+-------------------+-------+---------+--------+---------+--------------+-----------------------------------------+
| amp (V)           | 1.082 | 1.078   | 1.060  | 1.083   | 1.156        | the pair's VGS above the tail           |
+-------------------+-------+---------+--------+---------+--------------+-----------------------------------------+
| vdd less amp (V)  | 0.718 | 0.542   | 0.560  | 0.897   | 0.464        | headroom of the cascoded IBIAS source   |
+-------------------+-------+---------+--------+---------+--------------+-----------------------------------------+
| outpa (V)         | 0.901 | 0.884   | 0.941  | 0.862   | 1.084        | the next-stage load                     |
+-------------------+-------+---------+--------+---------+--------------+-----------------------------------------+
| Least VDS less    | 0.021 | 0.019   | 0.020  | 0.020   | 0.034        | the tail and its reference, core bench  |
| VDSAT, sources (V)|       |         |        |         |              |                                         |
+-------------------+-------+---------+--------+---------+--------------+-----------------------------------------+

`in` sits 0.35 to 0.55 V above the tail, which keeps M2B out of its low-VDS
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
of the bias core's pMOS unit, so OUTPB's conductance is 1.65% to 1.93% of
1/R1 over the five corners (core bench), and R1 is centred with it included.
Its spread over the corners moves R1 by ±0.14% and Q by about ±0.5%. The
tail is a cascoded 6·IBIAS sink at 0.25 V or more, so that its conductance
pulls B down by only 1.7% (B 1.958 to 1.966 held), which R1's centring also
absorbs.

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
| R2 (kohm)                    | 182.8          | 192.4         | +5.3%  | model, extracted core, bias  |
+------------------------------+----------------+---------------+--------+------------------------------+
| R1 (kohm)                    | 408.5          | 432.3         | +5.8%  | model                        |
+------------------------------+----------------+---------------+--------+------------------------------+
| R1/R2                        | 2.234          | 2.247         | +0.5%  | model                        |
+------------------------------+----------------+---------------+--------+------------------------------+

R1/R2 moves 0.5% over the temperature range, which moves Q by about 2%, and
the trim takes up the 5% drift of f0. gm·R_B falls as the inversion level
rises, so R1/R2 drifts most with IBIAS itself: at ss_hot_lowrc (IBIAS
2.2 uA) it is 2.175 against 2.234 at tt (model). The bias_margins figures come
from `signoff sim signoff/pisplit_core.toml bias_margins` at the five corners
on commit 25bb30b.

9 Open items
============

The items that are open are listed in signoff/pending, which CI prints.
They are:

- Q under mismatch after both trims is run over the draws at one of the
  four extreme crossings only (`make q-mismatch` holds all four).
- The 3-sigma Q spread without the Q trim (stretch row, 15%) and σ/mean of
  Q at most 7.5% (a design target) are missed. The pair alone gives σ of Q
  near 6.8%, and a pair unit of twice the area takes the OUTM bandwidth under
  5 MHz at ss_hot. The Q trim takes the spread out for the host.
- B held within 0.5% of 2 is missed at the hot crossings (1.973), and OUTPB
  over OUTPA within 0.3% of 2 with the Q word at code 8 (1.983 to 2.015).
  Both meet the specification's ratio row of 1.98 to 2.02.
- The sources and the tail keep less than 50 mV of margin beyond the signal
  swing at ss_hot_lowrc.
- Two hot crossings take capacitor code 0.
- pisplit_sources, pisplit_qtrim, R1 and the arrays are not drawn, and the
  whole section is not assembled in layout.
