* ---------------------------------------------------------------------------
* fixture.spice       section testbench loads and trim word
* ---------------------------------------------------------------------------

* Next-stage load, one per IBIAS of DC
* W 0.5 / L 5 keeps the diode in strong inversion, so its VGS (0.89 to 0.98 V
* over the corners at 1.5 uA) clears the tail by well over 0.25 V.
.subckt pisplit_load out vss
xm out out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
.ends pisplit_load

* Static trim word from the parameter code
.subckt pisplit_word trim4 trim3 trim2 trim1 trim0 vss
+ code=12 level=1.8
vtrim4 trim4 vss {level*(floor(code/16) - 2*floor(code/32))}
vtrim3 trim3 vss {level*(floor(code/8)  - 2*floor(code/16))}
vtrim2 trim2 vss {level*(floor(code/4)  - 2*floor(code/8))}
vtrim1 trim1 vss {level*(floor(code/2)  - 2*floor(code/4))}
vtrim0 trim0 vss {level*(code           - 2*floor(code/2))}
.ends pisplit_word

* Static Q word from the parameter code
.subckt pisplit_qword qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 vss
+ code=18 level=1.8
vqtrim4 qtrim4 vss {level*(floor(code/16) - 2*floor(code/32))}
vqtrim3 qtrim3 vss {level*(floor(code/8) - 2*floor(code/16))}
vqtrim2 qtrim2 vss {level*(floor(code/4) - 2*floor(code/8))}
vqtrim1 qtrim1 vss {level*(floor(code/2) - 2*floor(code/4))}
vqtrim0 qtrim0 vss {level*(code          - 2*floor(code/2))}
.ends pisplit_qword
