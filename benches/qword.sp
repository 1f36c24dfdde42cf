* qword.sp  pisplit Q, f0 and in at each of the 32 Q codes
.include ../spice/pisplit.spice
.include fixture.spice

.param code      = 13
.param qcode     = 8
.param vin0      = 0.6
.param csrc_ff   = 30
.param rsrc_mohm = 10

* Section at one f0 code, next-stage loads
xdut   vdd 0 in outpa outm trim4 trim3 trim2 trim1 trim0 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 pisplit
xword  trim4 trim3 trim2 trim1 trim0 0 pisplit_word code={code} level={vdd}
xqword qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 0 pisplit_qword code={qcode} level={vdd}
vdd    vdd 0 {vdd}
vsig   sig 0 dc {vin0} ac 1
rsrc   sig in {rsrc_mohm*1meg}
csrc   in 0 {csrc_ff*1f}
vpa    outpa pa 0
xlpa   pa 0 pisplit_load
vm     outm m 0
xlm1   m 0 pisplit_load
xlm2   m 0 pisplit_load

* The operating point can fail to converge at the cold corners; gear keeps the
* transient that replaces it from settling in another state.
.option method=gear

* Working state of the bias and the levels. The pMOS gate levels hang from
* vdd; without these the operating point at -40 C came from the transient,
* which left f0 scattered by 0.3% from one code to the next.
.nodeset v(xdut.vbp)={vdd-1.18} v(xdut.vcasp)={vdd-1.39} v(xdut.xbias.vbn)=0.8
.nodeset v(xdut.xbias.ncas)=0.81 v(xdut.xbias.kick)=0
.nodeset v(xdut.amp)=1.08 v(in)=0.65 v(outpa)=0.9 v(outm)=0.9 v(xdut.tail)=0.26
.nodeset v(xdut.vref)=1.09 v(xdut.vcasn)=1.17 v(xdut.vret)=0.66 v(xdut.xa)=0.5
.nodeset v(xdut.xb)=0.5 v(xdut.xsources.shift)=1.18 v(xdut.xsources.level)=0.3
.nodeset v(xdut.xsources.follow)=0.8 v(xdut.xsources.tailgate)=0.69
.nodeset v(xdut.xsources.tailref)=0.61 v(xdut.xsources.tailmid)=0.07
.nodeset v(xdut.xsources.tailmidr)=0.07

* in from the operating point and OUTPA over the input from the AC sweep at
* each Q code, read by qword_post.py. Newton, gmin and source stepping can all
* fail at -40 C and 1.62 V, and the transient that then gives the operating
* point runs 100 us with a 10 us supply ramp, so that the bias has started.
* Every analysis follows a reset: after such a transient, an AC sweep run
* without one started from zero supply and returned an all-zero operating
* point (sf, high R and C, -40 C, 1.62 V).
.control
set num_threads=1
optran 1 1 1 100n 100u 10u
foreach qcode 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam qcode = $qcode
  reset
  op
  let in_v = v(in)
  echo "in_v_qcode$qcode = $&in_v"
  destroy all
  reset
  save i(vpa) v(sig)
  ac dec 200 20k 500k
  let gain = mag(i(vpa) / v(sig))
  wrdata qword_{$qcode}.txt gain
  destroy all
end
.endc
.end
