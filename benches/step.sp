* step.sp  pisplit OUTPA step response at every trim code
.include ../spice/pisplit.spice
.include fixture.spice
.include section_state.spice

.param code    = 0
.param vin0    = 0.6
.param csrc_ff = 30
.param vstep   = 1
.param tstep   = 20u
.csparam vstep = {vstep}

* Section, 10 Mohm source, next-stage loads
xdut   vdd 0 in outpa outm trim4 trim3 trim2 trim1 trim0 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 pisplit
xword  trim4 trim3 trim2 trim1 trim0 0 pisplit_word code={code} level={vdd}
xqword qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 0 pisplit_qword code=31 level={vdd}
vdd    vdd 0 {vdd}
vsig   sig 0 pwl(0 {vin0} {tstep} {vin0} {tstep+100n} {vin0+vstep})
rsrc   sig in 10meg
csrc   in 0 {csrc_ff*1f}
vpa    outpa pa 0
xlpa   pa 0 pisplit_load
vm     outm m 0
xlm1   m 0 pisplit_load
xlm2   m 0 pisplit_load

* OUTPA records for step_post.py, which computes the decay at each code
.control
set num_threads=1
save i(vpa)
let input_step_na = vstep / 10e6 * 1e9
echo "input_step_na = $&input_step_na"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  tran 20n 120u 0 200n
  wrdata step_{$code}.txt i(vpa)
  destroy all
end
.endc
.end
