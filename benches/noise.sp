* noise.sp  pisplit input-referred current noise at 100 kHz
.include ../spice/pisplit.spice
.include fixture.spice
.include section_state.spice

.param vin0    = 0.6
.param csrc_ff = 30

* Codes of the tt point; benches/trimmed.py sets the trimmed ones
.param trim_code = 12
.param q_code    = 8
.option sparse

* Section at the trimmed codes, 10 Mohm source, next-stage loads
xdut   vdd 0 in outpa outm trim4 trim3 trim2 trim1 trim0 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 pisplit
xword  trim4 trim3 trim2 trim1 trim0 0 pisplit_word code={trim_code} level={vdd}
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

* KLU gives wrong .noise results, hence option sparse above.
* Noise is referred to vsig in V/rtHz, and the 10 Mohm source turns it
* into an input current (its own 0.04 pA/rtHz is included).
noise v(outpa) vsig lin 3 99k 101k
setplot noise1
let in_pa = inoise_spectrum[1] / 10e6 * 1e12
echo "in_pa_rthz = $&in_pa"
.endc
.end
