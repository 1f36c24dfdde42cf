* section.sp  pisplit centre frequency, Q, centre-band gains and supply
.include ../spice/pisplit.spice
.include fixture.spice
.include section_state.spice

.param vin0 = 0.6
.param csrc_ff = 30
.param code = 12
.param q_code = 19

* Section at the codes the trims pick at tt, 10 Mohm source, next-stage loads
xdut   vdd 0 in outpa outm trim4 trim3 trim2 trim1 trim0 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 pisplit
xword  trim4 trim3 trim2 trim1 trim0 0 pisplit_word code={code} level={vdd}
xqword qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 0 pisplit_qword code={q_code} level={vdd}
vdd    vdd 0 {vdd}
vsig   sig 0 dc {vin0} ac 1
rsrc   sig in 10meg
csrc   in 0 {csrc_ff*1f}
vpa    outpa pa 0
xlpa   pa 0 pisplit_load
vm     outm m 0
xlm1   m 0 pisplit_load
xlm2   m 0 pisplit_load

.control
set num_threads=1

* Settled supply current
tran 100n 200u
meas tran idd avg i(vdd) from=150u to=200u
let idd_ua = -idd * 1e6
set idd_ua = "$&idd_ua"

* OUTPA and OUTM over the source's short-circuit current
ac dec 200 10k 1meg
let input = v(sig) / 10e6
let outpa_gain = mag(i(vpa) / input)
let outpa_real = real(i(vpa) / input)
let outm_real = real(i(vm) / input)
meas ac peak max outpa_gain
let edge = peak / sqrt(2)
meas ac f_low  when outpa_gain = edge rise=1
meas ac f_high when outpa_gain = edge fall=1
let f0 = sqrt(f_low * f_high)
let q = f0 / (f_high - f_low)
meas ac outpa_centre find outpa_real at=$&f0
meas ac outm_centre find outm_real at=$&f0
let f0_khz = f0 / 1000
echo "f0_khz = $&f0_khz"
echo "q = $&q"
echo "outpa_gain = $&outpa_centre"
echo "outm_gain = $&outm_centre"
echo "idd_ua = $idd_ua"
.endc
.end
