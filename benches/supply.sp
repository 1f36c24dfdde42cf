* supply.sp  pisplit settled supply current
.include ../spice/pisplit.spice
.include fixture.spice
.include section_state.spice

.param vin0 = 0.6
.param csrc_ff = 30

* Section at the typical code, 10 Mohm source, next-stage loads
xdut   vdd 0 in outpa outm trim4 trim3 trim2 trim1 trim0 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 pisplit
xword  trim4 trim3 trim2 trim1 trim0 0 pisplit_word code=12 level={vdd}
xqword qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 0 pisplit_qword code=18 level={vdd}
vdd    vdd 0 {vdd}
vsig   sig 0 {vin0}
rsrc   sig in 10meg
csrc   in 0 {csrc_ff*1f}
vpa    outpa pa 0
xlpa   pa 0 pisplit_load
vm     outm m 0
xlm1   m 0 pisplit_load
xlm2   m 0 pisplit_load

.control
set num_threads=1
save i(vdd) i(vpa) i(vm)

* Idle current from a transient, because a failed operating point would be
* replaced silently by a transient one in an unknown state.
tran 100n 300u
meas tran idd avg i(vdd) from=250u to=300u
meas tran outpa_dc avg i(vpa) from=250u to=300u
meas tran outm_dc avg i(vm) from=250u to=300u
let idd_ua = -idd * 1e6
let outpa_ua = outpa_dc * 1e6
let outm_ua = outm_dc * 1e6
echo "idd_ua = $&idd_ua"
echo "outpa_load_ua = $&outpa_ua"
echo "outm_load_ua = $&outm_ua"
.endc
.end
