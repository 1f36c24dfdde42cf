* qcodes.sp  pisplit Q and f0 at each of the 32 trim codes
.include ../spice/pisplit.spice
.include fixture.spice
.include section_state.spice

.param code    = 0
.param vin0    = 0.6
.param csrc_ff = 30

* Section, 10 Mohm source, next-stage loads
xdut   vdd 0 in outpa outm trim4 trim3 trim2 trim1 trim0 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 pisplit
xword  trim4 trim3 trim2 trim1 trim0 0 pisplit_word code={code} level={vdd}
xqword qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 0 pisplit_qword code=18 level={vdd}
vdd    vdd 0 {vdd}
vsig   sig 0 dc {vin0} ac 1
rsrc   sig in 10meg
csrc   in 0 {csrc_ff*1f}
vpa    outpa pa 0
xlpa   pa 0 pisplit_load
vm     outm m 0
xlm1   m 0 pisplit_load
xlm2   m 0 pisplit_load

* OUTPA over the source's short-circuit current at each code, read by
* qcodes_post.py. Dividing by the current into in instead would leave out
* the source resistance, which shunts R1.
.control
set num_threads=1
save i(vpa) v(sig)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  ac dec 200 20k 500k
  let gain = mag(i(vpa) / (v(sig) / 10e6))
  wrdata qcodes_{$code}.txt gain
  destroy all
end
.endc
.end
