* thd.sp  pisplit OUTPA distortion at f0, 0.4 IBIAS output peak
.include ../spice/pisplit.spice
.include fixture.spice
.include section_state.spice

.param vin0    = 0.6
.param csrc_ff = 30
.param fsig    = 100k
.param vpeak   = 0.1

* Codes of the tt point; benches/trimmed.py sets the trimmed ones
.param trim_code = 12
.param q_code    = 8

* Section at the trimmed codes, 10 Mohm source, next-stage loads
xdut   vdd 0 in outpa outm trim4 trim3 trim2 trim1 trim0 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 pisplit
xword  trim4 trim3 trim2 trim1 trim0 0 pisplit_word code={trim_code} level={vdd}
xqword qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 0 pisplit_qword code={q_code} level={vdd}
vdd    vdd 0 {vdd}
vsig   sig 0 dc {vin0} ac 1 sin({vin0} {vpeak} {fsig})
rsrc   sig in 10meg
csrc   in 0 {csrc_ff*1f}
vpa    outpa pa 0
xlpa   pa 0 pisplit_load
vm     outm m 0
xlm1   m 0 pisplit_load
xlm2   m 0 pisplit_load

.control
set num_threads=1

* IBIAS from OUTPA's settled DC load current
tran 100n 200u
meas tran ibias avg i(vpa) from=150u to=200u
let ibias_ua = ibias * 1e6
set ibias_ua = "$&ibias_ua"

* Centre frequency and gain at the typical code, over the source's
* short-circuit current, so the source shunts R1 as in use
ac dec 100 20k 500k
let gain = mag(i(vpa) / (v(sig) / 10e6))
meas ac peak max gain
let edge = peak / sqrt(2)
meas ac f_low  when gain = edge rise=1
meas ac f_high when gain = edge fall=1
let frequency = sqrt(f_low * f_high)
let amplitude = 0.4 * $ibias_ua * 1e-6 / peak * 10e6
let period = 1 / frequency
let t_stop = 40 * period
let t_half = t_stop / 2
let t_max = period / 400
let f0_khz = frequency / 1000
set frequency = "$&frequency"
set amplitude = "$&amplitude"
set t_stop = "$&t_stop"
set t_half = "$&t_half"
set t_max = "$&t_max"
set f0_khz = "$&f0_khz"
destroy all

* 40 periods, the last 10 of them for the spectrum. The gain compresses at
* this level, so the input is scaled twice more from the transient's own
* output peak.
let target = 0.4 * $ibias_ua * 1e-6
set target = "$&target"
alterparam fsig = $frequency
repeat 3
  alterparam vpeak = $amplitude
  reset
  tran $t_max $t_stop 0 $t_max
  meas tran out_high max i(vpa) from=$t_half to=$t_stop
  meas tran out_low  min i(vpa) from=$t_half to=$t_stop
  let peak = (out_high - out_low) / 2
  let peak_ua = peak * 1e6
  let scaled = $amplitude * $target / peak
  set peak_ua = "$&peak_ua"
  set used = "$amplitude"
  set amplitude = "$&scaled"
end
echo "outpa_peak_ua = $peak_ua"
echo "input_peak_v = $used"
echo "ibias_ua = $ibias_ua"
linearize i(vpa)
wrdata outpa_thd.txt i(vpa)
echo "thd_f0_khz = $f0_khz"
.endc
.end
