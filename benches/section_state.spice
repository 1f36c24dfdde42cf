* ---------------------------------------------------------------------------
* section_state.spice       working-state nodesets for the section benches
* ---------------------------------------------------------------------------

* Working state of the bias, a starting guess for the operating point. The
* startup bench shows the start from zero and uses these for its forced-on
* point.
.nodeset v(xdut.xbias.vbn)=0.8 v(xdut.vbp)=0.42 v(xdut.vcasp)=0.24
+ v(xdut.xbias.ncas)=0.82 v(xdut.xbias.kick)=0 v(xdut.xbias.nrb)=0.09 v(xdut.xbias.x2)=0.26
