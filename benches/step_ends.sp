* step_ends.sp  pisplit step response and Q at the end codes
.include ../spice/pisplit.spice
.include fixture.spice
.include section_state.spice

.param code    = 0
.param vin0    = 0.6
.param csrc_ff = 30
.param vstep   = 1
.param tstep   = 20u
.param q_code  = 31
.param rsrc_mohm = 10
.csparam vstep = {vstep}
.csparam rsrc = {rsrc_mohm}

* Section, 10 Mohm source unless a row sets another, next-stage loads
xdut   vdd 0 in outpa outm trim4 trim3 trim2 trim1 trim0 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 pisplit
xword  trim4 trim3 trim2 trim1 trim0 0 pisplit_word code={code} level={vdd}
xqword qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 0 pisplit_qword code={q_code} level={vdd}
vdd    vdd 0 {vdd}
vsig   sig 0 pwl(0 {vin0} {tstep} {vin0} {tstep+100n} {vin0+vstep}) ac 1
rsrc   sig in {rsrc_mohm*1meg}
csrc   in 0 {csrc_ff*1f}
vpa    outpa pa 0
xlpa   pa 0 pisplit_load
vm     outm m 0
xlm1   m 0 pisplit_load
xlm2   m 0 pisplit_load

* OUTPA records for step_post.py, which computes Q and the decay. Q is
* taken at Q code 18, where the typical part has Q near 4, and the step at
* Q code 31, the least damped.
.control
set num_threads=1
save i(vpa) v(sig)
let input_step_na = vstep / (rsrc * 1e6) * 1e9
echo "input_step_na = $&input_step_na"
foreach code 0 31
  alterparam code = $code
  alterparam q_code = 18
  reset
  ac dec 200 20k 500k
  let gain = mag(i(vpa) / (v(sig) / (rsrc * 1e6)))
  wrdata ac_{$code}.txt gain
  destroy all
  alterparam q_code = 31
  reset
  tran 20n 120u 0 200n
  wrdata step_{$code}.txt i(vpa)
  destroy all
end
.endc
.end
