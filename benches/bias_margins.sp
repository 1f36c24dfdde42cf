* bias_margins.sp  pisplit bias VDS margins and start-up leg, schematic bias
.include ../spice/pisplit.spice
.include fixture.spice

* Device values are read by their schematic names, so this bench runs where
* the bias is a schematic (the drawn core's configuration); an extracted bias
* has its devices renumbered.

* The operating point can fail to converge at the cold corners; gear keeps the
* transient that replaces it from settling in another state.
.option method=gear

* Bias, sources and core as in the section, OUTPB into R1 to vret
xbias    vdd 0 vbp vcasp pisplit_bias
xsources vdd 0 vbp vcasp ampsrc in outpa outm tail vref vret vcasn pisplit_sources
vampsrc  ampsrc amp 0
xcore    amp outpa in outm vref tail 0 vcasn xa xb pisplit_core
xqword   q4 q3 q2 q1 q0 0 pisplit_qword code=18 level={vdd}
xr1      in vret vdd 0 q4 q3 q2 q1 q0 pisplit_r1
xlpa     outpa 0 pisplit_load
xlm1     outm 0 pisplit_load
xlm2     outm 0 pisplit_load
vdd      vdd 0 {vdd}

* working state of the bias
.nodeset v(vbp)=0.5 v(vcasp)=0.3 v(xbias.vbn)=0.77 v(xbias.ncas)=0.8 v(xbias.kick)=0

.control
set num_threads=1
op

* IBIAS shows that the bias is in its working state
let ibias_ua = i(vampsrc) * 1e6
echo "ibias_ua = $&ibias_ua"

* ---------------------------------------------------------------------------
* gm of the 1x side times R_B
* ---------------------------------------------------------------------------

* Each 1x stack is an upper unit over a lower one; the lower unit's drain
* conductance degenerates the upper one's source.
let gm_1x = 0
let upper = @m.xbias.xmn1a1.msky130_fd_pr__nfet_01v8[gm] + @m.xbias.xmn1a1.msky130_fd_pr__nfet_01v8[gmbs] + @m.xbias.xmn1a1.msky130_fd_pr__nfet_01v8[gds]
let gm_1x = gm_1x + (@m.xbias.xmn1a1.msky130_fd_pr__nfet_01v8[gm] * @m.xbias.xmn1a2.msky130_fd_pr__nfet_01v8[gds] + upper * @m.xbias.xmn1a2.msky130_fd_pr__nfet_01v8[gm]) / (@m.xbias.xmn1a2.msky130_fd_pr__nfet_01v8[gds] + upper)
let upper = @m.xbias.xmn1b1.msky130_fd_pr__nfet_01v8[gm] + @m.xbias.xmn1b1.msky130_fd_pr__nfet_01v8[gmbs] + @m.xbias.xmn1b1.msky130_fd_pr__nfet_01v8[gds]
let gm_1x = gm_1x + (@m.xbias.xmn1b1.msky130_fd_pr__nfet_01v8[gm] * @m.xbias.xmn1b2.msky130_fd_pr__nfet_01v8[gds] + upper * @m.xbias.xmn1b2.msky130_fd_pr__nfet_01v8[gm]) / (@m.xbias.xmn1b2.msky130_fd_pr__nfet_01v8[gds] + upper)
let upper = @m.xbias.xmn1c1.msky130_fd_pr__nfet_01v8[gm] + @m.xbias.xmn1c1.msky130_fd_pr__nfet_01v8[gmbs] + @m.xbias.xmn1c1.msky130_fd_pr__nfet_01v8[gds]
let gm_1x = gm_1x + (@m.xbias.xmn1c1.msky130_fd_pr__nfet_01v8[gm] * @m.xbias.xmn1c2.msky130_fd_pr__nfet_01v8[gds] + upper * @m.xbias.xmn1c2.msky130_fd_pr__nfet_01v8[gm]) / (@m.xbias.xmn1c2.msky130_fd_pr__nfet_01v8[gds] + upper)
let rb_current = 0
let rb_current = rb_current + @m.xbias.xmn2a2.msky130_fd_pr__nfet_01v8[id]
let rb_current = rb_current + @m.xbias.xmn2b2.msky130_fd_pr__nfet_01v8[id]
let rb_current = rb_current + @m.xbias.xmn2c2.msky130_fd_pr__nfet_01v8[id]
let rb_current = rb_current + @m.xbias.xmn2d2.msky130_fd_pr__nfet_01v8[id]
let rb_current = rb_current + @m.xbias.xmn2e2.msky130_fd_pr__nfet_01v8[id]
let rb_current = rb_current + @m.xbias.xmn2f2.msky130_fd_pr__nfet_01v8[id]
let rb_current = rb_current + @m.xbias.xmn2g2.msky130_fd_pr__nfet_01v8[id]
let rb_current = rb_current + @m.xbias.xmn2h2.msky130_fd_pr__nfet_01v8[id]
let rb_current = rb_current + @m.xbias.xmn2i2.msky130_fd_pr__nfet_01v8[id]
let rb_current = rb_current + @m.xbias.xmn2j2.msky130_fd_pr__nfet_01v8[id]
let rb_current = rb_current + @m.xbias.xmn2k2.msky130_fd_pr__nfet_01v8[id]
let rb_current = rb_current + @m.xbias.xmn2l2.msky130_fd_pr__nfet_01v8[id]
let rb_ohm = v(xbias.nrb) / rb_current
let gm_rb = gm_1x * rb_ohm
let rb_kohm = rb_ohm / 1000
echo "rb_kohm = $&rb_kohm"
echo "gm_rb = $&gm_rb"

* ---------------------------------------------------------------------------
* VDS less VDSAT; composites are read at their drain-side unit
* ---------------------------------------------------------------------------

let m_mirror_1x = abs(@m.xbias.xmp1a1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmp1a1.msky130_fd_pr__pfet_01v8[vdsat])
let m_mirror_2x = abs(@m.xbias.xmp2a1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmp2a1.msky130_fd_pr__pfet_01v8[vdsat])
let m_cascode_1x = abs(@m.xbias.xmc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmc1.msky130_fd_pr__pfet_01v8[vdsat])
let m_cascode_2x = abs(@m.xbias.xmc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmc2.msky130_fd_pr__pfet_01v8[vdsat])
let m_stack_2x = abs(@m.xbias.xmn2a1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmn2a1.msky130_fd_pr__nfet_01v8[vdsat])
let m_casc_2x = abs(@m.xbias.xmnc2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmnc2a.msky130_fd_pr__nfet_01v8[vdsat])
let m_gate_sink = abs(@m.xbias.xmnw.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmnw.msky130_fd_pr__nfet_01v8[vdsat])

let margin_bias_core_v = m_mirror_1x
let margin_bias_core_v = (margin_bias_core_v + m_mirror_2x - abs(margin_bias_core_v - m_mirror_2x)) / 2
let margin_bias_core_v = (margin_bias_core_v + m_cascode_1x - abs(margin_bias_core_v - m_cascode_1x)) / 2
let margin_bias_core_v = (margin_bias_core_v + m_cascode_2x - abs(margin_bias_core_v - m_cascode_2x)) / 2
let margin_bias_core_v = (margin_bias_core_v + m_stack_2x - abs(margin_bias_core_v - m_stack_2x)) / 2
let margin_bias_core_v = (margin_bias_core_v + m_casc_2x - abs(margin_bias_core_v - m_casc_2x)) / 2

* The cascode-gate sink runs in light triode at 1.62 V, 85 C and low R,
* where it only trims the current of the vcasp diode, so it is printed on its
* own and kept out of the worst margin.
let margin_cascode_gate_v = m_gate_sink
echo "margin_bias_core_v = $&margin_bias_core_v"
echo "margin_cascode_gate_v = $&margin_cascode_gate_v"

* ---------------------------------------------------------------------------
* Start-up leg and its detector in the working state
* ---------------------------------------------------------------------------

let leg = @m.xbias.xmsk.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xmskc.msky130_fd_pr__nfet_01v8[id]
let startup_leg_na = leg * 1e9
let detector = @m.xbias.xmsu.msky130_fd_pr__pfet_01v8[id]
let startup_detector_na = abs(detector) * 1e9
echo "startup_leg_na = $&startup_leg_na"
echo "startup_detector_na = $&startup_detector_na"
.endc
.end
