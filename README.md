# pisplit

pisplit is a current-mode second-order bandpass section for a sensor or audio
front end in SKY130 at 1.8 V. It is centred on 100 kHz with a Q of 4, and a
static 5-bit word scales both filter capacitors together, so the host can pull
the centre frequency back to 100 kHz after power-up or a change of temperature
while Q stays put. The active element is the split nMOS differential pair with
three current outputs (−2, +1, +2) from "Multiple output CMOS current
amplifier" (Bulletin of the Polish Academy of Sciences: Technical Sciences,
vol. 64, no. 2, 2016, sections 2 and 5), moved from the paper's ±0.6 V
supplies to one 1.8 V supply. The split-pair core is drawn and checked, and
every other block is transistors on the schematic.

```
                 +------------------- OUTPB (+2) -------------------+
                 v                                                  |
 vsig --Rs--> in +--[ C2 array ]--> amp --> split-pair core --------+--> OUTPA (+1) --> outpa
                 |                          R2 = 2/gm at amp        +--> OUTM  (-2) --> outm
                 +--[ R1 ]--> vret
                 +--[ C1 array ]--> vss

 pisplit_bias --> pisplit_sources (pMOS sources, 6 IBIAS tail, vref, vret) --> pisplit_core
 trim4 to trim0 --> switches of both arrays
```

## 1 Results

The table below holds the figures of `signoff run signoff/pisplit.toml` on
commit c5fd05c, run on 2026-12-25. They come from ngspice 45 on the kit's
models. The core is its extracted layout (Magic, capacitance only) and every
other block is its schematic with junction areas and estimated wire loads,
which the sign-off prints as "on the schematic" for the whole row. The five
corners are those of the locked limits: tt (1.80 V, 27 C), ss_cold (1.62 V,
−40 C, high R and C), ss_hot (1.62 V, 85 C, high R and C), ff_cold (1.98 V,
−40 C, low R and C) and ss_hot_lowrc (1.62 V, 85 C, low R and C).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ss_hot_lowrc | Bench | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Trimmed f0 (kHz) | 96 to 104 | 99.04 | 100.85 | 100.12 | 99.91 | 99.89 | trim | met |
| Trimmed code | 0 to 31 | 12 | 3 | 1 | 27 | 23 | trim | not clamped |
| Q at the trimmed code | 3.0 to 5.5 | 4.11 | 4.31 | 4.11 | 3.96 | 3.33 | trim | met |
| Q, 100 fF at in | 3.0 to 5.5 | 3.88 | 4.05 | 3.86 | 3.78 | 3.20 | trim | met |
| Q, 1 Gohm source | 3.0 to 5.5 | 4.60 | 4.92 | 4.69 | 4.34 | 3.60 | trim | met |
| Q over the 32 codes, largest deviation from code 12 (%) | ≤ 5 | 0.42 | 0.62 | 1.42 | 0.65 | 3.44 | qcodes | met |
| Step decay, worst of 32 codes, 30 fF | ≤ 0.9 | 0.050 | 0.121 | 0.105 | 0.013 | 0.009 | step | met |
| Step decay, codes 0 and 31, 20 mismatch draws | ≤ 0.9 | 0.083 | | | | | step_ends | met |
| σ/mean of Q, 20 draws, code 0 and code 31 (%) | ≤ 7.5, stretch | 9.4, 10.0 | | | | | step_ends | missed, pending |
| OUTPB over OUTPA, outputs held (extracted) | 1.98 to 2.02 | 1.988 | 1.982 | 1.989 | 1.986 | 1.989 | core | met |
| OUTM bandwidth, MHz (extracted) | ≥ 5 at ss_hot | 8.31 | 7.48 | 7.31 | 9.77 | 8.07 | core | met |
| OUTPA and OUTM level (V) | ≥ 0.75 | 0.903 | 0.885 | 0.943 | 0.864 | 1.087 | core | met |
| Switch R_on·C, worst segment (ns) | ≤ 3 | 0.10 | 0.23 | 0.47 | 0.03 | 1.25 | switches | met |
| OUTPA THD at f0, 0.4 IBIAS peak (%) | ≤ 1 at tt | 0.798 | | | | | thd | met |
| Supply current (uA) | ≤ 40 at tt | 25.1 | | | | | supply | met |
| Start-up, 1 us ramp (us) | ≤ 50 | 5.08 | 6.11 | 6.05 | 4.26 | 4.85 | startup | met |
| Start-up, 1 ms ramp (us) | ≤ 50 | 0 | 0 | 0 | 0 | 32.6 | startup | met |
| vret follower step decay | ≤ 0.9 | 0.007 | 0.007 | 0.007 | 0.007 | 0.005 | vret_step | met |
| Input noise at 100 kHz (pA/√Hz) | ≤ 5, stretch | 3.12 | 2.72 | 3.10 | 3.38 | 4.45 | noise | met |
| Model against transistors on f0 (%) | ≤ 2 | | | | | | model | not built, pending |
| 3-sigma Q spread, model (%) | ≤ 15, stretch | | | | | | model | not built, pending |

A start-up time of 0 means that the supply current was already within 5% of
its forced-on value when the supply crossed 90% of vdd. With the 1 ms ramp at
ss_hot_lowrc the section needs about 1.51 V to reach its full current, which
the ramp passes 33 us after 90% of vdd. The drawn core's own configuration
(`signoff run signoff/pisplit_core.toml`) passes DRC, LVS and extraction and
holds core_ratio on the extracted core alone. signoff/pending lists every row
and target that is not met and every part that is not built, with its reason.

The crossing sweep (`signoff run signoff/crossings.toml`, run on the same
commit) takes the trim and startup benches over the five MOS corners, res and
cap together low, typical and high, −40 and 85 C, and 1.62 and 1.98 V. All 60
crossings hold the specification's limits. Its figures are summarised in the
table below.

| Figure | Least | Greatest | Where |
| --- | --- | --- | --- |
| Trimmed f0 (kHz) | 98.76 | 101.53 | |
| Trimmed Q | 3.03 | 4.54 | sf, low R and C, 85 C, 1.98 V; sf, high R and C, −40 C, 1.98 V |
| Change of trimmed Q from 1.62 V to 1.98 V (%) | | 1.21 | fs, low R and C, −40 C |
| Start-up, either ramp (us) | 0 | 37.9 | sf, low R and C, −40 C, 1.62 V, 1 ms ramp |

Trimmed Q stays inside the design target of 3.6 to 4.4 at 43 of the 60
crossings. The low end comes from the hot, low-resistance corners, where
IBIAS reaches 2.2 uA and R1/R2 and B both fall (section 5).

## 2 Set-up

The project needs ngspice 45, xschem, Magic, netgen and the project's sign-off
command `signoff` on PATH, the SKY130 kit (sky130A) under `$PDK_ROOT`, Python 3
with numpy, scipy, matplotlib and pytest, and `$PYTHON_EXE` with the klayout
module for the layout picture. The commands are listed in the table below.

| Command | Does |
| --- | --- |
| `make` | builds every netlist from its schematic or script and runs the section at tt, printing f0, Q, the centre-band gains to OUTPA and OUTM and the supply current |
| `make layout` | draws the core from layout/pisplit_core.tcl into build/layout |
| `make check` | builds everything, runs the pytest tests, then `signoff run` on every configuration in signoff/ (pisplit.toml, pisplit_core.toml and crossings.toml) |
| `make crossings` | the crossing sweep alone |
| `make mismatch` | sigma of Q split by device group (scripts/q_mismatch.py), a design aid outside CI |
| `make plots`, `make layout-png` | the curves and the layout picture in doc/ |

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that fails is listed in signoff/pending.
CI runs `bash .ci/run`, which installs what it uses and then runs `make check`.

## 3 Ports

The section's ports are listed in the table below. The next stage and the
source must meet the conditions in the last column, because the benches that
hold the specification's rows are built on them.

| Port | Direction | DC level | Function and conditions |
| --- | --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V | Supply and ground |
| in | input | `vret`, 0.61 V (ss_cold) to 0.81 V (ss_hot_lowrc) | Signal current from a source of 10 Mohm or more. Source capacitance 30 fF nominal, 100 fF at most; the design is centred on 10 Mohm and 30 fF, and Q rises toward an open source (datasheet row "Q, 1 Gohm source") |
| outpa | output | 0.86 to 1.09 V | +7 centre-band current on IBIAS of DC. Load: one diode-connected nfet_01v8 of W 0.5 um and L 5 um per IBIAS; the load must hold OUTPA at 0.75 V or more at every corner |
| outm | output | 0.87 to 1.09 V | −14 centre-band current on 2·IBIAS of DC. Load: two such devices in parallel, holding OUTM at 0.75 V or more |
| trim4 to trim0 | input | 0 or vdd, static | Capacitor code, trim4 the MSB; each pin drives its switch gates directly. Code 0 gives the highest f0 |

A wide, short next-stage diode (W 5 um, L 0.5 um) pulls OUTPA and OUTM down to
the tail level and takes M2A and M1B out of saturation. With that load the
trimmed Q was 2.62 at tt and 1.12 at ff, 85 C and 1.62 V, against 3.98 and
3.57 with the reference load (trim bench with the load swapped, run outside
CI on an earlier revision).

## 4 Blocks

Each leaf is an xschem schematic or a netlist typed out by a committed script,
and the top is hand-written SPICE. The blocks are listed in the table below.

| Cell | Source | Contents |
| --- | --- | --- |
| pisplit_bias | xschem/pisplit_bias.sch, written by scripts/gen_bias.py | Constant-gm beta multiplier, K = 2, each side at 2·IBIAS in composites two units deep (1x side 2 × 3 core units, 2x side 2 × 6, pMOS 2 × 4 per side), R_B of three strings of 25.5 res_high_po units in parallel, low-VT cascodes on the 2x side, cascoded pMOS mirror, cascode gate and a start-up whose leg turns off |
| pisplit_sources | xschem/pisplit_sources.sch, written by scripts/gen_bias.py | Cascoded pfet_01v8 sources, each IBIAS a 2 × 2 composite of the bias core's pMOS unit (IBIAS into amp, 2·IBIAS into in, 2·IBIAS into outpa, 4·IBIAS into outm), the 6·IBIAS cascoded nfet tail on a three-unit reference, the vref replica on a level of 112 units with a low-VT clamp and 2.3 pF of gate capacitance, and the vret follower 30 units above vref |
| pisplit_core | xschem/pisplit_core.sch, drawn by layout/pisplit_core.tcl | Six identical nfet_01v8 units of W 1.65 um and L 6 um in two fingers (M1A, M1B of two, M2A, M2B of two), the bias core's unit |
| pisplit_r1 | xschem/pisplit_r1.sch, written by scripts/gen_r1.py | R1, 135 res_high_po units of W 0.69 um and L 4.7 um in series |
| pisplit_c1, pisplit_c2 | spice/pisplit_c1.spice and spice/pisplit_c2.spice, written by scripts/gen_arrays.py | 5-bit binary arrays of one cap_mim_m3_1 unit (3.52 um square), 4 units per LSB in C1 and 7 in C2, a fixed part of 26 LSB and 7 more C2 units, nfet_01v8 switches of 0.55 um per unit on the in side, per-unit parasitics from an extracted unit |
| pisplit | spice/pisplit.spice | The section, with estimated wiring loads at in and amp |

## 5 Design

The current into `amp` is

    i_amp / i_in = s R1 C2 / (s² R1 R2 C1 C2 + s D + 1),   D = R1 C1 + R2 C2 + R1 C2 − B R1 C2

with R2 = 2/gm the amplifier's input resistance and B = 2 the OUTPB gain. With
R1 = 1.75·R2 and C2 = 1.75·C1 the damping D is 0.4375·R2C1, so Q = 4 and
f0 = 1/(2π·1.75·R2C1). Q moves about 14 times as fast as B and 3.5 times as
fast as R1/R2 or C2/C1. R1 and R_B are strings of one resistor unit, and every
core device is the bias core's nMOS unit, so gm tracks 1/R_B and R1/R2 holds
over process and temperature. C2/C1 is a count of one capacitor unit. R1 is
centred on the loaded Q at the tt code, which absorbs OUTPB's output
resistance (OUTPB's conductance is 1.8% of 1/R1), the 10 Mohm source and the
fixed parasitics.

gm·R_B of a beta multiplier falls as its inversion level rises, and IBIAS runs
from 0.89 uA (ss_cold) to 2.22 uA (ss_hot_lowrc). The bias core's nMOS sides
therefore run at 4/3 of the core unit's current density, so the core unit's
gm rises against the bias unit's as IBIAS rises. R1/R2 (core bench) is 2.212
at tt, within 0.6% of it at ss_cold, ss_hot and ff_cold, and 2.9% under it at
ss_hot_lowrc. Fixed capacitance at `in` and `amp` would make Q move with the
code, so the arrays carry seven fixed C2 units that balance it, and Q stays
within 3.5% of its code-12 value over the 32 codes at every corner.

The DC levels are listed in the table below (core bench, on the same run as
section 1).

| Node | tt | ss_cold | ss_hot | ff_cold | ss_hot_lowrc | Set by |
| --- | --- | --- | --- | --- | --- | --- |
| IBIAS (uA) | 1.29 | 0.89 | 1.29 | 1.25 | 2.22 | beta multiplier |
| tail (V) | 0.272 | 0.257 | 0.246 | 0.278 | 0.261 | vref less the VGS of M2, vref a replica over the level |
| in (V) | 0.691 | 0.609 | 0.711 | 0.646 | 0.809 | vret follower, 30 units above vref |
| outpa (V) | 0.903 | 0.885 | 0.943 | 0.864 | 1.087 | the next-stage load |
| vdd less amp (V) | 0.72 | 0.54 | 0.56 | 0.89 | 0.46 | cascode headroom of the IBIAS source |
| B, OUTPB into R1 | 1.936 | 1.934 | 1.934 | 1.933 | 1.926 | tail and output conductance |

IBIAS moves by 0.11% and `in` by 0.8 mV from 1.62 V to 1.98 V (core bench at
tt with the supply at both ends), because every device whose drain would
follow the supply is cascoded. `in` sits 0.42 V
above the tail at tt, which keeps M2B out of its low-VDS region for the held
OUTPB ratio and for OUTPA distortion.

## 6 Verification

The benches are listed in the table below. Each section deck includes the top
level, feeds `in` from a voltage source through 10 Mohm and 30 fF with real
edges, and loads OUTPA and OUTM with the reference loads. Gains are taken over
the source's short-circuit current, so the source shunts R1 as it does in use.
Every run uses one thread, a fixed seed and `reltol=1e-4`.

| Bench | Kind | Prints | Rows |
| --- | --- | --- | --- |
| trim | command, benches/trim.py | f0 at codes 8 and 24, the fitted code, clamped, f0_khz, q, Q at 10, 100 and 1000 Mohm | f0_trimmed, q_trimmed, f0_typical, q_source_cap, q_source_res |
| qcodes | deck, with benches/qcodes_post.py | Q and f0 at each of the 32 codes, spread against code 12 | q_code_spread |
| step | deck, with benches/step_post.py | decay at each of the 32 codes | step_decay, step_decay_source_cap |
| step_ends | deck, with benches/step_post.py | decay and q at codes 0 and 31 | step_decay_mismatch (20 draws), q_sigma_code0 and q_sigma_code31 (stretch) |
| core | deck | ratio_pb_pa and b_gain with both outputs held, their loaded values, gout_r1, r1_over_r2, outm_bw_mhz, IBIAS, levels and VDS margins | core_ratio, outm_bandwidth, outpa_level, outm_level |
| switches | deck | R_on·C of every switch segment | switch_time_constant |
| thd | deck, with benches/thd_post.py | thd_pct at f0 and a 0.4·IBIAS OUTPA peak | outpa_thd |
| supply | deck | idd_ua from a settled transient | supply_current |
| startup | deck | startup_us after a 1 us and a 1 ms supply ramp, the start-up leg's current | bias_startup |
| vret_step | deck | vret_decay after a current step into the follower | vret_stability |
| noise | deck | in_pa_rthz at 100 kHz | input_noise (stretch) |
| section | deck | f0, Q, gains and supply current at the tt code | none (`make`) |

The project's own rows guard the ports of section 3 and the design's own
mechanisms. outpa_level and outm_level hold both outputs at 0.75 V or more,
q_source_cap and step_decay_source_cap repeat the trim and step benches with
30 fF and 100 fF at `in`, and q_source_res holds Q with a 1 Gohm source. The
step decay is computed by pisplit.measure.step_decay, which reads an early
deviation under a tenth of the expected response as a dead path. The planted
fault tests/faults/no_startup.patch ties the start-up leg's gates to vss in
the bias generator, and bias_startup must fail under it. The measurement code
in pisplit/ and the generators have pytest tests in tests/.

## 7 Layout

The core is one row of twelve half-units (one finger of each unit, W 0.83 um
as the generator draws it), each device's halves mirrored about the row's
centre, with a dummy at each end, one tail track, drain strips of equal length
for M2A and M2B, and a substrate tap ring. It is 99.6 um by 9.2 um and adds
12 fF of wiring at `amp`. signoff/pisplit_core.toml runs DRC (the kit's
KLayout deck and Magic's full rules), LVS and extraction on it, and its planted
fault (tests/faults/outpb_half_on_outpa.patch, one OUTPB half-unit's drain on
OUTPA) must fail LVS.

![pisplit_core layout](doc/pisplit_core.png)

The curves below were made by `make plots` (scripts/plot_curves.py, which
writes both PNG files) on commit c5fd05c, at tt with the core's schematic,
with the same source and loads as the benches.

![OUTPA and OUTM current gain at codes 0, 12 and 31](doc/response_tt.png)

![OUTPA step response at code 12](doc/step_tt.png)

doc/design_review.rst holds the review findings and the test or run for each,
and doc/design_notes.rst the design failures met so far.
