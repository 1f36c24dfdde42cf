# pisplit

pisplit is a current-mode second-order bandpass section for a sensor or audio
front end in SKY130 at 1.8 V. It is centred on 100 kHz with a Q of 4, and a
static 5-bit word scales both filter capacitors together, so the host can pull
the centre frequency back to 100 kHz after power-up or a change of temperature
while Q stays put. The active element is the split nMOS differential pair with
three current outputs (−2, +1, +2) from "Multiple output CMOS current
amplifier" (Bulletin of the Polish Academy of Sciences: Technical Sciences,
vol. 64, no. 2, 2016, sections 2 and 5), moved from the paper's ±0.6 V
supplies to one 1.8 V supply. A static 5-bit Q word shorts binary groups of
R1's units, so the host trims Q the way it trims f0 while the core's outputs
keep their 1:2 ratio. The split-pair core and its bias are drawn and checked,
and every other block is transistors on the schematic.

```
                 +------------------- OUTPB (+2) -------------------+
                 v                                                  |
 vsig --Rs--> in +--[ C2 array ]--> amp --> split-pair core --------+--> OUTPA (+1) --> outpa
                 |                          R2 = 2/gm at amp        +--> OUTM  (-2) --> outm
                 +--[ R1 and Q word ]--> vret
                 +--[ C1 array ]--> vss

 pisplit_bias --> pisplit_sources (pMOS sources, 7 IBIAS tail, vref, vret, vcasn) --> pisplit_core
 trim4 to trim0 --> switches of both arrays
 qtrim4 to qtrim0 --> switches across R1's groups at the vret end (pisplit_r1)
```

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the ports with
their source and load conditions, the electrical characteristics at the five
corners, the curves, the trim, the Python model, the layouts and what changed
from the 90 nm design.

## 1 Status

Every row of signoff/pisplit.toml was run with `signoff sim` at the five
corners on commit b7488ac, with the core and the bias extracted, and
every binding row holds at every corner. OUTPB over OUTPA holds at the codes
that both trims pick (own row core_ratio_trimmed), and OUTPA THD at tt is
0.83%. The 3-sigma Q spread without the Q trim, a stretch row, stays
missed. `bash .ci/run` runs all three configurations whole
(signoff/pisplit.toml, signoff/pisplit_bias.toml and
signoff/pisplit_core.toml). The crossing sweep and the sweep of Q under
mismatch are make targets (`make crossings`, `make q-mismatch`) because of
their run time. The main figures are listed in the table below, each with
the run that made it.

| Row | Limit | Least | Greatest | Run |
| --- | --- | --- | --- | --- |
| f0 after both trims, five corners (kHz) | 96 to 104 | 100.38 | 101.17 | trim |
| Q after both trims, five corners | 3.0 to 5.5 (target 3.6 to 4.4) | 3.94 | 4.06 | trim |
| Capacitor code and Q code, tt / ss_cold / ss_hot / ff_cold / ss_hot_lowrc | 0 to 31, 0 to 31 | 12, 19 / 4, 17 / 2, 17 / 27, 20 / 21, 28 | | trim |
| Q with a 1 Gohm source at the codes picked with 10 Mohm, five corners | 3.0 to 5.5 | 4.31 | 4.53 | trim |
| Q over the 32 codes, largest deviation from code 12, five corners (%) | ≤ 5 | 1.74 | 3.11 | qcodes |
| OUTPA THD at f0, 0.4·IBIAS peak, tt (%) | ≤ 1 | 0.83 | | thd |
| Supply current at tt (uA) | ≤ 40 | 27.6 | | supply |
| OUTPB over OUTPA, outputs held, at the trimmed codes, five corners | 1.98 to 2.02 | 1.9974 | 1.9991 | ratio |
| OUTM bandwidth, five corners (MHz) | ≥ 5 at ss_hot | 6.27 | 8.63 | core |
| Step decay, worst of 32 codes, Q code 31, 30 and 100 fF, five corners | ≤ 0.9 | 0.029 | 0.345 | step |
| Step decay at Q code 31, codes 0 and 31, 20 draws at tt | ≤ 0.9 | 0.020 | 0.242 | step_ends |
| Step decay at Q code 31, 10 nA from 1 Gohm, 20 draws at ss_cold | ≤ 0.9 | | 0.621 | step_ends |
| σ/mean of Q at Q code 18, codes 0 and 31, 20 draws at tt (%) | ≤ 7.5 (target) | 5.40 | 5.42 | step_ends |
| Model against transistors on the trimmed f0, five corners (%) | ≤ 2 | 0.001 | 0.21 | model |
| 3-sigma Q spread without the Q trim, five corners (%) | ≤ 15 (stretch) | 7.3 | 29.0 | model (missed) |
| Input noise at 100 kHz, five corners (pA/√Hz) | ≤ 5 (stretch) | 2.75 | 4.60 | noise |
| Q after both trims, 60 crossings | 3.0 to 5.5 (target 3.6 to 4.4) | 3.913 | 4.084 | crossings |
| f0 after both trims, 60 crossings (kHz) | 96 to 104 | 98.69 | 101.36 | crossings |
| OUTPB over OUTPA, outputs held, 60 crossings | 1.98 to 2.02 (target ±0.3%) | 1.9972 | 1.9991 | crossings |
| Start-up, 60 crossings, either ramp (us) | ≤ 50 | 0 | 36.1 | crossings |
| Q after both trims, 20 draws at four extreme crossings, 10 Mohm and 1 Gohm | 3.6 to 4.4 | 3.897 | 4.092 | q-mismatch |
| Step decay at Q code 31, 10 nA from 1 Gohm, 20 draws at the two sf, high R and C, −40 C crossings | ≤ 0.9 | | 0.704 | q-mismatch |

The runs named trim, qcodes, thd, supply, ratio, core, step, step_ends,
model and noise are `signoff sim` of that bench on commit b7488ac;
crossings and q-mismatch are `make crossings` and `make q-mismatch` on the
same commit (SIGNOFF PASS each, doc/crossings_table.md).

signoff/pending lists every target that is not met and every part that is
not built, with its reason; CI prints it. Among them are the 3-sigma Q
spread, Q at held codes across the supply at ss_hot_lowrc, OUTPA THD at
ss_hot and ss_hot_lowrc, the margins beyond the signal swing at
ss_hot_lowrc, B held within 0.5% at the hot crossings, and the drawing of
the sources, R1 with the Q word, the arrays and the whole section.

## 2 Set-up

The project needs ngspice 45, xschem, Magic, netgen, KLayout and the
project's sign-off command `signoff` on PATH, the SKY130 kit (sky130A) under
`$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and
`$PYTHON_EXE` with the klayout module for the layout pictures. `signoff` is
the project's sign-off: the last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything failing is
listed in signoff/pending). The commands are listed in the table below.

| Command | Does |
| --- | --- |
| `make` | builds every netlist from its schematic or script and runs the section at tt |
| `make layout` | draws the core and the bias from layout/*.tcl into build/layout |
| `make test` | the pytest tests (measurement code, generators, the model and its bench's helpers) |
| `make check` | builds everything, runs the tests, then `signoff run` on every configuration in signoff/ (CI's test command) |
| `make crossings` | the crossing sweep (sweeps/crossings.toml), about 7 minutes on 8 cores, outside CI |
| `make q-mismatch` | Q after both trims over 20 fixed-seed draws at four extreme crossings with 10 Mohm and 1 Gohm sources, and the step at the top Q code from 1 Gohm at the two least damped crossings (sweeps/q_mismatch.toml), about 6 minutes on 8 cores, outside CI |
| `signoff sim signoff/pisplit.toml qword --corner C --at code=N` | Q, f0 and the level of `in` at every Q code at capacitor code N, a design aid |
| `make model` | the Python model alone, from the committed corner files in tests/cases/, and doc/model_q.png |
| `make corner-files` | the model bench at the five corners, copying each corner file to tests/cases/ |
| `make plots`, `make layout-png` | the curves and the layout pictures in doc/ |
| `make mismatch` | σ of Q split by device group on the schematics with an ideal source, a design aid outside CI |
| `signoff sim signoff/pisplit_core.toml bias_margins --corner C` | VDS margins, gm·R_B and the start-up leg of the schematic bias, a design aid (no row uses it, so the sign-off does not run it) |

CI runs `bash .ci/run`, which installs what it uses and then runs `make check`.

A deck of the user's own that simulates the section in plain ngspice loads
the kit's models with the line below, with the corner in place of `tt`, and
includes the leaf netlists from build/netlist/ and spice/ before
spice/pisplit.spice.

```
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
```

ngspice must then run with `set ngbehavior=hsa` in a `.spiceinit` beside the
deck. Without it, the kit's nfet_01v8_lvt, which the bias and the sources
use, stops the run with "Pclm ... is not positive". `signoff` sets it for
its own runs.

## 3 Blocks

Each leaf is an xschem schematic or a netlist typed out by a committed script,
and the top is hand-written SPICE. The blocks are listed in the table below.

| Cell | Source | Contents |
| --- | --- | --- |
| pisplit_bias | xschem/pisplit_bias.sch, written by scripts/gen_bias.py; drawn by layout/pisplit_bias.tcl | Constant-gm beta multiplier, K = 4, each side at 2.5·IBIAS in composites two units deep (1x side 2 × 3 core units, 2x side 2 × 12, pMOS 2 × 5 per side), R_B of three strings of 39.5 res_high_po units in parallel, six W 6.6 / L 1 cascodes on the 2x side on a six-unit lift, cascoded pMOS mirror, cascode gate and a start-up whose leg turns off |
| pisplit_sources | xschem/pisplit_sources.sch, written by scripts/gen_bias.py | Cascoded pfet_01v8 sources, each IBIAS a 2 × 2 composite of the bias core's pMOS unit (IBIAS into amp, 2·IBIAS into in, 2·IBIAS into outpa, 4·IBIAS into outm), the cascoded nfet tail of seven units on a three-unit reference, the vref replica with a low-VT clamp, the vret follower 30 units above vref, and vcasn, a diode copy of the core's cascode 78 units above the tail |
| pisplit_core | xschem/pisplit_core.sch, drawn by layout/pisplit_core.tcl | Six identical nfet_01v8 units of W 1.65 um and L 6 um in two fingers (M1A, M1B of two, M2A, M2B of two), the bias core's unit, each draining through its own W 20 / L 1 cascode at vcasn (M1A as a cascoded diode) |
| pisplit_r1 | xschem/pisplit_r1.sch, written by scripts/gen_r1.py | R1 and the Q word: 96 fixed res_high_po units of W 0.69 um and L 4.7 um from in, then groups of 1.5, 3, 6, 12 and 24 units toward vret (a half unit is two in parallel), each shorted while its bit is low by a W 80 / L 0.15 nfet_01v8_lvt switch whose gate is an inverter of qtrim0 to qtrim4 |
| pisplit_c1, pisplit_c2 | spice/pisplit_c1.spice and spice/pisplit_c2.spice, written by scripts/gen_arrays.py | 5-bit binary arrays of one cap_mim_m3_1 unit (3.52 um square), 4 units per LSB in C1 and 7 in C2, a fixed part of 24 LSB and 18 more C2 units, nfet_01v8 switches of 0.55 um per unit on the in side, per-unit parasitics from an extracted unit |
| pisplit | spice/pisplit.spice | The section, with estimated wiring loads at in and amp |

## 4 Verification

The benches are listed in the table below. Each section deck includes the top
level, feeds `in` from a voltage source through 10 Mohm and 30 fF with real
edges, and loads OUTPA and OUTM with the reference loads. Gains are taken over
the source's short-circuit current, so the source shunts R1 as it does in use.
Every run uses one thread, a fixed seed and `reltol=1e-4`.

| Bench | Kind | Prints | Rows |
| --- | --- | --- | --- |
| trim | command, benches/trim.py | f0 at codes 8 and 24 (Q code 18), f0 and Q at Q codes 8 and 24, code, clamped, qcode, qclamped, the predicted f0 ratio, stepped, f0_khz and q after both trims, Q at 10, 100 and 1000 Mohm; with hold_code and hold_qcode set (`--at`), f0 and Q at those codes in place of the trims | f0_trimmed, q_trimmed, f0_typical, q_source_cap, q_source_res, q_trimmed_target |
| model | command, benches/model.py | block simulations into a corner file (R1 at every Q code among them), the model's fit, f0 and Q at all 32 codes, both trims on the model, the section at the model's codes, f0_error_pct, q_error_pct, q_per_b, the Q budget by group, q_spread_3sigma_pct untrimmed and q_spread_trimmed_3sigma_pct after both trims, THD, noise, and Q at res against cap | model_f0_agreement, q_spread_3sigma (stretch) |
| qcodes | deck, with benches/qcodes_post.py | Q and f0 at each of the 32 codes, spread against code 12 | q_code_spread |
| step | deck, with benches/step_post.py | decay at each of the 32 codes, Q code 31 (the least damped) | step_decay, step_decay_source_cap |
| step_ends | deck, with benches/step_post.py | decay at codes 0 and 31 at Q code 31, q at Q code 18 | step_decay_mismatch (20 draws), step_decay_open_source (20 draws at ss_cold, 10 nA from 1 Gohm), q_sigma_code0 and q_sigma_code31 (stretch) |
| core | deck, the Q word at code 18 | ratio_pb_pa and b_gain with both outputs held, their loaded values, gout_r1, r1_over_r2, outm_bw_mhz, IBIAS, levels, vcasn and the inner drains, the sources' and the tail's VDS margins alone and less the signal swing | core_ratio (also at the 60 crossings), outm_bandwidth, outpa_level, outm_level |
| switches | deck | R_on·C of every array switch segment, and the R_on of each Q word switch at Q code 0 | switch_time_constant |
| ratio | command, benches/trimmed.py ratio | both trims, then ratio.sp at the picked codes: OUTPB over OUTPA and B with `in` and `outpa` held at the section's levels | core_ratio_trimmed |
| thd | command, benches/trimmed.py thd | both trims, then thd.sp at the picked codes: thd_pct at f0 and a 0.4·IBIAS OUTPA peak | outpa_thd, outpa_thd_corners (stretch, every corner) |
| supply | deck | idd_ua from a settled transient | supply_current |
| startup | deck | startup_us after a 1 us and a 1 ms supply ramp, the start-up leg's gate level | bias_startup |
| vret_step | deck | vret_decay after a current step into the follower | vret_stability |
| noise | command, benches/trimmed.py noise | both trims, then noise.sp: in_pa_rthz at 100 kHz | input_noise (stretch) |
| qword | deck, with benches/qword_post.py | Q, f0 and the level of `in` at every Q code, the step and the linearity of the damping 1/(f0·Q) | none (design aid) |
| bias_margins | deck, in signoff/pisplit_core.toml | the bias devices' VDS margins, gm·R_B, the start-up leg's and detector's currents, on the schematic bias | none |
| section | deck | f0, Q, gains and supply current at the codes the trims pick at tt (12, 19) | none (`make`) |

The model bench simulates, at its corner, the bias, sources and core together
with OUTPB and OUTPA held (admittance at `amp`, B and A, OUTPB's admittance at
`in`, the DC curve of `amp`, noise from `.noise`), R1 on its vret follower,
both arrays at every code, R1 at every Q code, and a one-sigma threshold
step on each device alone. pisplit/model.py fits its two-node model to that corner file; the
datasheet's section 6 gives its equations.

The planted faults are listed in the table below. Each is a patch in
tests/faults/ that the sign-off applies to a copy.

| Fault | Slip | Caught by |
| --- | --- | --- |
| no_startup | the start-up leg's gates tied to vss, in the bias generator and the bias layout | bias_startup, in signoff/pisplit.toml and signoff/pisplit_bias.toml |
| c2_lsb_short | C2 generated with six units per LSB in place of seven | q_trimmed_target: the Q word runs to code 31 at every corner and Q after both trims is 3.52 at tt and 2.80 at ss_hot_lowrc (trim at the five corners on a patched copy, outside CI); the model's fitted C2 step over C1 step falls from 1.68 to 1.44 (model bench at tt on the patched copy, before the Q word) |
| outpb_half_on_outpa | one OUTPB half-unit's drain drawn on OUTPA in the core layout | LVS of pisplit_core |

The project's own rows guard the ports and the design's own mechanisms:
outpa_level and outm_level hold both outputs at 0.75 V or more on the
reference loads, q_source_cap and step_decay_source_cap repeat the trim and
step benches with 30 fF and 100 fF at `in`, q_source_res holds Q with a
1 Gohm source,
q_trimmed_target holds Q after both trims within 3.6 to 4.4 at every corner,
core_ratio_trimmed holds OUTPB over OUTPA at the codes both trims pick, and
step_decay_open_source holds the damping at the top Q code with a 1 Gohm
source under mismatch at ss_cold (and at the two sf, high R and C, −40 C
crossings in `make q-mismatch`).
sweeps/crossings.toml repeats the trims, start-up and the core ratio at the
60 crossings, as `make crossings` outside CI. The step decay
is computed by pisplit.measure.step_decay, which reads an early deviation
under a tenth of the expected response as a dead path. The measurement code
in pisplit/, the model and the generators have pytest tests in tests/.

doc/design_review.rst holds the review findings and the test or run for each,
and doc/design_notes.rst the design failures met so far.
