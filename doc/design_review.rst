==========================
pisplit design review
==========================

Before design work the plan went through a review in which concrete cases
were worked through it by hand (R1 to R10). A second reading of the plan and
the specification added three cases (S1 to S3), which were then checked here
by simulation. The table below keeps each finding with its
failing case, its severity, the fix or the reason for none, and the test or
run that covers it. "Pending" marks a part that is not built yet; each such
part is listed in signoff/pending.

The landed first section was then read and run, which gave the findings R11
to R16, and the revised plan was read again, which gave R17 to R21. The
figures in the rows R1 to S3 are those of the first section. The rows R11 to
R21 give the figures of `signoff run` on commit c5fd05c (signoff/pisplit.toml
and signoff/crossings.toml, as it then was), except where a row names another run. Figures
that name the model bench or the bias_margins bench come from
`signoff sim` of that bench on the revision that draws the bias and carries
the model, with the core and the bias extracted.

The section as built against the specification was then run and read
again, at the crossings and under mismatch draws, which gave R22 to R29, and
the plan beyond the specification was read, which gave R30 to R34. Before
design work the mechanism proposed for the Q word and the equal pair drains
went through the same kind of review, with only the specification and the
plan beside it, by hand calculation and short ngspice runs on the
schematics (Q1 to Q7). Figures in the rows R22 to R29 and Q1 to Q7 name the
bench and branch of work that gave them; "schematic" there means that the
sources, R1, the arrays and the Q word's block are schematics while the core
and the bias are extracted, unless a row says otherwise.

The Q word then moved into R1 (Q8). Its first cut, with 100 fixed units,
24 fixed C2 units and the whole string at 146.5 units, was read and run by
one reviewer who had no part in it, with the specification and the plan
beside it, by hand calculation, `signoff sim` and decks of its own on the
sign-off's cells (W1 to W7). The rows give the reviewer's figures on that
cut and, under the fix, the figures of the circuit as it stands.

1 Findings
==========

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - tt, thd bench. Sources that feed exactly what M2A and M1B sink leave
       the diode loads with no DC, so the negative half of the output peak
       cannot flow and THD is tens of percent.
     - The sources feed 2·IBIAS into outpa and 4·IBIAS into outm, so the
       loads carry IBIAS and 2·IBIAS (1.51 and 3.07 uA at tt).
     - core bench (DC load currents), thd and supply benches
   * - R2
     - serious
     - ff_cold. With the tt point at the array's centre code, code 31 cannot
       pull f0 down to 104 kHz.
     - Fixed part of 26 LSB, tt point at code 12. The trim picks codes 3, 1
       and 28 at ss_cold, ss_hot and ff_cold, none clamped.
     - trim bench at every corner (code, clamped), f0_trimmed
   * - R3
     - serious
     - tt, 0.4·IBIAS peak. The pair's input voltage is not linear in its
       current and drives C2 inside the loop, so THD rises with gm/ID.
     - gm/ID of 8.8 at tt (W 1.65 um, L 6 um). THD was 0.87% before the
       cascodes and the Q word, 1.76% with the first Q word on `in` (design
       note 38), and is 0.83% with the word in R1 (thd at tt on b7488ac).
     - thd bench (outpa_thd); the model's distortion term is pending
   * - R4
     - serious
     - ss_hot. A tail near 0.2 V has enough conductance to pull B low, and
       core_ratio does not see it because OUTPA loses the same share.
     - Cascoded 6·IBIAS tail at 0.254 V or more (ss_cold); the core bench
       prints b_gain, 1.930 to 1.932 over the four corners.
     - core bench b_gain at every corner, q_trimmed
   * - R5
     - serious
     - ss_cold, K = 4. gm·R_B drifts 3% over the corners, which moves Q 10%.
     - K = 2, and the bias nMOS at 4/3 of the core unit's density. gm·R_B
       of the schematic bias reads 0.472 at tt (bias_margins bench), and the
       model fits R2 and R1/R2 at every corner from the extracted core and
       bias (R1/R2 2.234 at tt, 2.175 at ss_hot_lowrc, model bench).
     - q_trimmed; model bench (r1_over_r2, r2); bias_margins (gm_rb)
   * - R6
     - serious
     - A beta multiplier stuck at zero current settles to its own leakage,
       so a "within 5% of final" measure passes a dead bias.
     - startup_us is measured against the forced-on operating point, and a
       dead bias reports the run length (1200 us under the planted fault).
       The start-up leg carries well under 1 nA after start.
     - startup bench; the no_startup fault must fail bias_startup
   * - R7
     - serious
     - Every CI run. Kind models runs no DRC, LVS or extraction, so rows that
       name the extracted core are judged on schematics.
     - Each drawn block gets its own analog configuration and its layout key.
       The core and the bias are drawn, and every row that names the
       extracted core runs on it; the sources are not drawn, which is beyond
       the specification (drawn_sources in signoff/pending).
     - signoff/pisplit_core.toml, signoff/pisplit_bias.toml
   * - R8
     - serious
     - ss_hot, low codes. MIM bottom plates, off units and wiring put
       hundreds of fF at in and amp, so C2/C1 moves with the code.
     - C1's bottom plates grounded, C2's bottom plates all on amp, switches
       on the in side, estimated bottom-plate and routing capacitors in the
       netlists, R1 centred on the loaded Q at the tt code (3.98). At tt, Q
       still runs from 3.51 at code 0 to 4.42 at code 31, partly because
       f0 itself moves with the code; at the trimmed codes Q spans 3.65 to
       4.21.
     - trim bench q at every corner; the model's fitted C2 bottom-plate
       terms at in and amp and its fixed capacitances (model bench)
   * - R9
     - minor
     - Budget arithmetic. A 5 ns switch time constant moves Q by 2.4%, not
       "under 0.2%".
     - Switch R_on·C of 3 ns or less; the switches were widened to 0.5 um
       per unit, which gives about 2.4 ns at ss_hot.
     - trim bench q
   * - R10
     - minor
     - Mismatch. The ±15% Q spread row needs sigma of B near 0.36%, a unit
       whose gates would cut the OUTM bandwidth.
     - None; the row stays unmet. The model's Q budget gives a 3-sigma
       spread of 25.4% at tt (model bench), against 15%.
     - step_ends (q per draw); model bench (q_spread_3sigma, stretch);
       pending (q_spread_3sigma)
   * - S1
     - serious
     - ff, 85 C, 1.62 V with a W 5 um, L 0.5 um next-stage diode. Its low
       VGS takes M2A and M1B out of saturation. Run outside CI: trimmed Q
       1.12, and 2.62 even at tt, against 3.57 and 3.98 with the reference
       load.
     - The port table gives the load (W 0.5 um, L 5 um per IBIAS) and a
       minimum output level of 0.75 V; every bench uses that load.
     - outpa_level and outm_level rows (0.89 V or more)
   * - S2
     - serious
     - A source capacitance at in adds to C1 and lowers Q, and no port limit
       or bench covered it.
     - The port table gives 30 fF nominal and 100 fF at most, R1 is centred
       with 30 fF, and every section bench carries it. With 100 fF the
       trimmed Q is 3.46 at ss_hot.
     - q_source_cap and step_decay_source_cap rows (30 and 100 fF)
   * - S3
     - serious
     - Mismatch of the K = 2 bias core moves IBIAS, gm and R2, and so Q,
       outside the pair's share. In a 20-draw core run at tt the OUTPA load
       current, which carries the bias core's and the mirrors' mismatch,
       spreads by 5.5% (1 sigma) against 0.43% for the shorted B, so the
       case holds.
     - Not built. The model's Q budget must carry bias-core and mirror
       mismatch; more parallel units per branch are the likely fix.
     - pending (model in signoff/pending)
   * - R11
     - serious
     - tt. core_ratio read 1.902 with OUTPB into R1 and 2.009 with OUTPB
       shorted. OUTPB's output conductance sits beside R1, so it is an R1
       term, not a B term, and the bench, not the core, was wrong.
     - The core bench holds OUTPB and OUTPA at their operating levels
       through ammeters (the reference's short-circuit transmittance) and
       prints the loaded ratio, B and gout_r1 beside it. The held ratio is
       1.982 to 1.989 over the five corners on the extracted core; gout_r1 is
       0.017 to 0.019.
     - core bench; core_ratio in signoff/pisplit.toml and
       signoff/pisplit_core.toml
   * - R12
     - serious
     - ff, 85 C, low R, high C. Trimmed Q 3.77 at 1.62 V and 4.88 at 1.98 V,
       because the beta multiplier's 2x drain and the level-shift source
       followed the supply.
     - Low-VT cascodes on the 2x side, every IBIAS source a cascoded
       composite, the vref source saturated at 1.62 V and 85 C. IBIAS moves
       0.11% and in 0.8 mV from 1.62 V to 1.98 V at tt (core bench). Over the
       60 crossings trimmed Q moves 1.2% at most between the two supplies.
       The vret follower is the one loop added; its step decays to 0.007.
     - core bench (levels and VDS margins); crossings; vret_stability
   * - R13
     - serious
     - tt. Q was 3.51 at code 0 and 4.42 at code 31, because fixed
       capacitance at in adds to C1 and fixed capacitance at amp loads R2.
     - Per-unit parasitics from an extracted MIM unit, each on the node it
       loads, C2's bottom plates as one sheet on amp, and seven fixed C2
       units that balance what the code does not scale. Q stays within
       3.44% of its code-12 value at every code and corner.
     - qcodes bench; q_code_spread (at most 5%)
   * - R14
     - serious
     - ss, 85 C, 1.62 V, low R and C, outside CI: trimmed Q 3.18.
     - The corner is locked as ss_hot_lowrc, every row runs there, and the
       crossing sweep runs in CI. Trimmed Q there is 3.33 (3.20 with 100 fF
       at in). The low end of the sweep is 3.03 (sf, low R and C, 85 C).
     - every row at ss_hot_lowrc; sweeps/crossings.toml
   * - R15
     - serious
     - tt, 20 draws. σ of Q 8.4% at code 0 and 11.7% at code 31, one draw
       under 3.0, partly from the bias core's offset on R_B.
     - Bias core and sources in composites of the units, two deep, and the
       σ of Q split by device group (make mismatch). Not reached: σ/mean is
       9.4% and 10.0%, Q 3.40 to 5.01 over the draws, every draw decays.
       With the K = 4 bias and the Q word in R1, σ/mean at Q code 18 is
       5.40% and 5.42% (step_ends, 20 draws at tt on b7488ac).
     - step_ends (q per draw, q_sigma_code0 and q_sigma_code31); the
       model's Q budget by group
   * - R16
     - moderate
     - Any code. A dead signal path leaves both decay windows at numerical
       noise, and the ratio can read under 0.9.
     - The decay is computed by pisplit.measure.step_decay, which reads an
       early deviation under a tenth of the expected response as a failing
       decay.
     - pytest on the decay code (damped, growing and flat records, a
       garbled and a missing file)
   * - R17
     - serious
     - A MIM part that cancels junctions and wiring at tt moves with the
       MIM's own corners (−15% and +17%), which the other parts do not.
     - Switches sized to R_on·C (0.55 um per unit, 1.25 ns at ss_hot_lowrc
       and 0.23 ns at ss_cold), per-unit plate parasitics that scale with
       the code, and fixed MIM units that balance the fixed remainder, 18
       since the Q word left `in` (design notes 35 and 41). The code spread
       stays under 3.11% at the five corners, which include both capacitor
       corners (qcodes on b7488ac).
     - qcodes at five corners; switch_time_constant
   * - R18
     - moderate
     - The pair alone sets σ of Q near 7.2%, and the budget lines summed
       at their limits fall outside 3.6 to 4.4.
     - The pair's share is 6.6% and 7.1% of Q at codes 0 and 31 (model
       bench, tt). A pair unit of twice the area takes the OUTM bandwidth
       under 5 MHz at ss_hot, so the floor stands. The 7.5% target is met
       at tt with the word in R1 (5.40% and 5.42%, step_ends on b7488ac).
     - step_ends; the model's Q budget
   * - R19
     - moderate
     - A larger drop on R_B costs headroom or doubles the supply current.
     - R_B's drop was not raised. IBIAS is 1.29 uA at tt and the supply
       current 25.1 uA, with every new branch counted.
     - supply_current; core bench headroom print
   * - R20
     - moderate
     - signoff keeps res and cap together, so the sweep has 60 crossings,
       and res against cap needs the model.
     - sweeps/crossings.toml (`make crossings`, in CI up to b03e202) runs the 60 crossings, with the
       specification's limits as rows and 3.6 to 4.4 as a stretch row. The
       model bench predicts res against cap (res high with cap low and the
       reverse, at −40 and 85 C and 1.62 and 1.98 V) at each corner's
       process; trimmed Q there runs 3.62 to 4.53 (model bench).
     - sweeps/crossings.toml; model bench (q_crossing_worst_low and
       q_crossing_worst_high)
   * - R21
     - moderate
     - A 100 Mohm source raised Q from 4.00 to 4.44 with R1 centred at
       10 Mohm.
     - R1 stays centred at 10 Mohm; q_source_res holds Q within 3.0 to 5.5
       with a 1 Gohm source at every corner (3.60 to 4.92), and the trim
       bench prints Q at 10, 100 and 1000 Mohm.
     - q_source_res; trim bench
   * - R22
     - serious
     - Q held only at each corner's nominal draw. Over 100 draws at sf, low R
       and C, 85 C, 1.98 V (code 22) 28 had Q under 3.0, at sf, high R and C,
       −40 C, 1.62 V σ/mean was 15.2%, and 52 of 300 draws at the six extreme
       crossings fell outside 3.0 to 5.5.
     - The repairs of R23 and R25, then a Q word that the host trims like f0,
       now the 5-bit word on R1 (Q8, W1). Over 20 draws at each of the four
       extreme crossings, with a 10 Mohm and a 1 Gohm source, every part
       ends within 3.897 to 4.092 after both trims, at Q codes 9 to 30 with
       nothing clamped (make q-mismatch on b7488ac).
     - q_trimmed_mismatch in sweeps/q_mismatch.toml (make q-mismatch, outside
       CI for its run time), listed in signoff/pending
   * - R23
     - serious
     - M2B drained into in and M2A into outpa, so B was 1.958 to 1.966 held
       and 1.926 to 1.937 into R1, OUTPB over OUTPA read 1.9802 at fs, high R
       and C, −40 C, 1.62 V, and R1 sat at 2.23·R2.
     - Every pair unit drains through its own cascode at vcasn, which is
       built on the tail, and the Q word sits in R1 (Q8). OUTPB over OUTPA is
       1.9972 to 1.9991 over the 60 crossings (make crossings on b7488ac). B
       held stays low at the 85 C crossings, 1.973 at its worst, from the
       tail sink and vcasn's feed.
     - core bench in sweeps/crossings.toml (core_ratio, core_ratio_target as
       a stretch row)
   * - R24
     - serious
     - THD of 1.00% and 1.10% at ss_hot and ss_hot_lowrc on transistors
       against 0.68% and 0.46% from the model, the thd and noise benches at
       code 12, and the amp source and tail with 44 mV and 20 to 34 mV of
       margin.
     - thd and noise run at the codes both trims pick and print at every
       corner (outpa_thd_corners, stretch). The model adds the swing at in
       and prints the amp curve alone beside it, and its scope (OUTPA's and
       OUTM's own swings, the sources' and switches' compliance are outside
       it) stands in its docstring and the datasheet. The margins beyond the
       swing are not met at ss_hot_lowrc (amp source −116 mV, tail −5 mV,
       core bench on b7488ac).
     - trimmed thd and noise benches, outpa_thd_corners; model bench thd_pct;
       headroom_budgets in signoff/pending
   * - R25
     - moderate
     - Five hot, high R and C crossings took code 0.
     - Fixed part of 24 LSB in place of 26. The crossings take capacitor
       codes 2 to 28, none clamped (make crossings on b7488ac).
     - trim bench code and clamped, sweeps/crossings.toml
   * - R26
     - serious
     - Plain make on a fresh clone stopped for want of the bias layout.
     - The section, plots and mismatch targets build the layout first.
     - make on a fresh clone (CI runs make clean, then the targets)
   * - R27
     - moderate
     - A user's deck stopped on nfet_01v8_lvt without ngbehavior=hsa, and the
       views a user integrates were missing.
     - The README gives the models line and ngbehavior=hsa. The symbol, the
       include of the leaves, the export and the user deck are pending with
       the drawn section.
     - README; drawn_section in signoff/pending
   * - R28
     - moderate
     - A pending row blamed the sign-off for a concurrent run that was not
       reproduced.
     - The row is removed.
     - signoff/pending
   * - R29
     - moderate
     - The core bench's operating point converged only by ngspice's transient
       fallback.
     - Nodesets that follow vdd and the levels of both copies. Every core run
       at the five corners and the 60 crossings converges with no gmin or
       source stepping and no transient operating point (core, logs).
     - core bench logs, signoff/pisplit_core.toml
   * - R30
     - serious
     - A two-code trim of a cascade's second section on the cascade's output
       picks the wrong code.
     - Trim B from the ratio of its output to A's. Pending: the cascade is
       not built.
     - pending
   * - R31
     - serious
     - Flat tuning needs 2.56:1 of span against the arrays' 2.2:1.
     - A mode input that moves about 3.5 LSB between the sections. Pending:
       the cascade is not built.
     - pending
   * - R32
     - serious
     - B in a cascade sees an almost open source, and Q rises 8% to 14.5%
       from 10 Mohm to 1 Gohm.
     - Q after both trims is held with 10 Mohm and 1 Gohm sources
       (q_trimmed_mismatch), and B's own Q word trims it on its interstage.
       The cascade is pending.
     - q_trimmed_mismatch; pending
   * - R33
     - serious
     - Extracting the 634 MIM units in every configuration that lists them
       would add 20 to 30 minutes to CI.
     - The arrays are to be extracted in their own configuration and the
       whole section's only, after one timed extraction. Pending: the arrays
       are not drawn.
     - drawn_caps in signoff/pending
   * - R34
     - moderate
     - Ideal wire loads and per-unit estimates would fail the whole section's
       LVS.
     - The generators are to write estimates only while a block is a
       schematic. Pending with the drawn arrays and section.
     - drawn_caps, drawn_section in signoff/pending
   * - Q1
     - serious
     - p segments of the proposed p-side pool run in deep weak inversion at
       ss_hot_lowrc (vcasp 0.198 V, outpa 1.087 V). With L 1 segments 155 nA
       entered in and 40 nA flowed back out of outpa, against 62 and 54 nA
       (review run).
     - No p pool. The current drawn from in is held by an n-type DC pool, a
       copy of one tail unit whose 15 LSB of the same cascode fingers are
       steered the other way.
     - qword bench (in moved over the Q codes, 1.5 to 2.3 mV)
   * - Q2
     - serious
     - n and p LSBs did not track over the corners (n 0.73 to 1.35 and p 0.61
       to 1.81 of tt), so in would move 30 to 32 mV over the codes at fs, −40
       C and sf, 85 C (review runs and hand calculation).
     - Both pools are n-type copies with the same fingers at the same
       density, so their LSBs match at every corner. in moves 1.5 to 2.3 mV
       over the 16 codes at the five corners and two extreme crossings
       (qword, schematic).
     - qword bench
   * - Q3
     - serious
     - At Q code 15 with the LSB grown ×1.35 at ff_cold, a +3σ draw and a 1
       Gohm source left 0.05% of B of damping margin (hand calculation).
     - The LSB is a count of identical single-finger cascodes (1 in 172 of
       M2A's), and its step in 1/Q stays within ±5% over the corners. Step
       decay at Q code 15 over 20 draws at tt is 0.002 to 0.180 (step_ends),
       and a step at Q code 15 with a 1 Gohm source at sf, high R and C, −40
       C, 1.62 V decays (0.084, Q 7.38, scratch deck). The word in R1 met
       the same case again (W1).
     - step and step_ends at the top Q code; step_decay_open_source
   * - Q4
     - moderate
     - An inner drain at tail + 0.2 V leaves the pair in triode when hot
       (pair VDSAT 0.298 V at ss_hot_lowrc).
     - vcasn is built on the tail and sets the pair's VDS near 0.27 V at tt.
       The pair's VDS runs 0.19 to 0.40 V and in clears the inner drains by
       at least 0.142 V over the crossings (core).
     - core bench (pair VDS, in less the inner level)
   * - Q5
     - moderate
     - Segments of another geometry than the main cascode give a step of 3.0%
       to 5.4% of Q over the corners.
     - Single-finger count ratios. The step in 1/Q is 0.0085 to 0.0095 a code
       over the corners, which is 3.4% to 4.1% of Q where Q is near 4 and
       2.35% at sf, low R and C, 85 C, 1.98 V, where Q is 2.74 at code 8
       (qword, schematic).
     - qword bench; the trim bench's Q probes
   * - Q6
     - moderate
     - OUTPB over OUTPA moves 0.86% per LSB, and fingers draining to outpa
       carry more than those to in.
     - M2A's fingers are W 0.42 / L 8, and M2B's cascode is 45 fingers with
       one into outpa, which centres the ratio at Q code 8 (1.987 to 2.015 at
       the five corners, core, schematic Q word). It meets 1.98 to 2.02 but
       not the ±0.3% target.
     - core bench at Q code 8; core_ratio_target (stretch)
   * - Q7
     - minor
     - The fixed 8 LSB from xb leave 22 to 25 mV of surplus at in.
     - The DC pool leaves a constant 7.5 LSB drawn from in, and the vret lift
       string gains six units to cancel it.
     - core bench levels
   * - Q8
     - serious
     - OUTPB over OUTPA at the trimmed Q codes: 1.950 at tt (codes 11 and 5).
     - The Q word moved into R1, one cascode per pair unit; 1.997 to 1.999.
     - ratio bench, core_ratio_trimmed
   * - W1
     - serious
     - sf, high R and C, −40 C, 1.62 V, capacitor code 0, Q code 31, 1 Gohm
       source: 4 of 20 draws with negative damping, one oscillating at
       101 kHz. A Q code moves 1/Q by about 0.009, so 31 codes span more
       than the whole damping at Q = 4.
     - The whole string is 142.5 units, set by the damping of that crossing
       with a 1 Gohm source, and the lowest-Q corner trims to Q code 28.
       Step decay at Q code 31, 10 nA from 1 Gohm, 20 draws: 0.621 at
       ss_cold, 0.704 at the sf crossings (note 42).
     - step_decay_open_source at ss_cold (20 draws, 10 nA from 1 Gohm); the
       same row at the two sf, high R and C, −40 C crossings in `make
       q-mismatch`
   * - W2
     - serious
     - The model bench still instantiated the first word's block and stopped
       at once, so model_f0_agreement gave no value; eight model tests
       failed.
     - Model and model bench on the R1 word: R1's admittance at every Q
       code, the fitted R1 scaled to the Q code. Model against
       transistors on f0 within 0.21%, on Q within 1.5%, at five corners.
     - model bench at five corners; pytest
   * - W3
     - moderate
     - OUTPA THD 1.30% at ss_hot, and no value at ss_hot_lowrc, where the
       output peak stops at 0.864 uA with `in` reaching 1.05 V. The array
       switches lose their drive at `in`'s high peak; the Q word is not the
       cause.
     - None in this change. THD at the trimmed codes is 1.23% at ss_hot and
       0.83% at tt, where the specification holds it.
     - outpa_thd_corners (stretch), listed in signoff/pending
   * - W4
     - moderate
     - ss_hot_lowrc trimmed at 1.62 V and held at 1.98 V: Q 4.035 to 4.465
       (+10.7%), against the plan's 3%. The amp source's cascode keeps 21 mV
       at 1.62 V; an ideal Q word switch moves Q alike.
     - None in this change. With the codes held, 4.001 to 4.414 (+10.3%);
       the other corners move by 0.8% at most.
     - trim bench with held codes, listed in signoff/pending
   * - W5
     - minor
     - σ/mean of Q over 20 draws read 16.3% and 12.9% at Q code 31, where
       Q is near 9, so it could not be set against the 7.5% target at Q = 4.
     - step_ends takes Q at Q code 18, where Q is near 4 at tt, and the step
       at Q code 31: 5.40% and 5.42% over 20 draws at tt.
     - step_ends (q_sigma_code0 and q_sigma_code31, stretch)
   * - W6
     - minor
     - signoff/pending still listed the distortion and ratio rows, met, and
       described the first word's block.
     - Pending list rewritten for the R1 word.
     - `signoff run`
   * - W7
     - minor
     - The Q fit's prediction is off the measured Q at the final codes by up
       to 1.92% (sf, high R and C, −40 C, 1 Gohm), against the plan's 0.3%.
     - The final measurement and the one-step check take up the error;
       every trim lands inside 3.6 to 4.4. Q over the f0 code moves Q by up
       to 3.1% over the f0 codes (qcodes).
     - trim bench at five corners; q_trimmed_target; `make q-mismatch`
