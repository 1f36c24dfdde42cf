* ---------------------------------------------------------------------------
* pisplit.spice             current-mode bandpass biquad section
* ---------------------------------------------------------------------------

* Leaf cells come from their own netlists (build/netlist and spice/), which
* the sign-off or the deck that uses this file supplies.

.subckt pisplit vdd vss in outpa outm trim4 trim3 trim2 trim1 trim0
+ qtrim4 qtrim3 qtrim2 qtrim1 qtrim0

* Bias and sources
xbias    vdd vss vbp vcasp pisplit_bias
xsources vdd vss vbp vcasp amp in outpa outm tail vref vret vcasn pisplit_sources

* Split-pair core, OUTPB fed back into in
xcore    amp outpa in outm vref tail vss vcasn xa xb pisplit_core

* Biquad passives, the Q word in R1
xr1      in vret vdd vss qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 pisplit_r1
xc1      in vss trim4 trim3 trim2 trim1 trim0 pisplit_c1
xc2      in amp vss trim4 trim3 trim2 trim1 trim0 pisplit_c2

* Wiring between the blocks, estimates until the section is drawn
* in: about 60 um of metal2 from the core and sources to the arrays and R1
* amp: about 60 um of metal2 from the core to the C2 array
cwin     in  vss 8f
cwamp    amp vss 8f

.ends pisplit
