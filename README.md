# pisplit

pisplit is a current-mode second-order bandpass section for a sensor or audio
front end in SKY130 at 1.8 V. It is centred on 100 kHz with a Q of 4, and a
static 5-bit word scales both filter capacitors together, so the host can pull
the centre frequency back to 100 kHz after power-up or a change of temperature
while Q stays put. The active element is the split nMOS differential pair with
three current outputs (−2, +1, +2) from "Multiple output CMOS current
amplifier" (Bulletin of the Polish Academy of Sciences: Technical Sciences,
vol. 64, no. 2, 2016, sections 2 and 5), moved from the paper's ±0.6 V
supplies to one 1.8 V supply. Every block is first-cut transistors on the
schematic; nothing is drawn yet.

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
this revision, run on 2026-12-25. Every figure comes from the schematic
(ngspice 45 on the kit's models, junction areas and estimated wire loads),
none from an extracted layout, and each names the bench that printed it. The
four corners are those of the locked limits: tt (1.80 V, 27 C), ss_cold
(1.62 V, −40 C, high R and C), ss_hot (1.62 V, 85 C, high R and C) and ff_cold
(1.98 V, −40 C, low R and C).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench | Status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Trimmed f0 (kHz) | 96 to 104 | 99.38 | 100.17 | 100.48 | 100.24 | trim | met |
| Trimmed code | 0 to 31 | 12 | 3 | 1 | 28 | trim | not clamped |
| Q at the trimmed code | 3.0 to 5.5 | 3.98 | 3.87 | 3.65 | 4.21 | trim | met |
| Step decay, worst of 32 codes | ≤ 0.9 | 0.033 | 0.081 | 0.106 | 0.013 | step | met |
| Step decay, codes 0 and 31, 20 mismatch draws | ≤ 0.9 | 0.059 | | | | step_ends | met |
| OUTPB over OUTPA, OUTPB into R1 | 1.98 to 2.02 | 1.902 | 1.889 | 1.898 | 1.892 | core | unmet, pending |
| OUTPB over OUTPA, OUTPB shorted (printed only) | | 2.009 | 1.993 | 2.009 | 2.001 | core | |
| B, OUTPB into R1 over the current into amp | | 1.932 | 1.931 | 1.932 | 1.930 | core | printed |
| OUTM bandwidth (MHz) | ≥ 5 at ss_hot | 10.63 | 9.57 | 9.11 | 12.67 | core | met |
| OUTPA THD at f0, 0.4 IBIAS peak (%) | ≤ 1 at tt | 0.866 | | | | thd | met |
| Supply current (uA) | ≤ 40 at tt | 28.9 | | | | supply | met |
| Start-up, 1 us ramp (us) | ≤ 50 | 1.01 | 1.10 | 1.32 | 0.73 | startup | met |
| Start-up, 1 ms ramp (us) | ≤ 50 | 0 | 0 | 0 | 0 | startup | met |
| Input noise at 100 kHz (pA/√Hz) | ≤ 5, stretch | 4.26 | 3.20 | 3.52 | 4.66 | noise | met |
| Model against transistors on f0 (%) | ≤ 2 | | | | | model | not built, pending |
| 3-sigma Q spread, model (%) | ≤ 15, stretch | | | | | model | not built |

A start-up time of 0 means that the supply current was already within 5% of
its forced-on value when the supply crossed 90% of vdd. The project's own rows
(section 6) are met at every corner, and signoff/pending lists every row that
is not met and every part that is not built, with its reason.

## 2 Set-up

The project needs ngspice 45, xschem, Magic, netgen and the project's sign-off
command `signoff` on PATH, the SKY130 kit (sky130A) under `$PDK_ROOT`, and
Python 3 with numpy, scipy, matplotlib and pytest. Two commands do all the
set-up and checking:

| Command | Does |
| --- | --- |
| `make` | builds every netlist from its schematic or script and runs the section at tt, printing f0, Q, the centre-band gains to OUTPA and OUTM and the supply current |
| `make check` | builds everything, runs the pytest tests, then `signoff run signoff/pisplit.toml` |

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
| in | input | `vret`, 0.59 V (ss_cold) to 0.80 V (ss_hot) | Signal current from a source of 10 Mohm or more. Source capacitance 30 fF nominal, 100 fF at most; the design is centred on 30 fF |
| outpa | output | 0.89 to 0.97 V | +7 centre-band current on IBIAS of DC. Load: one diode-connected nfet_01v8 of W 0.5 um and L 5 um per IBIAS; the load must hold OUTPA at 0.75 V or more at every corner |
| outm | output | 0.90 to 0.98 V | −14 centre-band current on 2·IBIAS of DC. Load: two such devices in parallel, holding OUTM at 0.75 V or more |
| trim4 to trim0 | input | 0 or vdd, static | Capacitor code, trim4 the MSB; each pin drives its switch gates directly. Code 0 gives the highest f0 |

A wide, short next-stage diode (W 5 um, L 0.5 um) pulls OUTPA and OUTM down to
the tail level and takes M2A and M1B out of saturation. With that load the
trimmed Q was 2.62 at tt and 1.12 at ff, 85 C and 1.62 V, against 3.98 and
3.57 with the reference load (trim bench with the load swapped, run outside
CI).

## 4 Blocks

Each leaf is an xschem schematic or a netlist typed out by a committed script,
and the top is hand-written SPICE.

| Cell | Source | Contents |
| --- | --- | --- |
| pisplit_bias | xschem/pisplit_bias.sch | Constant-gm beta multiplier, K = 2 (two 1x and four 2x units), R_B of 6.5 res_high_po units, cascoded pMOS mirror, cascode gate and a start-up whose leg turns off |
| pisplit_sources | xschem/pisplit_sources.sch | Cascoded pfet_01v8 sources (IBIAS into amp, 2·IBIAS into in, 2·IBIAS into outpa, 4·IBIAS into outm), the 6·IBIAS cascoded nfet tail on a three-unit reference, the vref replica with 2.3 pF of gate capacitance, and the vret follower |
| pisplit_core | xschem/pisplit_core.sch | Six identical nfet_01v8 units of W 1.65 um and L 6 um (M1A, M1B of two, M2A, M2B of two), each the bias core's 1x device |
| pisplit_r1 | xschem/pisplit_r1.sch, written by scripts/gen_r1.py | R1, 124 res_high_po units of W 0.69 um and L 4.7 um in series |
| pisplit_c1, pisplit_c2 | spice/pisplit_c1.spice and spice/pisplit_c2.spice, written by scripts/gen_arrays.py | 5-bit binary arrays of one cap_mim_m3_1 unit (3.75 um square), 4 units per LSB in C1 and 7 in C2, a fixed part of 26 LSB, nfet_01v8 switches on the in side |
| pisplit | spice/pisplit.spice | The section, with estimated wiring loads at in and amp |

## 5 Design

The current into `amp` is

    i_amp / i_in = s R1 C2 / (s² R1 R2 C1 C2 + s D + 1),   D = R1 C1 + R2 C2 + R1 C2 − B R1 C2

with R2 = 2/gm the amplifier's input resistance and B = 2 the OUTPB gain. With
R1 = 1.75·R2 and C2 = 1.75·C1 the damping D is 0.4375·R2C1, so Q = 4 and
f0 = 1/(2π·1.75·R2C1). Q moves about 14 times as fast as B and 3.5 times as
fast as R1/R2 or C2/C1. Every core device is a copy of the bias core's 1x unit
at IBIAS, so gm tracks 1/R_B and R1/R2 holds over process and temperature;
C2/C1 is a count of one capacitor unit. R1 is centred on the loaded Q at the
tt code, which absorbs OUTPB's output resistance (about 6 Mohm), the 10 Mohm
source and the fixed parasitics.

The DC levels are listed in the table below (core bench, schematic).

| Node | tt | ss_cold | ss_hot | ff_cold | Set by |
| --- | --- | --- | --- | --- | --- |
| IBIAS (uA) | 1.51 | 0.97 | 1.45 | 1.49 | beta multiplier |
| tail (V) | 0.344 | 0.254 | 0.334 | 0.297 | vref less the VGS of M2, vref a replica over 80 resistor units |
| in (V) | 0.786 | 0.586 | 0.803 | 0.672 | vret follower, 74 units above vref |
| outpa (V) | 0.934 | 0.899 | 0.972 | 0.892 | the next-stage load |
| vdd less amp (V) | 0.62 | 0.55 | 0.45 | 0.86 | cascode headroom of the IBIAS source |

`in` sits 0.44 V above the tail at tt, which keeps M2B out of its low-VDS
region for OUTPA distortion, and at 0.59 V at ss_cold, which keeps the C2
switches on at 1.62 V and −40 C. The tail stays at 0.25 V or more and the
cascodes of the IBIAS source keep 0.45 V at 1.62 V.

## 6 Verification

The benches are listed in the table below. Each deck includes the top level,
feeds `in` from a voltage source through 10 Mohm and 30 fF with real edges,
and loads OUTPA and OUTM with the reference loads. Every run uses one thread,
a fixed seed and `reltol=1e-4`.

| Bench | Kind | Prints | Rows |
| --- | --- | --- | --- |
| trim | command, benches/trim.py | f0 at codes 8 and 24, the fitted code, clamped, f0_khz, q | f0_trimmed, q_trimmed, f0_typical, q_source_cap |
| step | deck | decay at each of the 32 codes | step_decay, step_decay_source_cap |
| step_ends | deck | decay and q at codes 0 and 31 | step_decay_mismatch (20 draws) |
| core | deck | ratio_pb_pa, b_gain and their shorted-OUTPB values at 1 kHz, outm_bw_mhz, the DC load currents and levels | core_ratio, outm_bandwidth, outpa_level, outm_level |
| thd | deck, with benches/thd_post.py | thd_pct at f0 and a 0.4·IBIAS OUTPA peak | outpa_thd |
| supply | deck | idd_ua from a settled transient | supply_current |
| startup | deck | startup_us after a 1 us and a 1 ms supply ramp, the start-up leg's current | bias_startup |
| noise | deck | in_pa_rthz at 100 kHz | input_noise (stretch) |
| section | deck | f0, Q, gains and supply current at the tt code | none (`make`) |

The project's own rows guard the ports of section 3: outpa_level and
outm_level hold both outputs at 0.75 V or more, and q_source_cap and
step_decay_source_cap repeat the trim and step benches with 30 fF and 100 fF
at `in` (Q 3.46 at ss_hot with 100 fF). One planted fault
(tests/faults/no_startup.patch) ties the start-up leg's gates to vss, and
bias_startup must fail under it. The measurement code in pisplit/ has pytest
tests in tests/.

The curves below were made by `make plots` (scripts/plot_curves.py, which
writes both PNG files) on this revision, at tt on the schematic, with the
same source and loads as the benches.

![OUTPA and OUTM current gain at codes 0, 12 and 31](doc/response_tt.png)

![OUTPA step response at code 12](doc/step_tt.png)

doc/design_review.rst holds the review findings and the test or run for each,
and doc/design_notes.rst the design failures met so far.
