v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p_D lab=D}
C {ipin.sym} -200 30 0 0 {name=p_PCLK lab=PCLK}
C {opin.sym} -200 60 0 0 {name=p_Q lab=Q}
C {iopin.sym} -200 90 0 0 {name=p_VPWR lab=VPWR}
C {iopin.sym} -200 120 0 0 {name=p_VGND lab=VGND}
C {iopin.sym} -200 150 0 0 {name=p_VPB lab=VPB}
C {iopin.sym} -200 180 0 0 {name=p_VNB lab=VNB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=XI1P
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=""
}
N 20 -230 20 -260 {lab=VPWR}
C {lab_pin.sym} 20 -260 0 0 {name=lp1 sig_type=std_logic lab=VPWR}
N 20 -170 20 -140 {lab=db}
C {lab_pin.sym} 20 -140 0 0 {name=lp2 sig_type=std_logic lab=db}
N 20 -200 50 -200 {lab=VPB}
C {lab_pin.sym} 50 -200 0 1 {name=lp3 sig_type=std_logic lab=VPB}
N -20 -200 -60 -200 {lab=D}
C {lab_pin.sym} -60 -200 0 0 {name=lp4 sig_type=std_logic lab=D}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=XI1N
L=0.5
W=0.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=""
}
N 20 170 20 140 {lab=db}
C {lab_pin.sym} 20 140 0 0 {name=lp5 sig_type=std_logic lab=db}
N 20 230 20 260 {lab=VGND}
C {lab_pin.sym} 20 260 0 0 {name=lp6 sig_type=std_logic lab=VGND}
N 20 200 50 200 {lab=VNB}
C {lab_pin.sym} 50 200 0 1 {name=lp7 sig_type=std_logic lab=VNB}
N -20 200 -60 200 {lab=D}
C {lab_pin.sym} -60 200 0 0 {name=lp8 sig_type=std_logic lab=D}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -200 0 0 {name=XPT
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=""
}
N 270 -230 270 -260 {lab=PCLK}
C {lab_pin.sym} 270 -260 0 0 {name=lp9 sig_type=std_logic lab=PCLK}
N 270 -170 270 -140 {lab=xt}
C {lab_pin.sym} 270 -140 0 0 {name=lp10 sig_type=std_logic lab=xt}
N 270 -200 300 -200 {lab=VPB}
C {lab_pin.sym} 300 -200 0 1 {name=lp11 sig_type=std_logic lab=VPB}
N 230 -200 190 -200 {lab=xf}
C {lab_pin.sym} 190 -200 0 0 {name=lp12 sig_type=std_logic lab=xf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -200 0 0 {name=XPF
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=""
}
N 470 -230 470 -260 {lab=PCLK}
C {lab_pin.sym} 470 -260 0 0 {name=lp13 sig_type=std_logic lab=PCLK}
N 470 -170 470 -140 {lab=xf}
C {lab_pin.sym} 470 -140 0 0 {name=lp14 sig_type=std_logic lab=xf}
N 470 -200 500 -200 {lab=VPB}
C {lab_pin.sym} 500 -200 0 1 {name=lp15 sig_type=std_logic lab=VPB}
N 430 -200 390 -200 {lab=xt}
C {lab_pin.sym} 390 -200 0 0 {name=lp16 sig_type=std_logic lab=xt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 200 0 0 {name=XNT
L=0.5
W=0.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=""
}
N 270 170 270 140 {lab=xt}
C {lab_pin.sym} 270 140 0 0 {name=lp17 sig_type=std_logic lab=xt}
N 270 230 270 260 {lab=VGND}
C {lab_pin.sym} 270 260 0 0 {name=lp18 sig_type=std_logic lab=VGND}
N 270 200 300 200 {lab=VNB}
C {lab_pin.sym} 300 200 0 1 {name=lp19 sig_type=std_logic lab=VNB}
N 230 200 190 200 {lab=db}
C {lab_pin.sym} 190 200 0 0 {name=lp20 sig_type=std_logic lab=db}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 200 0 0 {name=XNF
L=0.5
W=0.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=""
}
N 470 170 470 140 {lab=xf}
C {lab_pin.sym} 470 140 0 0 {name=lp21 sig_type=std_logic lab=xf}
N 470 230 470 260 {lab=VGND}
C {lab_pin.sym} 470 260 0 0 {name=lp22 sig_type=std_logic lab=VGND}
N 470 200 500 200 {lab=VNB}
C {lab_pin.sym} 500 200 0 1 {name=lp23 sig_type=std_logic lab=VNB}
N 430 200 390 200 {lab=D}
C {lab_pin.sym} 390 200 0 0 {name=lp24 sig_type=std_logic lab=D}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=XL1PA
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=""
}
N 720 -330 720 -360 {lab=VPWR}
C {lab_pin.sym} 720 -360 0 0 {name=lp25 sig_type=std_logic lab=VPWR}
N 720 -270 720 -240 {lab=l1}
C {lab_pin.sym} 720 -240 0 0 {name=lp26 sig_type=std_logic lab=l1}
N 720 -300 750 -300 {lab=VPB}
C {lab_pin.sym} 750 -300 0 1 {name=lp27 sig_type=std_logic lab=VPB}
N 680 -300 640 -300 {lab=xt}
C {lab_pin.sym} 640 -300 0 0 {name=lp28 sig_type=std_logic lab=xt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -100 0 0 {name=XL1PB
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=""
}
N 720 -130 720 -160 {lab=l1}
C {lab_pin.sym} 720 -160 0 0 {name=lp29 sig_type=std_logic lab=l1}
N 720 -70 720 -40 {lab=qn}
C {lab_pin.sym} 720 -40 0 0 {name=lp30 sig_type=std_logic lab=qn}
N 720 -100 750 -100 {lab=VPB}
C {lab_pin.sym} 750 -100 0 1 {name=lp31 sig_type=std_logic lab=VPB}
N 680 -100 640 -100 {lab=qi}
C {lab_pin.sym} 640 -100 0 0 {name=lp32 sig_type=std_logic lab=qi}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 200 0 0 {name=XL1NA
L=0.5
W=0.84
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=""
}
N 670 170 670 140 {lab=qn}
C {lab_pin.sym} 670 140 0 0 {name=lp33 sig_type=std_logic lab=qn}
N 670 230 670 260 {lab=VGND}
C {lab_pin.sym} 670 260 0 0 {name=lp34 sig_type=std_logic lab=VGND}
N 670 200 700 200 {lab=VNB}
C {lab_pin.sym} 700 200 0 1 {name=lp35 sig_type=std_logic lab=VNB}
N 630 200 590 200 {lab=xt}
C {lab_pin.sym} 590 200 0 0 {name=lp36 sig_type=std_logic lab=xt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=XL1NB
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=""
}
N 820 170 820 140 {lab=qn}
C {lab_pin.sym} 820 140 0 0 {name=lp37 sig_type=std_logic lab=qn}
N 820 230 820 260 {lab=VGND}
C {lab_pin.sym} 820 260 0 0 {name=lp38 sig_type=std_logic lab=VGND}
N 820 200 850 200 {lab=VNB}
C {lab_pin.sym} 850 200 0 1 {name=lp39 sig_type=std_logic lab=VNB}
N 780 200 740 200 {lab=qi}
C {lab_pin.sym} 740 200 0 0 {name=lp40 sig_type=std_logic lab=qi}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=XL2PA
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=""
}
N 1020 -330 1020 -360 {lab=VPWR}
C {lab_pin.sym} 1020 -360 0 0 {name=lp41 sig_type=std_logic lab=VPWR}
N 1020 -270 1020 -240 {lab=l2}
C {lab_pin.sym} 1020 -240 0 0 {name=lp42 sig_type=std_logic lab=l2}
N 1020 -300 1050 -300 {lab=VPB}
C {lab_pin.sym} 1050 -300 0 1 {name=lp43 sig_type=std_logic lab=VPB}
N 980 -300 940 -300 {lab=xf}
C {lab_pin.sym} 940 -300 0 0 {name=lp44 sig_type=std_logic lab=xf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -100 0 0 {name=XL2PB
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=""
}
N 1020 -130 1020 -160 {lab=l2}
C {lab_pin.sym} 1020 -160 0 0 {name=lp45 sig_type=std_logic lab=l2}
N 1020 -70 1020 -40 {lab=qi}
C {lab_pin.sym} 1020 -40 0 0 {name=lp46 sig_type=std_logic lab=qi}
N 1020 -100 1050 -100 {lab=VPB}
C {lab_pin.sym} 1050 -100 0 1 {name=lp47 sig_type=std_logic lab=VPB}
N 980 -100 940 -100 {lab=qn}
C {lab_pin.sym} 940 -100 0 0 {name=lp48 sig_type=std_logic lab=qn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 200 0 0 {name=XL2NA
L=0.5
W=0.84
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=""
}
N 970 170 970 140 {lab=qi}
C {lab_pin.sym} 970 140 0 0 {name=lp49 sig_type=std_logic lab=qi}
N 970 230 970 260 {lab=VGND}
C {lab_pin.sym} 970 260 0 0 {name=lp50 sig_type=std_logic lab=VGND}
N 970 200 1000 200 {lab=VNB}
C {lab_pin.sym} 1000 200 0 1 {name=lp51 sig_type=std_logic lab=VNB}
N 930 200 890 200 {lab=xf}
C {lab_pin.sym} 890 200 0 0 {name=lp52 sig_type=std_logic lab=xf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 200 0 0 {name=XL2NB
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=""
}
N 1120 170 1120 140 {lab=qi}
C {lab_pin.sym} 1120 140 0 0 {name=lp53 sig_type=std_logic lab=qi}
N 1120 230 1120 260 {lab=VGND}
C {lab_pin.sym} 1120 260 0 0 {name=lp54 sig_type=std_logic lab=VGND}
N 1120 200 1150 200 {lab=VNB}
C {lab_pin.sym} 1150 200 0 1 {name=lp55 sig_type=std_logic lab=VNB}
N 1080 200 1040 200 {lab=qn}
C {lab_pin.sym} 1040 200 0 0 {name=lp56 sig_type=std_logic lab=qn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -200 0 0 {name=XO1P
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=""
}
N 1320 -230 1320 -260 {lab=VPWR}
C {lab_pin.sym} 1320 -260 0 0 {name=lp57 sig_type=std_logic lab=VPWR}
N 1320 -170 1320 -140 {lab=Q}
C {lab_pin.sym} 1320 -140 0 0 {name=lp58 sig_type=std_logic lab=Q}
N 1320 -200 1350 -200 {lab=VPB}
C {lab_pin.sym} 1350 -200 0 1 {name=lp59 sig_type=std_logic lab=VPB}
N 1280 -200 1240 -200 {lab=qn}
C {lab_pin.sym} 1240 -200 0 0 {name=lp60 sig_type=std_logic lab=qn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=XO1N
L=0.5
W=0.9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=""
}
N 1320 170 1320 140 {lab=Q}
C {lab_pin.sym} 1320 140 0 0 {name=lp61 sig_type=std_logic lab=Q}
N 1320 230 1320 260 {lab=VGND}
C {lab_pin.sym} 1320 260 0 0 {name=lp62 sig_type=std_logic lab=VGND}
N 1320 200 1350 200 {lab=VNB}
C {lab_pin.sym} 1350 200 0 1 {name=lp63 sig_type=std_logic lab=VNB}
N 1280 200 1240 200 {lab=qn}
C {lab_pin.sym} 1240 200 0 0 {name=lp64 sig_type=std_logic lab=qn}
