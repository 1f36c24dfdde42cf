* step.sp  pisplit OUTPA step response at every trim code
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
vsig   sig 0 pwl(0 {vin0} {tstep} {vin0} {tstep+100n} {vin0+vstep})
rsrc   sig in 10meg
csrc   in 0 {csrc_ff*1f}
vpa    outpa pa 0
xlpa   pa 0 pisplit_load
vm     outm m 0
xlm1   m 0 pisplit_load
xlm2   m 0 pisplit_load

.control
set num_threads=1
save i(vpa)

* A failed meas leaves the last code's value behind, so every figure is
* removed before the next code and a missing one stops the deck.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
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
