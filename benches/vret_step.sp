* vret_step.sp  pisplit vret follower step response
.include ../spice/pisplit.spice
.include fixture.spice

.param tstep = 20u

* The operating point can fail to converge at the cold corners; gear keeps the
* transient that replaces it from settling in another state.
.option method=gear

* Bias, sources and core as in the section, OUTPB into R1 to vret
xbias    vdd 0 vbp vcasp pisplit_bias
xsources vdd 0 vbp vcasp amp in outpa outm tail vref vret vcasn pisplit_sources
xcore    amp outpa in outm vref tail 0 vcasn xa xb pisplit_core
xqword   q4 q3 q2 q1 q0 0 pisplit_qword code=18 level={vdd}
xr1      in vret vdd 0 q4 q3 q2 q1 q0 pisplit_r1
xlpa     outpa 0 pisplit_load
xlm1     outm 0 pisplit_load
xlm2     outm 0 pisplit_load
vdd      vdd 0 {vdd}

* 0.4 uA step into vret through 1 Mohm, about the R1 current of a full
* swing at in, with a 10 ns edge
vstep    step 0 pwl(0 0.7 {tstep} 0.7 {tstep + 10n} 1.1)
rstep    step vret 1meg

* working state of the bias
.nodeset v(vbp)=0.5 v(vcasp)=0.3 v(xbias.vbn)=0.77 v(xbias.ncas)=0.8 v(xbias.kick)=0

.control
set num_threads=1
save v(vret)

* ---------------------------------------------------------------------------
* Step and decay
* ---------------------------------------------------------------------------

tran 2n 30u 0 2n
meas tran vret_v avg v(vret) from=18u to=20u
meas tran final avg v(vret) from=28u to=30u
meas tran early_high max v(vret) from=20u to=20.1u
meas tran early_low  min v(vret) from=20u to=20.1u
meas tran late_high  max v(vret) from=20.5u to=21u
meas tran late_low   min v(vret) from=20.5u to=21u
let early = early_high - final
let early_down = final - early_low
let late = late_high - final
let late_down = final - late_low
let early = (early + early_down + abs(early - early_down)) / 2
let late = (late + late_down + abs(late - late_down)) / 2
let vret_step_mv = early * 1e3

* A follower that does not answer leaves both windows at numerical noise,
* so an early peak under 1 mV, a tenth of the working one, reads as failing.
if early < 1e-3
  echo "vret_step: no early response, the follower path is dead"
  let vret_decay = 10
else
  let vret_decay = late / early
end
echo "vret_v = $&vret_v"
echo "vret_step_mv = $&vret_step_mv"
echo "vret_decay = $&vret_decay"
.endc
.end
