* startup.sp  pisplit start-up from a supply ramp
.include ../spice/pisplit.spice
.include fixture.spice
.include section_state.spice

.param ramp_us = 1
.param settle_us = 200
.param vin0 = 0.6
.param csrc_ff = 30
.csparam ramp_us = {ramp_us}
.csparam settle_us = {settle_us}
.csparam vdd_full = {vdd}

* Trapezoidal integration rings on the supply current after the ramp
* (10% from one time point to the next at ss_cold with steady nodes), which
* reads as a bias that never settles, so this bench integrates with gear.
.option method=gear

* Section at the typical code, supply ramped from 0 V
xdut   vdd 0 in outpa outm trim4 trim3 trim2 trim1 trim0 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 pisplit
xword  trim4 trim3 trim2 trim1 trim0 0 pisplit_word code=12 level={vdd}
xqword qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 0 pisplit_qword code=18 level={vdd}
vdd    vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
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

* Forced-on supply current, at the full supply. Where the solver falls back
* on a transient for the operating point, that transient follows the
* supply's ramp, so the ramp is held flat at the full supply for this point.
let ramp_end = ramp_us * 1u
alter @vdd[pwl] = [ 0 $&vdd_full 1 $&vdd_full ]
op
let idd_on = -i(vdd)
let idd_on_ua = idd_on * 1e6
echo "idd_on_ua = $&idd_on_ua"
set idd_on = "$&idd_on"
alter @vdd[pwl] = [ 0 0 $&ramp_end $&vdd_full ]
destroy all

* Supply ramp, then the settling time against the forced-on current
let tstop = (ramp_us + settle_us) * 1u
let tmax = tstop / 2000
tran $&tmax $&tstop 0 $&tmax
let deviation = abs(-i(vdd) - $idd_on) / $idd_on
let last = length(deviation) - 1
let v90 = 0.9 * vdd_full
meas tran t90 when v(vdd) = $&v90 rise=1

* A forced-on point under 1 uA means the solver found no working state, and
* the nodesets only hold one that exists, so it reads as a dead bias.
let forced_on = $idd_on
if forced_on < 1e-6
  echo "start-up: the forced-on operating point carries no current"
  let startup_us = tstop * 1e6
else
  if deviation[last] > 0.05
    echo "start-up: supply current is off the forced-on value at the end of the run"
    let startup_us = tstop * 1e6
  else
    meas tran t_settled when deviation = 0.05 cross=last
    * A slow ramp can bring the current within 5% before the supply reaches
    * 90%, which counts as no delay.
    let startup_us = (t_settled - t90) * 1e6
    if startup_us < 0
      let startup_us = 0
    end
  end
end
echo "startup_us = $&startup_us"

* Start-up leg's gate at the end of the run, which must sit near vss once
* the bias is up; its current is printed by the bias_margins bench, where
* the bias is still a schematic
let kick = v(xdut.xbias.kick)
let last_kick = kick[length(kick) - 1]
echo "startup_kick_v = $&last_kick"
.endc
.end
