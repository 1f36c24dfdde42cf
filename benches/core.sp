* core.sp  pisplit core ratio, B and OUTM bandwidth with bias and sources
.include ../spice/pisplit.spice
.include fixture.spice

.csparam supply = {vdd}

* Bias, sources and core as in the section, OUTPB into R1 to vret
xbias    vdd 0 vbp vcasp pisplit_bias
xsources vdd 0 vbp vcasp amp in outpa outm tail vref vret pisplit_sources
xcore    ampcore outpacore incore outmcore vref tail 0 pisplit_core
xr1      in vret 0 pisplit_r1
vdd      vdd 0 {vdd}

* Core pins through ammeters, so each branch's own current is read
vamp     amp ampcore 0
vpb      in incore 0
vpacore  outpa outpacore 0
vmcore   outm outmcore 0

* Signal current into amp, 10 Mohm source, DC blocked
vsig     sig 0 dc 0 ac 1
csig     sig sigc 1u
rsrc     sigc amp 10meg

* Copy with OUTPB's signal shorted to vret, the paper's transmittance
xbias2    vdd 0 vbp2 vcasp2 pisplit_bias
xsources2 vdd 0 vbp2 vcasp2 amp2 in2 outpa2 outm2 tail2 vref2 vret2 pisplit_sources
xcore2    ampcore2 outpacore2 incore2 outm2 vref2 tail2 0 pisplit_core
vamp2     amp2 ampcore2 0
vpb2      in2 incore2 0
vpacore2  outpa2 outpacore2 0
vshort2   in2 vret2 0
csig2     sig sigc2 1u
rsrc2     sigc2 amp2 10meg
xlpa2     outpa2 0 pisplit_load
xlm21     outm2 0 pisplit_load
xlm22     outm2 0 pisplit_load

* Next-stage loads
vpa      outpa pa 0
xlpa     pa 0 pisplit_load
vm       outm m 0
xlm1     m 0 pisplit_load
xlm2     m 0 pisplit_load

.control
set num_threads=1

* DC currents from a settled transient
tran 100n 200u 0 1u
meas tran outpa_dc avg i(vpa) from=150u to=200u
meas tran outm_dc avg i(vm) from=150u to=200u
meas tran tail_v avg v(tail) from=150u to=200u
meas tran in_v avg v(in) from=150u to=200u
meas tran outpa_v avg v(outpa) from=150u to=200u
meas tran outm_v avg v(outm) from=150u to=200u
meas tran amp_v avg v(amp) from=150u to=200u
let headroom_v = supply - amp_v
let outpa_load_ua = outpa_dc * 1e6
let outm_load_ua = outm_dc * 1e6
echo "outpa_load_ua = $&outpa_load_ua"
echo "outm_load_ua = $&outm_load_ua"
echo "tail_v = $&tail_v"
echo "in_v = $&in_v"
echo "outpa_v = $&outpa_v"
echo "outm_v = $&outm_v"
echo "headroom_v = $&headroom_v"

* Small-signal gains about the operating point
ac dec 50 100 100meg
let into_amp = i(vamp)
let ratio = real(i(vpb) / i(vpacore))
let b = real(-i(vpb) / into_amp)
let ratio_short = real(i(vpb2) / i(vpacore2))
let b_short = real(-i(vpb2) / i(vamp2))
let outm_gain = mag(i(vm) / into_amp)
meas ac ratio_pb_pa find ratio at=1k
meas ac b_gain find b at=1k
meas ac ratio_pb_pa_short find ratio_short at=1k
meas ac b_gain_short find b_short at=1k
meas ac outm_low find outm_gain at=1k
let edge = outm_low / sqrt(2)
meas ac outm_bw when outm_gain = edge fall=1
let outm_bw_mhz = outm_bw / 1e6
echo "ratio_pb_pa = $&ratio_pb_pa"
echo "b_gain = $&b_gain"
echo "b_gain_short = $&b_gain_short"
echo "ratio_pb_pa_short = $&ratio_pb_pa_short"
echo "outm_low_gain = $&outm_low"
echo "outm_bw_mhz = $&outm_bw_mhz"
.endc
.end
