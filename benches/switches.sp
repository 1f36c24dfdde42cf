* switches.sp  pisplit trim switch on-resistance times its capacitance
.include ../spice/pisplit.spice
.include fixture.spice
.include section_state.spice

.param vin0    = 0.6
.param csrc_ff = 30

* Section at code 31 and Q code 0, every switch on, 10 Mohm source,
* next-stage loads
xdut   vdd 0 in outpa outm trim4 trim3 trim2 trim1 trim0 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 pisplit
xword  trim4 trim3 trim2 trim1 trim0 0 pisplit_word code=31 level={vdd}
xqword qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 0 pisplit_qword code=0 level={vdd}
vdd    vdd 0 {vdd}
vsig   sig 0 dc {vin0}
rsrc   sig in 10meg
csrc   in 0 {csrc_ff*1f}
vpa    outpa pa 0
xlpa   pa 0 pisplit_load
vm     outm m 0
xlm1   m 0 pisplit_load
xlm2   m 0 pisplit_load

* Each switch of segment k carries one LSB: its MIM units and 1/2^k of the
* segment's estimates. The first switch of each segment stands for the
* others, which share its node voltages.
.control
set num_threads=1
op
let in_v = v(in)
echo "in_v = $&in_v"
let mim = @c.xdut.xc1.xcs0_000.c1[capacitance]
foreach bit 0 1 2 3 4
  let share = 2 ^ $bit
  let c1_lsb = 4 * mim + (@c.xdut.xc1.cps{$bit}[capacitance] + @c.xdut.xc1.cl{$bit}[capacitance]) / share
  let c2_lsb = 7 * mim + (@c.xdut.xc2.cps{$bit}[capacitance] + @c.xdut.xc2.cts{$bit}[capacitance] + @c.xdut.xc2.cl{$bit}[capacitance]) / share
  let r1 = 1 / @m.xdut.xc1.xms{$bit}_00.msky130_fd_pr__nfet_01v8[gds]
  let r2 = 1 / @m.xdut.xc2.xms{$bit}_00.msky130_fd_pr__nfet_01v8[gds]
  let tau_c1 = r1 * c1_lsb * 1e9
  let tau_c2 = r2 * c2_lsb * 1e9
  let r_on1 = r1 / 1000
  let r_on2 = r2 / 1000
  echo "r_on_c1_kohm = $&r_on1"
  echo "r_on_c2_kohm = $&r_on2"
  echo "tau_ns = $&tau_c1"
  echo "tau_ns = $&tau_c2"
end

* Q word switches in R1, each closed switch in series whatever its weight
foreach bit 0 1 2 3 4
  let r_on = 1 / @m.xdut.xr1.xms{$bit}.msky130_fd_pr__nfet_01v8_lvt[gds]
  echo "r_on_q_ohm = $&r_on"
end
.endc
.end
