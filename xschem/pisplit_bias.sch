v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pisplit_bias.sch  constant-gm bias, K = 2} -200 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -180 -200 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -180 -180 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -180 -160 0 0 {name=p2 lab=vbp}
C {devices/iopin.sym} -180 -140 0 0 {name=p3 lab=vcasp}
T {pMOS mirror} 0 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1A
W=8
L=4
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MC1A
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 90 0 1 {name=l4 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l5 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 20 150 0 1 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 120 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1B
W=8
L=4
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l10 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=MC1B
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 90 0 1 {name=l12 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 180 120 0 0 {name=l13 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 220 150 0 1 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 120 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2A
W=8
L=4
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l18 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 420 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=MC2A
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 90 0 1 {name=l20 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 380 120 0 0 {name=l21 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 420 150 0 1 {name=l22 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 120 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2B
W=8
L=4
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 30 0 1 {name=l26 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=MC2B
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 90 0 1 {name=l28 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 580 120 0 0 {name=l29 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 620 150 0 1 {name=l30 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 120 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {1x and 2x nMOS units} 0 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1A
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l32 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 330 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN1B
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
C {devices/lab_pin.sym} 220 270 0 1 {name=l36 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 180 300 0 0 {name=l37 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 330 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN2A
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
C {devices/lab_pin.sym} 420 270 0 1 {name=l40 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 330 0 1 {name=l42 sig_type=std_logic lab=nrb}
C {devices/lab_pin.sym} 420 300 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN2B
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
C {devices/lab_pin.sym} 620 270 0 1 {name=l44 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 580 300 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 330 0 1 {name=l46 sig_type=std_logic lab=nrb}
C {devices/lab_pin.sym} 620 300 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN2C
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
C {devices/lab_pin.sym} 820 270 0 1 {name=l48 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 780 300 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 330 0 1 {name=l50 sig_type=std_logic lab=nrb}
C {devices/lab_pin.sym} 820 300 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MN2D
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
C {devices/lab_pin.sym} 1020 270 0 1 {name=l52 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 980 300 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l54 sig_type=std_logic lab=nrb}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l55 sig_type=std_logic lab=vss}
T {R_B} 0 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=RB1
W=0.69
L=4.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 470 0 1 {name=l56 sig_type=std_logic lab=nrb}
C {devices/lab_pin.sym} 0 530 0 1 {name=l57 sig_type=std_logic lab=rb_1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 60 500 0 0 {name=RB2
W=0.69
L=4.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 470 0 1 {name=l59 sig_type=std_logic lab=rb_1}
C {devices/lab_pin.sym} 60 530 0 1 {name=l60 sig_type=std_logic lab=rb_2}
C {devices/lab_pin.sym} 40 500 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 500 0 0 {name=RB3
W=0.69
L=4.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 470 0 1 {name=l62 sig_type=std_logic lab=rb_2}
C {devices/lab_pin.sym} 120 530 0 1 {name=l63 sig_type=std_logic lab=rb_3}
C {devices/lab_pin.sym} 100 500 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 180 500 0 0 {name=RB4
W=0.69
L=4.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 470 0 1 {name=l65 sig_type=std_logic lab=rb_3}
C {devices/lab_pin.sym} 180 530 0 1 {name=l66 sig_type=std_logic lab=rb_4}
C {devices/lab_pin.sym} 160 500 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 500 0 0 {name=RB5
W=0.69
L=4.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 470 0 1 {name=l68 sig_type=std_logic lab=rb_4}
C {devices/lab_pin.sym} 240 530 0 1 {name=l69 sig_type=std_logic lab=rb_5}
C {devices/lab_pin.sym} 220 500 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 500 0 0 {name=RB6
W=0.69
L=4.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 470 0 1 {name=l71 sig_type=std_logic lab=rb_5}
C {devices/lab_pin.sym} 300 530 0 1 {name=l72 sig_type=std_logic lab=rb_half}
C {devices/lab_pin.sym} 280 500 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 500 0 0 {name=RBH1
W=0.69
L=4.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 470 0 1 {name=l74 sig_type=std_logic lab=rb_half}
C {devices/lab_pin.sym} 360 530 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 500 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 500 0 0 {name=RBH2
W=0.69
L=4.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 470 0 1 {name=l77 sig_type=std_logic lab=rb_half}
C {devices/lab_pin.sym} 420 530 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 500 0 0 {name=l79 sig_type=std_logic lab=vss}
T {cascode gate} 1400 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MW1
W=1.5
L=4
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
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l81 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l82 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 120 0 0 {name=MNW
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
C {devices/lab_pin.sym} 1420 90 0 1 {name=l84 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l85 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l87 sig_type=std_logic lab=vss}
T {start-up} 1700 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MSU
W=0.42
L=8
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
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l89 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l90 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 120 0 0 {name=MSD
W=1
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
C {devices/lab_pin.sym} 1720 90 0 1 {name=l92 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l93 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 120 0 0 {name=MSK
W=1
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
C {devices/lab_pin.sym} 1920 90 0 1 {name=l96 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1880 120 0 0 {name=l97 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 120 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 120 0 0 {name=MSKC
W=1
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
C {devices/lab_pin.sym} 2120 90 0 1 {name=l100 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 2080 120 0 0 {name=l101 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l103 sig_type=std_logic lab=vss}
T {W 8 / L 4 source unit at IBIAS, long for matching} 70 -25 0 0 0.2 0.2 {}
T {W 16 / L 4 cascode, as in the sources} 70 95 0 0 0.2 0.2 {}
T {1x side, two core units at IBIAS} 70 275 0 0 0.2 0.2 {}
T {2x side, four units at IBIAS/2 (K = 2)} 470 275 0 0 0.2 0.2 {}
T {6.5 units of the R1 unit set IBIAS near 1.5 uA} 70 475 0 0 0.2 0.2 {}
T {W 1.5 / L 4, VSG 0.16 V above a mirror unit} 1470 -25 0 0 0.2 0.2 {}
T {core unit feeds IBIAS into MW1} 1470 95 0 0 0.2 0.2 {}
T {W 0.42 / L 8 pull-up on vbn, 40 nA after start} 1770 -25 0 0 0.2 0.2 {}
T {pulls kick low once vbn is up} 1770 95 0 0 0.2 0.2 {}
T {start-up leg into vbp} 1970 95 0 0 0.2 0.2 {}
T {also pulls vcasp down, because a high vcasp
holds the cascodes off at zero current} 2170 95 0 0 0.2 0.2 {}
