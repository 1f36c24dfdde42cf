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
     - gm/ID of 8.8 at tt (W 1.65 um, L 6 um). THD is 0.87%; the third
       harmonic (about 0.7%) is this term, the rest comes from M2B's drain
       swing (design notes, section 3).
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
     - K = 2. The drift is still visible (Q 3.65 at ss_hot against 3.98 at
       tt); the model's per-corner record is pending.
     - q_trimmed; the model is pending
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
     - pending (R7 in signoff/pending)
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
     - trim bench q at every corner; the model's parasitic terms are pending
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
     - None; the row is expected to stay unmet. The 20-draw run gives Q from
       2.90 to 5.13 at codes 0 and 31.
     - step_ends (q per draw); the model is pending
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
