v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pisplit_core.sch  split nMOS pair, gains -2 +1 +2} -200 -500 0 0 0.4 0.4 {}
T {Every pair device is the bias core's 1x unit at IBIAS:
W 1.65 / L 6 in two fingers of 0.825 um, the half-units
of the common-centroid row, gives gm/ID near 8.8 at 1.5 uA (THD).
L 8 would put the OUTM bandwidth at 5 MHz at ss_hot.
Each unit drains through its own cascode at vcasn, so all six pair
drains sit at one level and the 1:2 ratios do not depend on the
output levels. The cascodes are W 20 / L 1 in two fingers, one per
half-unit: short for the OUTM bandwidth, and wide for a low VDSAT
under in and a low vcasn, whose source has no cascode.} -200 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MC1A
W=20
L=1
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
C {devices/lab_pin.sym} 20 -190 0 1 {name=l0d sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l0g sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l0s sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l0b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1A
W=1.65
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1d sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1g sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1s sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1b sig_type=std_logic lab=vss}
T {input diode, 1 unit} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -160 0 0 {name=MC1B1
W=20
L=1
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
C {devices/lab_pin.sym} 280 -190 0 1 {name=l2d sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 240 -160 0 0 {name=l2g sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 280 -130 0 1 {name=l2s sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 280 -160 0 1 {name=l2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M1B1
W=1.65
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
C {devices/lab_pin.sym} 280 -30 0 1 {name=l3d sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 240 0 0 0 {name=l3g sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 280 30 0 1 {name=l3s sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 0 0 1 {name=l3b sig_type=std_logic lab=vss}
T {OUTM, unit 1 of 2} 220 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -160 0 0 {name=MC1B2
W=20
L=1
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
C {devices/lab_pin.sym} 540 -190 0 1 {name=l4d sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l4g sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l4s sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 540 -160 0 1 {name=l4b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M1B2
W=1.65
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
C {devices/lab_pin.sym} 540 -30 0 1 {name=l5d sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 500 0 0 0 {name=l5g sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 540 30 0 1 {name=l5s sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 0 0 1 {name=l5b sig_type=std_logic lab=vss}
T {OUTM, unit 2 of 2} 480 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -160 0 0 {name=MC2A
W=20
L=1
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
C {devices/lab_pin.sym} 800 -190 0 1 {name=l6d sig_type=std_logic lab=outpa}
C {devices/lab_pin.sym} 760 -160 0 0 {name=l6g sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l6s sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 800 -160 0 1 {name=l6b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M2A
W=1.65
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
C {devices/lab_pin.sym} 800 -30 0 1 {name=l7d sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 760 0 0 0 {name=l7g sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 800 30 0 1 {name=l7s sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 800 0 0 1 {name=l7b sig_type=std_logic lab=vss}
T {OUTPA, 1 unit} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -160 0 0 {name=MC2B1
W=20
L=1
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
C {devices/lab_pin.sym} 1060 -190 0 1 {name=l8d sig_type=std_logic lab=outpb}
C {devices/lab_pin.sym} 1020 -160 0 0 {name=l8g sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1060 -130 0 1 {name=l8s sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1060 -160 0 1 {name=l8b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M2B1
W=1.65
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
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9d sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l9g sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l9s sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l9b sig_type=std_logic lab=vss}
T {OUTPB, unit 1 of 2} 1000 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -160 0 0 {name=MC2B2
W=20
L=1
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
C {devices/lab_pin.sym} 1320 -190 0 1 {name=l10d sig_type=std_logic lab=outpb}
C {devices/lab_pin.sym} 1280 -160 0 0 {name=l10g sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l10s sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1320 -160 0 1 {name=l10b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M2B2
W=1.65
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
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l11d sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l11g sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l11s sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l11b sig_type=std_logic lab=vss}
T {OUTPB, unit 2 of 2} 1260 60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -180 -200 0 0 {name=p0 lab=amp}
C {devices/iopin.sym} -180 -180 0 0 {name=p1 lab=outpa}
C {devices/iopin.sym} -180 -160 0 0 {name=p2 lab=outpb}
C {devices/iopin.sym} -180 -140 0 0 {name=p3 lab=outm}
C {devices/iopin.sym} -180 -120 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} -180 -100 0 0 {name=p5 lab=tail}
C {devices/iopin.sym} -180 -80 0 0 {name=p6 lab=vss}
C {devices/iopin.sym} -180 -60 0 0 {name=p7 lab=vcasn}
C {devices/iopin.sym} -180 -40 0 0 {name=p8 lab=xa}
C {devices/iopin.sym} -180 -20 0 0 {name=p9 lab=xb}
