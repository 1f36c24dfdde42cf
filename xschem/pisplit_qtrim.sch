v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pisplit_qtrim.sch  Q word, steered cascode segments} -200 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -180 -200 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -180 -180 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -180 -160 0 0 {name=p2 lab=in}
C {devices/iopin.sym} -180 -140 0 0 {name=p3 lab=outpa}
C {devices/iopin.sym} -180 -120 0 0 {name=p4 lab=xa}
C {devices/iopin.sym} -180 -100 0 0 {name=p5 lab=xb}
C {devices/iopin.sym} -180 -80 0 0 {name=p6 lab=vcasn}
C {devices/iopin.sym} -180 -60 0 0 {name=p7 lab=tailref}
C {devices/iopin.sym} -180 -40 0 0 {name=p8 lab=tailgate}
C {devices/iopin.sym} -180 -20 0 0 {name=p9 lab=qtrim3}
C {devices/iopin.sym} -180 0 0 0 {name=p10 lab=qtrim2}
C {devices/iopin.sym} -180 20 0 0 {name=p11 lab=qtrim1}
C {devices/iopin.sym} -180 40 0 0 {name=p12 lab=qtrim0}
T {Edit scripts/gen_qtrim.py and rerun it rather than this file.
Pool fingers W 0.5 / L 6: M2A's cascode is 157 in the core and 15 here, so the LSB is
1/172 of M2A's current at every corner. M2B's cascode is 46 core fingers
(W 1.2 / L 1), 1 of them here into outpa.} 0 -330 0 0 0.25 0.25 {}
T {signal pool, bit 0} 0 0 0 0 0.25 0.25 {}
T {1 LSB from M2A's drain: into in when qtrim0 is high, into outpa when low} 0 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MSI0
W=0.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 90 0 1 {name=l0 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 120 0 0 {name=l1 sig_type=std_logic lab=set0}
C {devices/lab_pin.sym} 20 150 0 1 {name=l2 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 20 120 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 120 0 0 {name=MSA0
W=0.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 90 0 1 {name=l4 sig_type=std_logic lab=outpa}
C {devices/lab_pin.sym} 100 120 0 0 {name=l5 sig_type=std_logic lab=clear0}
C {devices/lab_pin.sym} 140 150 0 1 {name=l6 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 140 120 0 1 {name=l7 sig_type=std_logic lab=vss}
T {signal pool, bit 1} 0 480 0 0 0.25 0.25 {}
T {2 LSB from M2A's drain: into in when qtrim1 is high, into outpa when low} 0 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSI1
W=1.0
L=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l8 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 600 0 0 {name=l9 sig_type=std_logic lab=set1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l10 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 20 600 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 600 0 0 {name=MSA1
W=1.0
L=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 570 0 1 {name=l12 sig_type=std_logic lab=outpa}
C {devices/lab_pin.sym} 100 600 0 0 {name=l13 sig_type=std_logic lab=clear1}
C {devices/lab_pin.sym} 140 630 0 1 {name=l14 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 140 600 0 1 {name=l15 sig_type=std_logic lab=vss}
T {signal pool, bit 2} 0 960 0 0 0.25 0.25 {}
T {4 LSB from M2A's drain: into in when qtrim2 is high, into outpa when low} 0 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=MSI2
W=2.0
L=6
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l16 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l17 sig_type=std_logic lab=set2}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l18 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 1080 0 0 {name=MSA2
W=2.0
L=6
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 1050 0 1 {name=l20 sig_type=std_logic lab=outpa}
C {devices/lab_pin.sym} 100 1080 0 0 {name=l21 sig_type=std_logic lab=clear2}
C {devices/lab_pin.sym} 140 1110 0 1 {name=l22 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 140 1080 0 1 {name=l23 sig_type=std_logic lab=vss}
T {signal pool, bit 3} 0 1440 0 0 0.25 0.25 {}
T {8 LSB from M2A's drain: into in when qtrim3 is high, into outpa when low} 0 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MSI3
W=4.0
L=6
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l24 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l25 sig_type=std_logic lab=set3}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l26 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 1560 0 0 {name=MSA3
W=4.0
L=6
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 1530 0 1 {name=l28 sig_type=std_logic lab=outpa}
C {devices/lab_pin.sym} 100 1560 0 0 {name=l29 sig_type=std_logic lab=clear3}
C {devices/lab_pin.sym} 140 1590 0 1 {name=l30 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 140 1560 0 1 {name=l31 sig_type=std_logic lab=vss}
T {fixed part} 0 1920 0 0 0.25 0.25 {}
T {1 of M2B's 46 cascode fingers into outpa, against the 8 LSB the pool puts into in at code 8} 0 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2040 0 0 {name=MXB
W=1.2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l32 sig_type=std_logic lab=outpa}
C {devices/lab_pin.sym} -20 2040 0 0 {name=l33 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l34 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 20 2040 0 1 {name=l35 sig_type=std_logic lab=vss}
T {DC pool sink} 0 2400 0 0 0.25 0.25 {}
T {copy of one cascoded tail unit, about IBIAS with no signal} 0 2425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2520 0 0 {name=MDC
W=16
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2490 0 1 {name=l36 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} -20 2520 0 0 {name=l37 sig_type=std_logic lab=tailgate}
C {devices/lab_pin.sym} 20 2550 0 1 {name=l38 sig_type=std_logic lab=xdm}
C {devices/lab_pin.sym} 20 2520 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 2520 0 0 {name=MDB
W=16
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 2490 0 1 {name=l40 sig_type=std_logic lab=xdm}
C {devices/lab_pin.sym} 100 2520 0 0 {name=l41 sig_type=std_logic lab=tailref}
C {devices/lab_pin.sym} 140 2550 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 2520 0 1 {name=l43 sig_type=std_logic lab=vss}
T {DC pool main} 0 2880 0 0 0.25 0.25 {}
T {157 units to vdd, the density of M2A's cascode, so xd sits at xa} 0 2905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MDM
W=78.5
L=6
nf=157
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l45 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l46 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l47 sig_type=std_logic lab=vss}
T {DC pool, bit 0} 0 3360 0 0 0.25 0.25 {}
T {1 LSB steered against the signal pool, so the DC drawn from in holds at every code} 0 3385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3480 0 0 {name=MDI0
W=0.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3450 0 1 {name=l48 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 3480 0 0 {name=l49 sig_type=std_logic lab=clear0}
C {devices/lab_pin.sym} 20 3510 0 1 {name=l50 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 20 3480 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 3480 0 0 {name=MDA0
W=0.5
L=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 3450 0 1 {name=l52 sig_type=std_logic lab=outpa}
C {devices/lab_pin.sym} 100 3480 0 0 {name=l53 sig_type=std_logic lab=set0}
C {devices/lab_pin.sym} 140 3510 0 1 {name=l54 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 140 3480 0 1 {name=l55 sig_type=std_logic lab=vss}
T {DC pool, bit 1} 0 3840 0 0 0.25 0.25 {}
T {2 LSB steered against the signal pool, so the DC drawn from in holds at every code} 0 3865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3960 0 0 {name=MDI1
W=1.0
L=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3930 0 1 {name=l56 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 3960 0 0 {name=l57 sig_type=std_logic lab=clear1}
C {devices/lab_pin.sym} 20 3990 0 1 {name=l58 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 20 3960 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 3960 0 0 {name=MDA1
W=1.0
L=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 3930 0 1 {name=l60 sig_type=std_logic lab=outpa}
C {devices/lab_pin.sym} 100 3960 0 0 {name=l61 sig_type=std_logic lab=set1}
C {devices/lab_pin.sym} 140 3990 0 1 {name=l62 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 140 3960 0 1 {name=l63 sig_type=std_logic lab=vss}
T {DC pool, bit 2} 0 4320 0 0 0.25 0.25 {}
T {4 LSB steered against the signal pool, so the DC drawn from in holds at every code} 0 4345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4440 0 0 {name=MDI2
W=2.0
L=6
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 4410 0 1 {name=l64 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 4440 0 0 {name=l65 sig_type=std_logic lab=clear2}
C {devices/lab_pin.sym} 20 4470 0 1 {name=l66 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 20 4440 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 4440 0 0 {name=MDA2
W=2.0
L=6
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 4410 0 1 {name=l68 sig_type=std_logic lab=outpa}
C {devices/lab_pin.sym} 100 4440 0 0 {name=l69 sig_type=std_logic lab=set2}
C {devices/lab_pin.sym} 140 4470 0 1 {name=l70 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 140 4440 0 1 {name=l71 sig_type=std_logic lab=vss}
T {DC pool, bit 3} 0 4800 0 0 0.25 0.25 {}
T {8 LSB steered against the signal pool, so the DC drawn from in holds at every code} 0 4825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4920 0 0 {name=MDI3
W=4.0
L=6
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 4890 0 1 {name=l72 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 4920 0 0 {name=l73 sig_type=std_logic lab=clear3}
C {devices/lab_pin.sym} 20 4950 0 1 {name=l74 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 20 4920 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 4920 0 0 {name=MDA3
W=4.0
L=6
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 4890 0 1 {name=l76 sig_type=std_logic lab=outpa}
C {devices/lab_pin.sym} 100 4920 0 0 {name=l77 sig_type=std_logic lab=set3}
C {devices/lab_pin.sym} 140 4950 0 1 {name=l78 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 140 4920 0 1 {name=l79 sig_type=std_logic lab=vss}
T {gate switches, bit 0} 0 5280 0 0 0.25 0.25 {}
T {inverter, then set and clear lines each at vcasn through a transmission gate or at vss through a pull-down} 0 5305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5400 0 0 {name=MIN0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 5370 0 1 {name=l80 sig_type=std_logic lab=qtrim0_n}
C {devices/lab_pin.sym} -20 5400 0 0 {name=l81 sig_type=std_logic lab=qtrim0}
C {devices/lab_pin.sym} 20 5430 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 5400 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 5400 0 0 {name=MIP0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 5370 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 5400 0 0 {name=l85 sig_type=std_logic lab=qtrim0}
C {devices/lab_pin.sym} 140 5430 0 1 {name=l86 sig_type=std_logic lab=qtrim0_n}
C {devices/lab_pin.sym} 140 5400 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 5400 0 0 {name=MTSN0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 5370 0 1 {name=l88 sig_type=std_logic lab=set0}
C {devices/lab_pin.sym} 220 5400 0 0 {name=l89 sig_type=std_logic lab=qtrim0}
C {devices/lab_pin.sym} 260 5430 0 1 {name=l90 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 260 5400 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 5400 0 0 {name=MTSP0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 5370 0 1 {name=l92 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 340 5400 0 0 {name=l93 sig_type=std_logic lab=qtrim0_n}
C {devices/lab_pin.sym} 380 5430 0 1 {name=l94 sig_type=std_logic lab=set0}
C {devices/lab_pin.sym} 380 5400 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 5400 0 0 {name=MPS0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 5370 0 1 {name=l96 sig_type=std_logic lab=set0}
C {devices/lab_pin.sym} 460 5400 0 0 {name=l97 sig_type=std_logic lab=qtrim0_n}
C {devices/lab_pin.sym} 500 5430 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 5400 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 5400 0 0 {name=MTCN0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 5370 0 1 {name=l100 sig_type=std_logic lab=clear0}
C {devices/lab_pin.sym} 580 5400 0 0 {name=l101 sig_type=std_logic lab=qtrim0_n}
C {devices/lab_pin.sym} 620 5430 0 1 {name=l102 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 620 5400 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 5400 0 0 {name=MTCP0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 5370 0 1 {name=l104 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 700 5400 0 0 {name=l105 sig_type=std_logic lab=qtrim0}
C {devices/lab_pin.sym} 740 5430 0 1 {name=l106 sig_type=std_logic lab=clear0}
C {devices/lab_pin.sym} 740 5400 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 5400 0 0 {name=MPC0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 5370 0 1 {name=l108 sig_type=std_logic lab=clear0}
C {devices/lab_pin.sym} 820 5400 0 0 {name=l109 sig_type=std_logic lab=qtrim0}
C {devices/lab_pin.sym} 860 5430 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 5400 0 1 {name=l111 sig_type=std_logic lab=vss}
T {gate switches, bit 1} 0 5760 0 0 0.25 0.25 {}
T {inverter, then set and clear lines each at vcasn through a transmission gate or at vss through a pull-down} 0 5785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5880 0 0 {name=MIN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 5850 0 1 {name=l112 sig_type=std_logic lab=qtrim1_n}
C {devices/lab_pin.sym} -20 5880 0 0 {name=l113 sig_type=std_logic lab=qtrim1}
C {devices/lab_pin.sym} 20 5910 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 5880 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 5880 0 0 {name=MIP1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 5850 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 5880 0 0 {name=l117 sig_type=std_logic lab=qtrim1}
C {devices/lab_pin.sym} 140 5910 0 1 {name=l118 sig_type=std_logic lab=qtrim1_n}
C {devices/lab_pin.sym} 140 5880 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 5880 0 0 {name=MTSN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 5850 0 1 {name=l120 sig_type=std_logic lab=set1}
C {devices/lab_pin.sym} 220 5880 0 0 {name=l121 sig_type=std_logic lab=qtrim1}
C {devices/lab_pin.sym} 260 5910 0 1 {name=l122 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 260 5880 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 5880 0 0 {name=MTSP1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 5850 0 1 {name=l124 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 340 5880 0 0 {name=l125 sig_type=std_logic lab=qtrim1_n}
C {devices/lab_pin.sym} 380 5910 0 1 {name=l126 sig_type=std_logic lab=set1}
C {devices/lab_pin.sym} 380 5880 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 5880 0 0 {name=MPS1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 5850 0 1 {name=l128 sig_type=std_logic lab=set1}
C {devices/lab_pin.sym} 460 5880 0 0 {name=l129 sig_type=std_logic lab=qtrim1_n}
C {devices/lab_pin.sym} 500 5910 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 5880 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 5880 0 0 {name=MTCN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 5850 0 1 {name=l132 sig_type=std_logic lab=clear1}
C {devices/lab_pin.sym} 580 5880 0 0 {name=l133 sig_type=std_logic lab=qtrim1_n}
C {devices/lab_pin.sym} 620 5910 0 1 {name=l134 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 620 5880 0 1 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 5880 0 0 {name=MTCP1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 5850 0 1 {name=l136 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 700 5880 0 0 {name=l137 sig_type=std_logic lab=qtrim1}
C {devices/lab_pin.sym} 740 5910 0 1 {name=l138 sig_type=std_logic lab=clear1}
C {devices/lab_pin.sym} 740 5880 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 5880 0 0 {name=MPC1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 5850 0 1 {name=l140 sig_type=std_logic lab=clear1}
C {devices/lab_pin.sym} 820 5880 0 0 {name=l141 sig_type=std_logic lab=qtrim1}
C {devices/lab_pin.sym} 860 5910 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 5880 0 1 {name=l143 sig_type=std_logic lab=vss}
T {gate switches, bit 2} 0 6240 0 0 0.25 0.25 {}
T {inverter, then set and clear lines each at vcasn through a transmission gate or at vss through a pull-down} 0 6265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6360 0 0 {name=MIN2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 6330 0 1 {name=l144 sig_type=std_logic lab=qtrim2_n}
C {devices/lab_pin.sym} -20 6360 0 0 {name=l145 sig_type=std_logic lab=qtrim2}
C {devices/lab_pin.sym} 20 6390 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 6360 0 1 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 6360 0 0 {name=MIP2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 6330 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 6360 0 0 {name=l149 sig_type=std_logic lab=qtrim2}
C {devices/lab_pin.sym} 140 6390 0 1 {name=l150 sig_type=std_logic lab=qtrim2_n}
C {devices/lab_pin.sym} 140 6360 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 6360 0 0 {name=MTSN2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 6330 0 1 {name=l152 sig_type=std_logic lab=set2}
C {devices/lab_pin.sym} 220 6360 0 0 {name=l153 sig_type=std_logic lab=qtrim2}
C {devices/lab_pin.sym} 260 6390 0 1 {name=l154 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 260 6360 0 1 {name=l155 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 6360 0 0 {name=MTSP2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 6330 0 1 {name=l156 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 340 6360 0 0 {name=l157 sig_type=std_logic lab=qtrim2_n}
C {devices/lab_pin.sym} 380 6390 0 1 {name=l158 sig_type=std_logic lab=set2}
C {devices/lab_pin.sym} 380 6360 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 6360 0 0 {name=MPS2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 6330 0 1 {name=l160 sig_type=std_logic lab=set2}
C {devices/lab_pin.sym} 460 6360 0 0 {name=l161 sig_type=std_logic lab=qtrim2_n}
C {devices/lab_pin.sym} 500 6390 0 1 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 6360 0 1 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 6360 0 0 {name=MTCN2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 6330 0 1 {name=l164 sig_type=std_logic lab=clear2}
C {devices/lab_pin.sym} 580 6360 0 0 {name=l165 sig_type=std_logic lab=qtrim2_n}
C {devices/lab_pin.sym} 620 6390 0 1 {name=l166 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 620 6360 0 1 {name=l167 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 6360 0 0 {name=MTCP2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 6330 0 1 {name=l168 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 700 6360 0 0 {name=l169 sig_type=std_logic lab=qtrim2}
C {devices/lab_pin.sym} 740 6390 0 1 {name=l170 sig_type=std_logic lab=clear2}
C {devices/lab_pin.sym} 740 6360 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 6360 0 0 {name=MPC2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 6330 0 1 {name=l172 sig_type=std_logic lab=clear2}
C {devices/lab_pin.sym} 820 6360 0 0 {name=l173 sig_type=std_logic lab=qtrim2}
C {devices/lab_pin.sym} 860 6390 0 1 {name=l174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 6360 0 1 {name=l175 sig_type=std_logic lab=vss}
T {gate switches, bit 3} 0 6720 0 0 0.25 0.25 {}
T {inverter, then set and clear lines each at vcasn through a transmission gate or at vss through a pull-down} 0 6745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6840 0 0 {name=MIN3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 6810 0 1 {name=l176 sig_type=std_logic lab=qtrim3_n}
C {devices/lab_pin.sym} -20 6840 0 0 {name=l177 sig_type=std_logic lab=qtrim3}
C {devices/lab_pin.sym} 20 6870 0 1 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 6840 0 1 {name=l179 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 6840 0 0 {name=MIP3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 6810 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 6840 0 0 {name=l181 sig_type=std_logic lab=qtrim3}
C {devices/lab_pin.sym} 140 6870 0 1 {name=l182 sig_type=std_logic lab=qtrim3_n}
C {devices/lab_pin.sym} 140 6840 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 6840 0 0 {name=MTSN3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 6810 0 1 {name=l184 sig_type=std_logic lab=set3}
C {devices/lab_pin.sym} 220 6840 0 0 {name=l185 sig_type=std_logic lab=qtrim3}
C {devices/lab_pin.sym} 260 6870 0 1 {name=l186 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 260 6840 0 1 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 6840 0 0 {name=MTSP3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 6810 0 1 {name=l188 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 340 6840 0 0 {name=l189 sig_type=std_logic lab=qtrim3_n}
C {devices/lab_pin.sym} 380 6870 0 1 {name=l190 sig_type=std_logic lab=set3}
C {devices/lab_pin.sym} 380 6840 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 6840 0 0 {name=MPS3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 6810 0 1 {name=l192 sig_type=std_logic lab=set3}
C {devices/lab_pin.sym} 460 6840 0 0 {name=l193 sig_type=std_logic lab=qtrim3_n}
C {devices/lab_pin.sym} 500 6870 0 1 {name=l194 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 6840 0 1 {name=l195 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 6840 0 0 {name=MTCN3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 6810 0 1 {name=l196 sig_type=std_logic lab=clear3}
C {devices/lab_pin.sym} 580 6840 0 0 {name=l197 sig_type=std_logic lab=qtrim3_n}
C {devices/lab_pin.sym} 620 6870 0 1 {name=l198 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 620 6840 0 1 {name=l199 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 6840 0 0 {name=MTCP3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 6810 0 1 {name=l200 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 700 6840 0 0 {name=l201 sig_type=std_logic lab=qtrim3}
C {devices/lab_pin.sym} 740 6870 0 1 {name=l202 sig_type=std_logic lab=clear3}
C {devices/lab_pin.sym} 740 6840 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 6840 0 0 {name=MPC3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 6810 0 1 {name=l204 sig_type=std_logic lab=clear3}
C {devices/lab_pin.sym} 820 6840 0 0 {name=l205 sig_type=std_logic lab=qtrim3}
C {devices/lab_pin.sym} 860 6870 0 1 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 6840 0 1 {name=l207 sig_type=std_logic lab=vss}
