* core.sp  pisplit core ratio, B, bandwidth, levels and bias headroom
.include ../spice/pisplit.spice
.include fixture.spice

.csparam supply = {vdd}
.param hold_pb = 0.7
.param hold_pa = 0.9

* The nodesets below start the solver in the working state, and gear keeps
* any transient that replaces a failed point from settling in another one.
.option method=gear

* ---------------------------------------------------------------------------
* Loaded copy, as in the section: OUTPB into R1, OUTPA and OUTM into loads
* ---------------------------------------------------------------------------

xbias    vdd 0 vbp vcasp pisplit_bias
xsources vdd 0 vbp vcasp ampsrc in outpa outm tail vref vret vcasn pisplit_sources
xcore    ampcore outpacore incore outmcore vref tail 0 vcasn xa xb pisplit_core
xqword   q4 q3 q2 q1 q0 0 pisplit_qword code=18 level={vdd}
xr1      in vret vdd 0 q4 q3 q2 q1 q0 pisplit_r1
vdd      vdd 0 {vdd}

* amp source and core pins through ammeters
vampsrc  ampsrc amp 0
vamp     amp ampcore 0
vpb      in incore 0
vpacore  outpa outpacore 0
vmcore   outm outmcore 0

* loads
vpa      outpa pa 0
xlpa     pa 0 pisplit_load
vm       outm m 0
xlm1     m 0 pisplit_load
xlm2     m 0 pisplit_load

* Signal into amp, 10 Mohm source, DC blocked. The capacitor is small so it
* charges within the transient whatever the starting state; every AC figure
* is a ratio of measured currents, so the input's size does not matter.
vsig     sig 0 dc 0 ac 1
csig     sig sigc 1p
rsrc     sigc amp 10meg

* ---------------------------------------------------------------------------
* Held copy: OUTPB and OUTPA on DC sources at the loaded copy's levels
* ---------------------------------------------------------------------------

xbias2    vdd 0 vbp2 vcasp2 pisplit_bias
xsources2 vdd 0 vbp2 vcasp2 ampsrc2 pb2 pa2 outm2 tail2 vref2 vret2 vcasn2 pisplit_sources
xcore2    ampcore2 pacore2 pbcore2 outm2 vref2 tail2 0 vcasn2 xa2 xb2 pisplit_core

vampsrc2  ampsrc2 amp2 0
vamp2     amp2 ampcore2 0
vpb2      pb2 pbcore2 0
vpa2      pa2 pacore2 0
vholdpb   pb2 0 dc {hold_pb} ac 0
vholdpa   pa2 0 dc {hold_pa} ac 0
xlm21     outm2 0 pisplit_load
xlm22     outm2 0 pisplit_load

csig2     sig sigc2 1p
rsrc2     sigc2 amp2 10meg

* Working state of both bias copies. The pMOS gate levels hang from vdd;
* fixed values put vbp 0.12 V off at 1.62 V, and the operating point then
* failed gmin and source stepping and came from ngspice's transient op.
.nodeset v(vbp)={vdd-1.18} v(vcasp)={vdd-1.39} v(xbias.vbn)=0.8 v(xbias.ncas)=0.81 v(xbias.kick)=0
.nodeset v(vbp2)={vdd-1.18} v(vcasp2)={vdd-1.39} v(xbias2.vbn)=0.8 v(xbias2.ncas)=0.81 v(xbias2.kick)=0

* Levels of both copies. Without them the point still fails at ss_cold.
.nodeset v(amp)=1.08 v(in)=0.65 v(outpa)=0.9 v(outm)=0.9 v(tail)=0.26 v(vref)=1.09
.nodeset v(vcasn)=1.17 v(vret)=0.66 v(xa)=0.5 v(xb)=0.5
.nodeset v(amp2)=1.08 v(outm2)=0.9 v(tail2)=0.26 v(vref2)=1.09
.nodeset v(vcasn2)=1.17 v(vret2)=0.66 v(xa2)=0.5 v(xb2)=0.5
.nodeset v(xsources.shift)=1.18 v(xsources.level)=0.3 v(xsources.follow)=0.8
.nodeset v(xsources.tailgate)=0.69 v(xsources.tailref)=0.61 v(xsources.tailmid)=0.07
.nodeset v(xsources.tailmidr)=0.07
.nodeset v(xsources2.shift)=1.18 v(xsources2.level)=0.3 v(xsources2.follow)=0.8
.nodeset v(xsources2.tailgate)=0.69 v(xsources2.tailref)=0.61 v(xsources2.tailmid)=0.07
.nodeset v(xsources2.tailmidr)=0.07

* R1 on its own, for OUTPB's conductance against 1/R1
vr1       r1top 0 dc {hold_pb} ac 0
xr1test   r1top r1bottom vdd 0 q4 q3 q2 q1 q0 pisplit_r1
vr1b      r1bottom 0 dc {hold_pb}

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Operating point from a settled transient
* ---------------------------------------------------------------------------

tran 100n 200u 0 1u
meas tran outpa_dc avg i(vpa) from=150u to=200u
meas tran outm_dc avg i(vm) from=150u to=200u
meas tran amp_dc avg i(vampsrc) from=150u to=200u
meas tran tail_v avg v(tail) from=150u to=200u
meas tran in_v avg v(in) from=150u to=200u
meas tran outpa_v avg v(outpa) from=150u to=200u
meas tran outm_v avg v(outm) from=150u to=200u
meas tran amp_v avg v(amp) from=150u to=200u
meas tran vcasn_v avg v(vcasn) from=150u to=200u
meas tran xa_v avg v(xa) from=150u to=200u
meas tran xb_v avg v(xb) from=150u to=200u
let headroom_v = supply - amp_v
let in_above_tail_v = in_v - tail_v
let pair_vds_v = xb_v - tail_v
let in_above_inner_v = in_v - xb_v
let ibias_ua = amp_dc * 1e6
let outpa_load_ua = outpa_dc * 1e6
let outm_load_ua = outm_dc * 1e6
echo "ibias_ua = $&ibias_ua"
echo "outpa_load_ua = $&outpa_load_ua"
echo "outm_load_ua = $&outm_load_ua"
echo "tail_v = $&tail_v"
echo "in_v = $&in_v"
echo "in_above_tail_v = $&in_above_tail_v"
echo "amp_v = $&amp_v"
echo "outpa_v = $&outpa_v"
echo "outm_v = $&outm_v"
echo "headroom_v = $&headroom_v"
echo "vcasn_v = $&vcasn_v"
echo "xa_v = $&xa_v"
echo "xb_v = $&xb_v"
echo "pair_vds_v = $&pair_vds_v"
echo "in_above_inner_v = $&in_above_inner_v"
set ibias_a = "$&amp_dc"

* ---------------------------------------------------------------------------
* Hold OUTPB and OUTPA at the loaded levels
* ---------------------------------------------------------------------------

alter @vholdpb[dc] = $&in_v
alter @vholdpa[dc] = $&outpa_v
alter @vr1[dc] = $&in_v
alter @vr1b[dc] = $&in_v
destroy all

* The held copy's current shows that it came up in the loaded one's state.
op
let held_ibias_ua = i(vampsrc2) * 1e6
let held_tail_v = v(tail2)
echo "held_ibias_ua = $&held_ibias_ua"
echo "held_tail_v = $&held_tail_v"

* VDS less VDSAT of each level and source, on this operating point;
* composites are read at their drain-side unit. The bias core's own margins
* are read by the bias margins bench, where the bias is still a schematic.
let m_amp_unit = abs(@m.xsources.xmpampa1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsources.xmpampa1.msky130_fd_pr__pfet_01v8[vdsat])
let m_amp_casc = abs(@m.xsources.xmcamp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsources.xmcamp.msky130_fd_pr__pfet_01v8[vdsat])
let m_pb_unit = abs(@m.xsources.xmppb1a1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsources.xmppb1a1.msky130_fd_pr__pfet_01v8[vdsat])
let m_pb_casc = abs(@m.xsources.xmcpb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsources.xmcpb1.msky130_fd_pr__pfet_01v8[vdsat])
let m_pa_unit = abs(@m.xsources.xmppa1a1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsources.xmppa1a1.msky130_fd_pr__pfet_01v8[vdsat])
let m_pa_casc = abs(@m.xsources.xmcpa1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsources.xmcpa1.msky130_fd_pr__pfet_01v8[vdsat])
let m_m_unit = abs(@m.xsources.xmpm1a1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsources.xmpm1a1.msky130_fd_pr__pfet_01v8[vdsat])
let m_m_casc = abs(@m.xsources.xmcm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsources.xmcm1.msky130_fd_pr__pfet_01v8[vdsat])
let m_tail_bottom = abs(@m.xsources.xmtb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsources.xmtb1.msky130_fd_pr__nfet_01v8[vdsat])
let m_tail_casc = abs(@m.xsources.xmtc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsources.xmtc1.msky130_fd_pr__nfet_01v8[vdsat])
let m_ref_bottom = abs(@m.xsources.xmtbr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsources.xmtbr.msky130_fd_pr__nfet_01v8[vdsat])
let m_ref_casc = abs(@m.xsources.xmtcr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsources.xmtcr.msky130_fd_pr__nfet_01v8[vdsat])
let m_ref_unit = abs(@m.xsources.xmpt1a1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsources.xmpt1a1.msky130_fd_pr__pfet_01v8[vdsat])
let m_ref_src_casc = abs(@m.xsources.xmct1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsources.xmct1.msky130_fd_pr__pfet_01v8[vdsat])
let m_mpr = abs(@m.xsources.xmpra1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsources.xmpra1.msky130_fd_pr__pfet_01v8[vdsat])
let m_follower = abs(@m.xsources.xmf1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsources.xmf1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_follower_sink = abs(@m.xsources.xmf2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsources.xmf2.msky130_fd_pr__nfet_01v8[vdsat])
let m_follower_unit = abs(@m.xsources.xmpf1a1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsources.xmpf1a1.msky130_fd_pr__pfet_01v8[vdsat])
let m_follower_casc = abs(@m.xsources.xmcf1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsources.xmcf1.msky130_fd_pr__pfet_01v8[vdsat])

let margin_amp_source_v = m_amp_unit
let margin_amp_source_v = (margin_amp_source_v + m_amp_casc - abs(margin_amp_source_v - m_amp_casc)) / 2
let margin_output_sources_v = m_pb_unit
let margin_output_sources_v = (margin_output_sources_v + m_pb_casc - abs(margin_output_sources_v - m_pb_casc)) / 2
let margin_output_sources_v = (margin_output_sources_v + m_pa_unit - abs(margin_output_sources_v - m_pa_unit)) / 2
let margin_output_sources_v = (margin_output_sources_v + m_pa_casc - abs(margin_output_sources_v - m_pa_casc)) / 2
let margin_output_sources_v = (margin_output_sources_v + m_m_unit - abs(margin_output_sources_v - m_m_unit)) / 2
let margin_output_sources_v = (margin_output_sources_v + m_m_casc - abs(margin_output_sources_v - m_m_casc)) / 2
let margin_tail_v = m_tail_bottom
let margin_tail_v = (margin_tail_v + m_tail_casc - abs(margin_tail_v - m_tail_casc)) / 2
let margin_tail_v = (margin_tail_v + m_ref_bottom - abs(margin_tail_v - m_ref_bottom)) / 2
let margin_tail_v = (margin_tail_v + m_ref_casc - abs(margin_tail_v - m_ref_casc)) / 2
let margin_tail_v = (margin_tail_v + m_ref_unit - abs(margin_tail_v - m_ref_unit)) / 2
let margin_tail_v = (margin_tail_v + m_ref_src_casc - abs(margin_tail_v - m_ref_src_casc)) / 2
let margin_mpr_v = m_mpr
let margin_vret_v = m_follower
let margin_vret_v = (margin_vret_v + m_follower_sink - abs(margin_vret_v - m_follower_sink)) / 2
let margin_vret_v = (margin_vret_v + m_follower_unit - abs(margin_vret_v - m_follower_unit)) / 2
let margin_vret_v = (margin_vret_v + m_follower_casc - abs(margin_vret_v - m_follower_casc)) / 2
* worst of the levels and sources
let margin_worst_v = margin_amp_source_v
let margin_worst_v = (margin_worst_v + margin_output_sources_v - abs(margin_worst_v - margin_output_sources_v)) / 2
let margin_worst_v = (margin_worst_v + margin_tail_v - abs(margin_worst_v - margin_tail_v)) / 2
let margin_worst_v = (margin_worst_v + margin_mpr_v - abs(margin_worst_v - margin_mpr_v)) / 2
let margin_worst_v = (margin_worst_v + margin_vret_v - abs(margin_worst_v - margin_vret_v)) / 2
echo "m_amp_unit = $&m_amp_unit"
echo "m_amp_casc = $&m_amp_casc"
echo "m_pb_unit = $&m_pb_unit"
echo "m_pb_casc = $&m_pb_casc"
echo "m_tail_bottom = $&m_tail_bottom"
echo "m_tail_casc = $&m_tail_casc"
echo "m_ref_bottom = $&m_ref_bottom"
echo "m_ref_casc = $&m_ref_casc"
echo "m_ref_unit = $&m_ref_unit"
echo "m_ref_src_casc = $&m_ref_src_casc"
echo "margin_amp_source_v = $&margin_amp_source_v"
echo "margin_output_sources_v = $&margin_output_sources_v"
echo "margin_tail_v = $&margin_tail_v"
echo "margin_mpr_v = $&margin_mpr_v"
echo "margin_vret_v = $&margin_vret_v"
echo "margin_worst_v = $&margin_worst_v"

* The signal swings only the drain of each stack's top device, so the
* margins less the swing keep the bottom devices' margins apart.
let static_outputs_v = m_pb_unit
let static_outputs_v = (static_outputs_v + m_pa_unit - abs(static_outputs_v - m_pa_unit)) / 2
let static_outputs_v = (static_outputs_v + m_m_unit - abs(static_outputs_v - m_m_unit)) / 2
let static_tail_v = m_tail_bottom
let static_tail_v = (static_tail_v + m_ref_bottom - abs(static_tail_v - m_ref_bottom)) / 2
let static_tail_v = (static_tail_v + m_ref_casc - abs(static_tail_v - m_ref_casc)) / 2
let static_tail_v = (static_tail_v + m_ref_unit - abs(static_tail_v - m_ref_unit)) / 2
let static_tail_v = (static_tail_v + m_ref_src_casc - abs(static_tail_v - m_ref_src_casc)) / 2
set amp_unit = "$&m_amp_unit"
set amp_casc = "$&m_amp_casc"
set in_casc = "$&m_pb_casc"
set outpa_casc = "$&m_pa_casc"
set outm_casc = "$&m_m_casc"
set outputs_static = "$&static_outputs_v"
set tail_casc = "$&m_tail_casc"
set tail_static = "$&static_tail_v"
destroy all

* ---------------------------------------------------------------------------
* Gains at 1 kHz, held and loaded
* ---------------------------------------------------------------------------

ac dec 50 100 100meg
let ratio = real(i(vpb2) / i(vpa2))
let b = real(-i(vpb2) / i(vamp2))
let ratio_loaded = real(i(vpb) / i(vpacore))
let b_loaded = real(-i(vpb) / i(vamp))
let r2 = real(v(amp2) / i(vamp2))
meas ac ratio_pb_pa find ratio at=1k
meas ac b_gain find b at=1k
meas ac ratio_pb_pa_loaded find ratio_loaded at=1k
meas ac b_gain_loaded find b_loaded at=1k
meas ac r2_ohm find r2 at=1k
let outm_gain = mag(i(vm) / i(vamp))
meas ac outm_low find outm_gain at=1k
let edge = outm_low / sqrt(2)
meas ac outm_bw when outm_gain = edge fall=1
let outm_bw_mhz = outm_bw / 1e6
echo "ratio_pb_pa = $&ratio_pb_pa"
echo "b_gain = $&b_gain"
echo "ratio_pb_pa_loaded = $&ratio_pb_pa_loaded"
echo "b_gain_loaded = $&b_gain_loaded"
echo "outm_low_gain = $&outm_low"
echo "outm_bw_mhz = $&outm_bw_mhz"
set r2_ohm = "$&r2_ohm"

* Margins less the signal swing at a 0.4 IBIAS OUTPA peak: amp swings by
* the peak times R2, the tail by half of that, and in at f0 by sqrt(2)
* times that, since C2's reactance there equals R2.
let load_pa = mag(v(outpa) / i(vpa))
let load_m = mag(v(outm) / i(vm))
meas ac r_load_pa find load_pa at=1k
meas ac r_load_m find load_m at=1k
let swing_amp_v = 0.4 * $ibias_a * $r2_ohm
let swing_in_v = sqrt(2) * swing_amp_v
let swing_outpa_v = 0.4 * $ibias_a * r_load_pa
let swing_outm_v = 0.8 * $ibias_a * r_load_m
let amp_source_less_swing_v = $amp_casc - swing_amp_v
let amp_source_less_swing_v = (amp_source_less_swing_v + $amp_unit - abs(amp_source_less_swing_v - $amp_unit)) / 2
let in_less_v = $in_casc - swing_in_v
let outpa_less_v = $outpa_casc - swing_outpa_v
let outm_less_v = $outm_casc - swing_outm_v
let output_sources_less_swing_v = $outputs_static
let output_sources_less_swing_v = (output_sources_less_swing_v + in_less_v - abs(output_sources_less_swing_v - in_less_v)) / 2
let output_sources_less_swing_v = (output_sources_less_swing_v + outpa_less_v - abs(output_sources_less_swing_v - outpa_less_v)) / 2
let output_sources_less_swing_v = (output_sources_less_swing_v + outm_less_v - abs(output_sources_less_swing_v - outm_less_v)) / 2
let tail_less_v = $tail_casc - swing_amp_v / 2
let tail_less_swing_v = $tail_static
let tail_less_swing_v = (tail_less_swing_v + tail_less_v - abs(tail_less_swing_v - tail_less_v)) / 2
echo "swing_amp_v = $&swing_amp_v"
echo "swing_in_v = $&swing_in_v"
echo "swing_outpa_v = $&swing_outpa_v"
echo "swing_outm_v = $&swing_outm_v"
echo "amp_source_less_swing_v = $&amp_source_less_swing_v"
echo "output_sources_less_swing_v = $&output_sources_less_swing_v"
echo "tail_less_swing_v = $&tail_less_swing_v"
destroy all

* ---------------------------------------------------------------------------
* OUTPB output conductance and R1, from a test signal on each
* ---------------------------------------------------------------------------

alter @vsig[acmag] = 0
alter @vholdpb[acmag] = 1
alter @vr1[acmag] = 1
ac lin 1 1k 1k
let gout = real(-i(vholdpb))
let r1 = 1 / real(-i(vr1))
let gout_r1 = gout * r1
let r1_over_r2 = r1 / $r2_ohm
echo "gout_r1 = $&gout_r1"
echo "r1_over_r2 = $&r1_over_r2"
.endc
.end
