* step_ends.sp  pisplit step response and Q at the end codes
.include ../spice/pisplit.spice
.include fixture.spice

.param code   = 0
.param vin0   = 0.6
.param csrc_ff = 30
.param vstep  = 1
.param tstep  = 20u

* Section, 10 Mohm source, next-stage loads
xdut   vdd 0 in outpa outm trim4 trim3 trim2 trim1 trim0 pisplit
xword  trim4 trim3 trim2 trim1 trim0 0 pisplit_word code={code} level={vdd}
vdd    vdd 0 {vdd}
vsig   sig 0 pwl(0 {vin0} {tstep} {vin0} {tstep+100n} {vin0+vstep}) ac 1
rsrc   sig in 10meg
csrc   in 0 {csrc_ff*1f}
vpa    outpa pa 0
xlpa   pa 0 pisplit_load
vm     outm m 0
xlm1   m 0 pisplit_load
xlm2   m 0 pisplit_load

.control
set num_threads=1

* Figures are removed after each code, so a failed meas stops the deck
foreach code 0 31
  alterparam code = $code
  reset

  * Q from the -3 dB points of OUTPA over the input current
  ac dec 50 10k 1meg
  let gain = mag(i(vpa) / ((v(sig) - v(in)) / 10e6))
  meas ac peak max gain
  let edge = peak / sqrt(2)
  meas ac f_low  when gain = edge rise=1
  meas ac f_high when gain = edge fall=1
  let q = sqrt(f_low * f_high) / (f_high - f_low)
  echo "q = $&q at code $code"

  tran 20n 120u 0 200n
  meas tran final avg i(vpa) from=110u to=120u
  meas tran early_high max i(vpa) from=30u to=60u
  meas tran early_low  min i(vpa) from=30u to=60u
  meas tran late_high  max i(vpa) from=90u to=120u
  meas tran late_low   min i(vpa) from=90u to=120u
  let early = early_high - final
  let early_down = final - early_low
  let late = late_high - final
  let late_down = final - late_low
  let early = (early + early_down + abs(early - early_down)) / 2
  let late = (late + late_down + abs(late - late_down)) / 2
  let decay = late / early
  echo "decay = $&decay at code $code"
  destroy all
end
.endc
.end
