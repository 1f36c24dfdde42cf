* ratio.sp  pisplit OUTPB over OUTPA at the trimmed codes, outputs held
.include ../spice/pisplit.spice
.include fixture.spice
.include section_state.spice

.param vin0    = 0.6
.param csrc_ff = 30

* Codes of the tt point; benches/trimmed.py sets the trimmed ones
.param trim_code = 12
.param q_code    = 8

.option method=gear

* ---------------------------------------------------------------------------
* Section at the codes, for the levels of in and outpa
* ---------------------------------------------------------------------------

xdut   vdd 0 in outpa outm trim4 trim3 trim2 trim1 trim0 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 pisplit
xword  trim4 trim3 trim2 trim1 trim0 0 pisplit_word code={trim_code} level={vdd}
xqword qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 0 pisplit_qword code={q_code} level={vdd}
vdd    vdd 0 {vdd}
vsig   sig 0 dc {vin0}
rsrc   sig in 10meg
csrc   in 0 {csrc_ff*1f}
vpa    outpa pa 0
xlpa   pa 0 pisplit_load
vm     outm m 0
xlm1   m 0 pisplit_load
xlm2   m 0 pisplit_load

* ---------------------------------------------------------------------------
* Held copy: bias, sources and core as the top wires them
* ---------------------------------------------------------------------------

xbias2    vdd 0 vbp2 vcasp2 pisplit_bias
xsources2 vdd 0 vbp2 vcasp2 amp2 pb2 pa2 outm2 tail2 vref2 vret2 vcasn2 pisplit_sources
xcore2    ampcore2 pacore2 pbcore2 outm2 vref2 tail2 0 vcasn2 xa2 xb2 pisplit_core

* amp and the two held outputs through ammeters
vamp2     amp2 ampcore2 0
vpb2      pb2 pbcore2 0
vpa2      pa2 pacore2 0
vholdpb   pb2 0 dc 0.7
vholdpa   pa2 0 dc 0.9
xlm21     outm2 0 pisplit_load
xlm22     outm2 0 pisplit_load
isig      0 amp2 dc 0 ac 1

* Working state of the held copy, as in the core bench
.nodeset v(vbp2)={vdd-1.18} v(vcasp2)={vdd-1.39} v(xbias2.vbn)=0.8 v(xbias2.ncas)=0.81
.nodeset v(xbias2.kick)=0 v(amp2)=1.08 v(outm2)=0.9 v(tail2)=0.26 v(vref2)=1.09
.nodeset v(vcasn2)=1.17 v(vret2)=0.66 v(xa2)=0.5 v(xb2)=0.5
.nodeset v(xsources2.shift)=1.18 v(xsources2.level)=0.3 v(xsources2.follow)=0.8
.nodeset v(xsources2.tailgate)=0.69 v(xsources2.tailref)=0.61
.nodeset v(xsources2.tailmid)=0.07 v(xsources2.tailmidr)=0.07

.control
set num_threads=1

* Levels of the section
op
let in_v = v(in)
let outpa_v = v(outpa)
let load_ua = i(vpa) * 1e6
echo "in_v = $&in_v"
echo "outpa_v = $&outpa_v"
echo "load_ua = $&load_ua"
set load_ua = "$&load_ua"
alter @vholdpb[dc] = $&in_v
alter @vholdpa[dc] = $&outpa_v
destroy all

* The held copy must deliver the section's OUTPA load current, so that a
* point in another state does not pass.
op
let held_load_ua = i(vholdpa) * 1e6
let load_error = abs(held_load_ua / $load_ua - 1)
echo "held_load_ua = $&held_load_ua"
if load_error > 0.05
  echo "error: the held copy gives $&held_load_ua uA at outpa, the section $load_ua uA"
end
destroy all

ac lin 1 1k 1k
let ratio = real(i(vpb2) / i(vpa2))
let b = real(-i(vpb2) / i(vamp2))
echo "ratio_pb_pa = $&ratio"
echo "b_gain = $&b"
.endc
.end
