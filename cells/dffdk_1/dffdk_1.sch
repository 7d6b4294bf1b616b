v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p_D lab=D}
C {ipin.sym} -200 30 0 0 {name=p_CLK lab=CLK}
C {opin.sym} -200 60 0 0 {name=p_Q lab=Q}
C {iopin.sym} -200 90 0 0 {name=p_VPWR lab=VPWR}
C {iopin.sym} -200 120 0 0 {name=p_VGND lab=VGND}
C {iopin.sym} -200 150 0 0 {name=p_VPB lab=VPB}
C {iopin.sym} -200 180 0 0 {name=p_VNB lab=VNB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=XI1P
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
N 20 -330 20 -360 {lab=VPWR}
C {lab_pin.sym} 20 -360 0 0 {name=lp1 sig_type=std_logic lab=VPWR}
N 20 -270 20 -240 {lab=db}
C {lab_pin.sym} 20 -240 0 0 {name=lp2 sig_type=std_logic lab=db}
N 20 -300 50 -300 {lab=VPB}
C {lab_pin.sym} 50 -300 0 1 {name=lp3 sig_type=std_logic lab=VPB}
N -20 -300 -60 -300 {lab=D}
C {lab_pin.sym} -60 -300 0 0 {name=lp4 sig_type=std_logic lab=D}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 -300 0 0 {name=XI1N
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
model=nfet_01v8_lvt
spiceprefix=""
}
N 270 -330 270 -360 {lab=db}
C {lab_pin.sym} 270 -360 0 0 {name=lp5 sig_type=std_logic lab=db}
N 270 -270 270 -240 {lab=VGND}
C {lab_pin.sym} 270 -240 0 0 {name=lp6 sig_type=std_logic lab=VGND}
N 270 -300 300 -300 {lab=VNB}
C {lab_pin.sym} 300 -300 0 1 {name=lp7 sig_type=std_logic lab=VNB}
N 230 -300 190 -300 {lab=D}
C {lab_pin.sym} 190 -300 0 0 {name=lp8 sig_type=std_logic lab=D}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=XPT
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
N 520 -330 520 -360 {lab=VPWR}
C {lab_pin.sym} 520 -360 0 0 {name=lp9 sig_type=std_logic lab=VPWR}
N 520 -270 520 -240 {lab=st}
C {lab_pin.sym} 520 -240 0 0 {name=lp10 sig_type=std_logic lab=st}
N 520 -300 550 -300 {lab=VPB}
C {lab_pin.sym} 550 -300 0 1 {name=lp11 sig_type=std_logic lab=VPB}
N 480 -300 440 -300 {lab=CLK}
C {lab_pin.sym} 440 -300 0 0 {name=lp12 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -300 0 0 {name=XPF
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
N 770 -330 770 -360 {lab=VPWR}
C {lab_pin.sym} 770 -360 0 0 {name=lp13 sig_type=std_logic lab=VPWR}
N 770 -270 770 -240 {lab=sf}
C {lab_pin.sym} 770 -240 0 0 {name=lp14 sig_type=std_logic lab=sf}
N 770 -300 800 -300 {lab=VPB}
C {lab_pin.sym} 800 -300 0 1 {name=lp15 sig_type=std_logic lab=VPB}
N 730 -300 690 -300 {lab=CLK}
C {lab_pin.sym} 690 -300 0 0 {name=lp16 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=XKT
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
model=pfet_01v8
spiceprefix=""
}
N 1020 -330 1020 -360 {lab=VPWR}
C {lab_pin.sym} 1020 -360 0 0 {name=lp17 sig_type=std_logic lab=VPWR}
N 1020 -270 1020 -240 {lab=st}
C {lab_pin.sym} 1020 -240 0 0 {name=lp18 sig_type=std_logic lab=st}
N 1020 -300 1050 -300 {lab=VPB}
C {lab_pin.sym} 1050 -300 0 1 {name=lp19 sig_type=std_logic lab=VPB}
N 980 -300 940 -300 {lab=xt}
C {lab_pin.sym} 940 -300 0 0 {name=lp20 sig_type=std_logic lab=xt}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -300 0 0 {name=XKF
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
model=pfet_01v8
spiceprefix=""
}
N 1270 -330 1270 -360 {lab=VPWR}
C {lab_pin.sym} 1270 -360 0 0 {name=lp21 sig_type=std_logic lab=VPWR}
N 1270 -270 1270 -240 {lab=sf}
C {lab_pin.sym} 1270 -240 0 0 {name=lp22 sig_type=std_logic lab=sf}
N 1270 -300 1300 -300 {lab=VPB}
C {lab_pin.sym} 1300 -300 0 1 {name=lp23 sig_type=std_logic lab=VPB}
N 1230 -300 1190 -300 {lab=xf}
C {lab_pin.sym} 1190 -300 0 0 {name=lp24 sig_type=std_logic lab=xf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -300 0 0 {name=XNT
L=0.35
W=0.84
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
N 1520 -330 1520 -360 {lab=st}
C {lab_pin.sym} 1520 -360 0 0 {name=lp25 sig_type=std_logic lab=st}
N 1520 -270 1520 -240 {lab=nt}
C {lab_pin.sym} 1520 -240 0 0 {name=lp26 sig_type=std_logic lab=nt}
N 1520 -300 1550 -300 {lab=VNB}
C {lab_pin.sym} 1550 -300 0 1 {name=lp27 sig_type=std_logic lab=VNB}
N 1480 -300 1440 -300 {lab=D}
C {lab_pin.sym} 1440 -300 0 0 {name=lp28 sig_type=std_logic lab=D}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=XNF
L=0.35
W=0.84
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
N 20 -30 20 -60 {lab=sf}
C {lab_pin.sym} 20 -60 0 0 {name=lp29 sig_type=std_logic lab=sf}
N 20 30 20 60 {lab=nf}
C {lab_pin.sym} 20 60 0 0 {name=lp30 sig_type=std_logic lab=nf}
N 20 0 50 0 {lab=VNB}
C {lab_pin.sym} 50 0 0 1 {name=lp31 sig_type=std_logic lab=VNB}
N -20 0 -60 0 {lab=db}
C {lab_pin.sym} -60 0 0 0 {name=lp32 sig_type=std_logic lab=db}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 0 0 0 {name=XST
L=0.35
W=0.84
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
N 270 -30 270 -60 {lab=nt}
C {lab_pin.sym} 270 -60 0 0 {name=lp33 sig_type=std_logic lab=nt}
N 270 30 270 60 {lab=ft}
C {lab_pin.sym} 270 60 0 0 {name=lp34 sig_type=std_logic lab=ft}
N 270 0 300 0 {lab=VNB}
C {lab_pin.sym} 300 0 0 1 {name=lp35 sig_type=std_logic lab=VNB}
N 230 0 190 0 {lab=sf}
C {lab_pin.sym} 190 0 0 0 {name=lp36 sig_type=std_logic lab=sf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=XSF
L=0.35
W=0.84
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
N 520 -30 520 -60 {lab=nf}
C {lab_pin.sym} 520 -60 0 0 {name=lp37 sig_type=std_logic lab=nf}
N 520 30 520 60 {lab=ft}
C {lab_pin.sym} 520 60 0 0 {name=lp38 sig_type=std_logic lab=ft}
N 520 0 550 0 {lab=VNB}
C {lab_pin.sym} 550 0 0 1 {name=lp39 sig_type=std_logic lab=VNB}
N 480 0 440 0 {lab=st}
C {lab_pin.sym} 440 0 0 0 {name=lp40 sig_type=std_logic lab=st}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 0 0 0 {name=XHT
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
model=nfet_01v8_lvt
spiceprefix=""
}
N 770 -30 770 -60 {lab=st}
C {lab_pin.sym} 770 -60 0 0 {name=lp41 sig_type=std_logic lab=st}
N 770 30 770 60 {lab=ft}
C {lab_pin.sym} 770 60 0 0 {name=lp42 sig_type=std_logic lab=ft}
N 770 0 800 0 {lab=VNB}
C {lab_pin.sym} 800 0 0 1 {name=lp43 sig_type=std_logic lab=VNB}
N 730 0 690 0 {lab=xt}
C {lab_pin.sym} 690 0 0 0 {name=lp44 sig_type=std_logic lab=xt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=XHF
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
model=nfet_01v8_lvt
spiceprefix=""
}
N 1020 -30 1020 -60 {lab=sf}
C {lab_pin.sym} 1020 -60 0 0 {name=lp45 sig_type=std_logic lab=sf}
N 1020 30 1020 60 {lab=ft}
C {lab_pin.sym} 1020 60 0 0 {name=lp46 sig_type=std_logic lab=ft}
N 1020 0 1050 0 {lab=VNB}
C {lab_pin.sym} 1050 0 0 1 {name=lp47 sig_type=std_logic lab=VNB}
N 980 0 940 0 {lab=xf}
C {lab_pin.sym} 940 0 0 0 {name=lp48 sig_type=std_logic lab=xf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 0 0 0 {name=XFT
L=0.35
W=1.68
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
N 1270 -30 1270 -60 {lab=ft}
C {lab_pin.sym} 1270 -60 0 0 {name=lp49 sig_type=std_logic lab=ft}
N 1270 30 1270 60 {lab=VGND}
C {lab_pin.sym} 1270 60 0 0 {name=lp50 sig_type=std_logic lab=VGND}
N 1270 0 1300 0 {lab=VNB}
C {lab_pin.sym} 1300 0 0 1 {name=lp51 sig_type=std_logic lab=VNB}
N 1230 0 1190 0 {lab=CLK}
C {lab_pin.sym} 1190 0 0 0 {name=lp52 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=XTP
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
N 1520 -30 1520 -60 {lab=VPWR}
C {lab_pin.sym} 1520 -60 0 0 {name=lp53 sig_type=std_logic lab=VPWR}
N 1520 30 1520 60 {lab=xt}
C {lab_pin.sym} 1520 60 0 0 {name=lp54 sig_type=std_logic lab=xt}
N 1520 0 1550 0 {lab=VPB}
C {lab_pin.sym} 1550 0 0 1 {name=lp55 sig_type=std_logic lab=VPB}
N 1480 0 1440 0 {lab=st}
C {lab_pin.sym} 1440 0 0 0 {name=lp56 sig_type=std_logic lab=st}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=XTN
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
model=nfet_01v8_lvt
spiceprefix=""
}
N 20 270 20 240 {lab=xt}
C {lab_pin.sym} 20 240 0 0 {name=lp57 sig_type=std_logic lab=xt}
N 20 330 20 360 {lab=VGND}
C {lab_pin.sym} 20 360 0 0 {name=lp58 sig_type=std_logic lab=VGND}
N 20 300 50 300 {lab=VNB}
C {lab_pin.sym} 50 300 0 1 {name=lp59 sig_type=std_logic lab=VNB}
N -20 300 -60 300 {lab=st}
C {lab_pin.sym} -60 300 0 0 {name=lp60 sig_type=std_logic lab=st}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 300 0 0 {name=XFP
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
N 270 270 270 240 {lab=VPWR}
C {lab_pin.sym} 270 240 0 0 {name=lp61 sig_type=std_logic lab=VPWR}
N 270 330 270 360 {lab=xf}
C {lab_pin.sym} 270 360 0 0 {name=lp62 sig_type=std_logic lab=xf}
N 270 300 300 300 {lab=VPB}
C {lab_pin.sym} 300 300 0 1 {name=lp63 sig_type=std_logic lab=VPB}
N 230 300 190 300 {lab=sf}
C {lab_pin.sym} 190 300 0 0 {name=lp64 sig_type=std_logic lab=sf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=XFN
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
model=nfet_01v8_lvt
spiceprefix=""
}
N 520 270 520 240 {lab=xf}
C {lab_pin.sym} 520 240 0 0 {name=lp65 sig_type=std_logic lab=xf}
N 520 330 520 360 {lab=VGND}
C {lab_pin.sym} 520 360 0 0 {name=lp66 sig_type=std_logic lab=VGND}
N 520 300 550 300 {lab=VNB}
C {lab_pin.sym} 550 300 0 1 {name=lp67 sig_type=std_logic lab=VNB}
N 480 300 440 300 {lab=sf}
C {lab_pin.sym} 440 300 0 0 {name=lp68 sig_type=std_logic lab=sf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 300 0 0 {name=XL1PA
L=0.35
W=0.84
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
N 770 270 770 240 {lab=VPWR}
C {lab_pin.sym} 770 240 0 0 {name=lp69 sig_type=std_logic lab=VPWR}
N 770 330 770 360 {lab=l1}
C {lab_pin.sym} 770 360 0 0 {name=lp70 sig_type=std_logic lab=l1}
N 770 300 800 300 {lab=VPB}
C {lab_pin.sym} 800 300 0 1 {name=lp71 sig_type=std_logic lab=VPB}
N 730 300 690 300 {lab=xt}
C {lab_pin.sym} 690 300 0 0 {name=lp72 sig_type=std_logic lab=xt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=XL1PB
L=0.35
W=0.84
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
N 1020 270 1020 240 {lab=l1}
C {lab_pin.sym} 1020 240 0 0 {name=lp73 sig_type=std_logic lab=l1}
N 1020 330 1020 360 {lab=qn}
C {lab_pin.sym} 1020 360 0 0 {name=lp74 sig_type=std_logic lab=qn}
N 1020 300 1050 300 {lab=VPB}
C {lab_pin.sym} 1050 300 0 1 {name=lp75 sig_type=std_logic lab=VPB}
N 980 300 940 300 {lab=qi}
C {lab_pin.sym} 940 300 0 0 {name=lp76 sig_type=std_logic lab=qi}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 300 0 0 {name=XL1NA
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
N 1270 270 1270 240 {lab=qn}
C {lab_pin.sym} 1270 240 0 0 {name=lp77 sig_type=std_logic lab=qn}
N 1270 330 1270 360 {lab=VGND}
C {lab_pin.sym} 1270 360 0 0 {name=lp78 sig_type=std_logic lab=VGND}
N 1270 300 1300 300 {lab=VNB}
C {lab_pin.sym} 1300 300 0 1 {name=lp79 sig_type=std_logic lab=VNB}
N 1230 300 1190 300 {lab=xt}
C {lab_pin.sym} 1190 300 0 0 {name=lp80 sig_type=std_logic lab=xt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 300 0 0 {name=XL1NB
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
N 1520 270 1520 240 {lab=qn}
C {lab_pin.sym} 1520 240 0 0 {name=lp81 sig_type=std_logic lab=qn}
N 1520 330 1520 360 {lab=VGND}
C {lab_pin.sym} 1520 360 0 0 {name=lp82 sig_type=std_logic lab=VGND}
N 1520 300 1550 300 {lab=VNB}
C {lab_pin.sym} 1550 300 0 1 {name=lp83 sig_type=std_logic lab=VNB}
N 1480 300 1440 300 {lab=qi}
C {lab_pin.sym} 1440 300 0 0 {name=lp84 sig_type=std_logic lab=qi}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=XL2PA
L=0.35
W=0.84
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
N 20 570 20 540 {lab=VPWR}
C {lab_pin.sym} 20 540 0 0 {name=lp85 sig_type=std_logic lab=VPWR}
N 20 630 20 660 {lab=l2}
C {lab_pin.sym} 20 660 0 0 {name=lp86 sig_type=std_logic lab=l2}
N 20 600 50 600 {lab=VPB}
C {lab_pin.sym} 50 600 0 1 {name=lp87 sig_type=std_logic lab=VPB}
N -20 600 -60 600 {lab=xf}
C {lab_pin.sym} -60 600 0 0 {name=lp88 sig_type=std_logic lab=xf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 600 0 0 {name=XL2PB
L=0.35
W=0.84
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
N 270 570 270 540 {lab=l2}
C {lab_pin.sym} 270 540 0 0 {name=lp89 sig_type=std_logic lab=l2}
N 270 630 270 660 {lab=qi}
C {lab_pin.sym} 270 660 0 0 {name=lp90 sig_type=std_logic lab=qi}
N 270 600 300 600 {lab=VPB}
C {lab_pin.sym} 300 600 0 1 {name=lp91 sig_type=std_logic lab=VPB}
N 230 600 190 600 {lab=qn}
C {lab_pin.sym} 190 600 0 0 {name=lp92 sig_type=std_logic lab=qn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=XL2NA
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
N 520 570 520 540 {lab=qi}
C {lab_pin.sym} 520 540 0 0 {name=lp93 sig_type=std_logic lab=qi}
N 520 630 520 660 {lab=VGND}
C {lab_pin.sym} 520 660 0 0 {name=lp94 sig_type=std_logic lab=VGND}
N 520 600 550 600 {lab=VNB}
C {lab_pin.sym} 550 600 0 1 {name=lp95 sig_type=std_logic lab=VNB}
N 480 600 440 600 {lab=xf}
C {lab_pin.sym} 440 600 0 0 {name=lp96 sig_type=std_logic lab=xf}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 600 0 0 {name=XL2NB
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
N 770 570 770 540 {lab=qi}
C {lab_pin.sym} 770 540 0 0 {name=lp97 sig_type=std_logic lab=qi}
N 770 630 770 660 {lab=VGND}
C {lab_pin.sym} 770 660 0 0 {name=lp98 sig_type=std_logic lab=VGND}
N 770 600 800 600 {lab=VNB}
C {lab_pin.sym} 800 600 0 1 {name=lp99 sig_type=std_logic lab=VNB}
N 730 600 690 600 {lab=qn}
C {lab_pin.sym} 690 600 0 0 {name=lp100 sig_type=std_logic lab=qn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=XO1P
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
N 1020 570 1020 540 {lab=VPWR}
C {lab_pin.sym} 1020 540 0 0 {name=lp101 sig_type=std_logic lab=VPWR}
N 1020 630 1020 660 {lab=Q}
C {lab_pin.sym} 1020 660 0 0 {name=lp102 sig_type=std_logic lab=Q}
N 1020 600 1050 600 {lab=VPB}
C {lab_pin.sym} 1050 600 0 1 {name=lp103 sig_type=std_logic lab=VPB}
N 980 600 940 600 {lab=qn}
C {lab_pin.sym} 940 600 0 0 {name=lp104 sig_type=std_logic lab=qn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 600 0 0 {name=XO1N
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
N 1270 570 1270 540 {lab=Q}
C {lab_pin.sym} 1270 540 0 0 {name=lp105 sig_type=std_logic lab=Q}
N 1270 630 1270 660 {lab=VGND}
C {lab_pin.sym} 1270 660 0 0 {name=lp106 sig_type=std_logic lab=VGND}
N 1270 600 1300 600 {lab=VNB}
C {lab_pin.sym} 1300 600 0 1 {name=lp107 sig_type=std_logic lab=VNB}
N 1230 600 1190 600 {lab=qn}
C {lab_pin.sym} 1190 600 0 0 {name=lp108 sig_type=std_logic lab=qn}
T {dffdk_1: a precharged sense stage with a weak keeper into the NOR latch of pterf_1 (joulatch specification, use case 1). Captures on the rising CLK edge.
Sense stage, precharged HIGH while CLK is low: XPT / XPF (gate CLK) charge st / sf to VPWR.  When CLK rises the foot XFT (gate CLK) opens and the side whose data device is on discharges:
  st: XNT (gate D) over XST (gate sf) to the foot node ft;  sf: XNF (gate db, the complement from the input inverter XI1) over XSF (gate st) to ft.
  XST / XSF cross-couple the two legs: once st falls, XSF cuts the sf leg, so a D change while CLK is high cannot discharge the other node (the lock-out).
  XHT / XHF (gate xt / xf) tie the discharged node to the foot while CLK is high, so it stays low when D changes and its data device turns off.
Keepers: XKT / XKF, standard-Vt PMOS (pfet_01v8, W 0.42, L 0.5; the template's device rows allow standard Vt where leakage matters) gated by the node's own inverter output, hold the precharged node high against the off legs' leakage through the high half-period.
  Design runs (schematic netlist, 2026-12-17): an lvt keeper 0.42/1.0 stops evaluation at tt 0.5 V; the standard-Vt 0.42/0.5 one lets it complete at tt 0.5 V and ss 0.6 V.
Static inverters XTP/XTN (st -> xt) and XFP/XFN (sf -> xf) turn the precharged-high nodes into the positive set / reset pulses the NOR latch takes, and drive the keepers.
NOR latch and output inverter as pterf_1: qn = NOR(xt, qi) (XL1PA, XL1PB series, XL1NA, XL1NB parallel), qi = NOR(xf, qn) (XL2*), Q = NOT qn (XO1P, XO1N).
Why precharge high: the evaluation is by NMOS from a clocked foot and the precharge by PMOS on the same CLK, so the clock pin drives three gates and no internal clock inverter toggles; the static inverters then give the NOR latch its active-high inputs.
Sizes: the stack XNT/XNF 0.84, XST/XSF 0.84 and the foot XFT 1.68 (two fingers), and the NOR latch's series PMOS 0.84, so that at ss 0.6 V -40 C on the 5 MHz sine the evaluation, which starts only near the clock's peak there, and the latch's flip end inside the sample point.  Design runs (schematic netlist with 4 fF added on each inner node to stand for the layout's, 2026-12-17): clock-to-Q 101 / 125 ns at ss 5 MHz; with XST/XSF 0.42, XFT 0.84 and the NOR PMOS 0.42 the first extracted layout did not capture at ss 5 MHz (the evaluated node stopped at 0.09 V).
} -200 700 0 0 0.3 0.3 {}
