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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=XI1P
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
N 20 -230 20 -260 {lab=VPWR}
C {lab_pin.sym} 20 -260 0 0 {name=lp1 sig_type=std_logic lab=VPWR}
N 20 -170 20 -140 {lab=db}
C {lab_pin.sym} 20 -140 0 0 {name=lp2 sig_type=std_logic lab=db}
N 20 -200 50 -200 {lab=VPB}
C {lab_pin.sym} 50 -200 0 1 {name=lp3 sig_type=std_logic lab=VPB}
N -20 -200 -60 -200 {lab=D}
C {lab_pin.sym} -60 -200 0 0 {name=lp4 sig_type=std_logic lab=D}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=XI1N
L=0.4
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
N 20 170 20 140 {lab=db}
C {lab_pin.sym} 20 140 0 0 {name=lp5 sig_type=std_logic lab=db}
N 20 230 20 260 {lab=VGND}
C {lab_pin.sym} 20 260 0 0 {name=lp6 sig_type=std_logic lab=VGND}
N 20 200 50 200 {lab=VNB}
C {lab_pin.sym} 50 200 0 1 {name=lp7 sig_type=std_logic lab=VNB}
N -20 200 -60 200 {lab=D}
C {lab_pin.sym} -60 200 0 0 {name=lp8 sig_type=std_logic lab=D}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -200 0 0 {name=XCP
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
N 270 -230 270 -260 {lab=VPWR}
C {lab_pin.sym} 270 -260 0 0 {name=lp9 sig_type=std_logic lab=VPWR}
N 270 -170 270 -140 {lab=ckb}
C {lab_pin.sym} 270 -140 0 0 {name=lp10 sig_type=std_logic lab=ckb}
N 270 -200 300 -200 {lab=VPB}
C {lab_pin.sym} 300 -200 0 1 {name=lp11 sig_type=std_logic lab=VPB}
N 230 -200 190 -200 {lab=CLK}
C {lab_pin.sym} 190 -200 0 0 {name=lp12 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 200 0 0 {name=XCN
L=0.4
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
N 270 170 270 140 {lab=ckb}
C {lab_pin.sym} 270 140 0 0 {name=lp13 sig_type=std_logic lab=ckb}
N 270 230 270 260 {lab=VGND}
C {lab_pin.sym} 270 260 0 0 {name=lp14 sig_type=std_logic lab=VGND}
N 270 200 300 200 {lab=VNB}
C {lab_pin.sym} 300 200 0 1 {name=lp15 sig_type=std_logic lab=VNB}
N 230 200 190 200 {lab=CLK}
C {lab_pin.sym} 190 200 0 0 {name=lp16 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -200 0 0 {name=XM1N
L=0.4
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
N 520 -230 520 -260 {lab=m1}
C {lab_pin.sym} 520 -260 0 0 {name=lp17 sig_type=std_logic lab=m1}
N 520 -170 520 -140 {lab=db}
C {lab_pin.sym} 520 -140 0 0 {name=lp18 sig_type=std_logic lab=db}
N 520 -200 550 -200 {lab=VNB}
C {lab_pin.sym} 550 -200 0 1 {name=lp19 sig_type=std_logic lab=VNB}
N 480 -200 440 -200 {lab=ckb}
C {lab_pin.sym} 440 -200 0 0 {name=lp20 sig_type=std_logic lab=ckb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=XM1P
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
N 520 170 520 140 {lab=db}
C {lab_pin.sym} 520 140 0 0 {name=lp21 sig_type=std_logic lab=db}
N 520 230 520 260 {lab=m1}
C {lab_pin.sym} 520 260 0 0 {name=lp22 sig_type=std_logic lab=m1}
N 520 200 550 200 {lab=VPB}
C {lab_pin.sym} 550 200 0 1 {name=lp23 sig_type=std_logic lab=VPB}
N 480 200 440 200 {lab=CLK}
C {lab_pin.sym} 440 200 0 0 {name=lp24 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -200 0 0 {name=XM2P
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
N 770 -230 770 -260 {lab=VPWR}
C {lab_pin.sym} 770 -260 0 0 {name=lp25 sig_type=std_logic lab=VPWR}
N 770 -170 770 -140 {lab=m2}
C {lab_pin.sym} 770 -140 0 0 {name=lp26 sig_type=std_logic lab=m2}
N 770 -200 800 -200 {lab=VPB}
C {lab_pin.sym} 800 -200 0 1 {name=lp27 sig_type=std_logic lab=VPB}
N 730 -200 690 -200 {lab=m1}
C {lab_pin.sym} 690 -200 0 0 {name=lp28 sig_type=std_logic lab=m1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 200 0 0 {name=XM2N
L=0.4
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
N 770 170 770 140 {lab=m2}
C {lab_pin.sym} 770 140 0 0 {name=lp29 sig_type=std_logic lab=m2}
N 770 230 770 260 {lab=VGND}
C {lab_pin.sym} 770 260 0 0 {name=lp30 sig_type=std_logic lab=VGND}
N 770 200 800 200 {lab=VNB}
C {lab_pin.sym} 800 200 0 1 {name=lp31 sig_type=std_logic lab=VNB}
N 730 200 690 200 {lab=m1}
C {lab_pin.sym} 690 200 0 0 {name=lp32 sig_type=std_logic lab=m1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=XM3P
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
N 1020 -230 1020 -260 {lab=VPWR}
C {lab_pin.sym} 1020 -260 0 0 {name=lp33 sig_type=std_logic lab=VPWR}
N 1020 -170 1020 -140 {lab=m3}
C {lab_pin.sym} 1020 -140 0 0 {name=lp34 sig_type=std_logic lab=m3}
N 1020 -200 1050 -200 {lab=VPB}
C {lab_pin.sym} 1050 -200 0 1 {name=lp35 sig_type=std_logic lab=VPB}
N 980 -200 940 -200 {lab=m2}
C {lab_pin.sym} 940 -200 0 0 {name=lp36 sig_type=std_logic lab=m2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=XM3N
L=0.4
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
N 1020 170 1020 140 {lab=m3}
C {lab_pin.sym} 1020 140 0 0 {name=lp37 sig_type=std_logic lab=m3}
N 1020 230 1020 260 {lab=VGND}
C {lab_pin.sym} 1020 260 0 0 {name=lp38 sig_type=std_logic lab=VGND}
N 1020 200 1050 200 {lab=VNB}
C {lab_pin.sym} 1050 200 0 1 {name=lp39 sig_type=std_logic lab=VNB}
N 980 200 940 200 {lab=m2}
C {lab_pin.sym} 940 200 0 0 {name=lp40 sig_type=std_logic lab=m2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 -200 0 0 {name=XM4N
L=0.4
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
N 1270 -230 1270 -260 {lab=m1}
C {lab_pin.sym} 1270 -260 0 0 {name=lp41 sig_type=std_logic lab=m1}
N 1270 -170 1270 -140 {lab=m3}
C {lab_pin.sym} 1270 -140 0 0 {name=lp42 sig_type=std_logic lab=m3}
N 1270 -200 1300 -200 {lab=VNB}
C {lab_pin.sym} 1300 -200 0 1 {name=lp43 sig_type=std_logic lab=VNB}
N 1230 -200 1190 -200 {lab=CLK}
C {lab_pin.sym} 1190 -200 0 0 {name=lp44 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 200 0 0 {name=XM4P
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
N 1270 170 1270 140 {lab=m3}
C {lab_pin.sym} 1270 140 0 0 {name=lp45 sig_type=std_logic lab=m3}
N 1270 230 1270 260 {lab=m1}
C {lab_pin.sym} 1270 260 0 0 {name=lp46 sig_type=std_logic lab=m1}
N 1270 200 1300 200 {lab=VPB}
C {lab_pin.sym} 1300 200 0 1 {name=lp47 sig_type=std_logic lab=VPB}
N 1230 200 1190 200 {lab=ckb}
C {lab_pin.sym} 1190 200 0 0 {name=lp48 sig_type=std_logic lab=ckb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -200 0 0 {name=XS1N
L=0.4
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
N 1520 -230 1520 -260 {lab=s1}
C {lab_pin.sym} 1520 -260 0 0 {name=lp49 sig_type=std_logic lab=s1}
N 1520 -170 1520 -140 {lab=m2}
C {lab_pin.sym} 1520 -140 0 0 {name=lp50 sig_type=std_logic lab=m2}
N 1520 -200 1550 -200 {lab=VNB}
C {lab_pin.sym} 1550 -200 0 1 {name=lp51 sig_type=std_logic lab=VNB}
N 1480 -200 1440 -200 {lab=CLK}
C {lab_pin.sym} 1440 -200 0 0 {name=lp52 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 200 0 0 {name=XS1P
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
N 1520 170 1520 140 {lab=m2}
C {lab_pin.sym} 1520 140 0 0 {name=lp53 sig_type=std_logic lab=m2}
N 1520 230 1520 260 {lab=s1}
C {lab_pin.sym} 1520 260 0 0 {name=lp54 sig_type=std_logic lab=s1}
N 1520 200 1550 200 {lab=VPB}
C {lab_pin.sym} 1550 200 0 1 {name=lp55 sig_type=std_logic lab=VPB}
N 1480 200 1440 200 {lab=ckb}
C {lab_pin.sym} 1440 200 0 0 {name=lp56 sig_type=std_logic lab=ckb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 -200 0 0 {name=XS2P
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
N 1770 -230 1770 -260 {lab=VPWR}
C {lab_pin.sym} 1770 -260 0 0 {name=lp57 sig_type=std_logic lab=VPWR}
N 1770 -170 1770 -140 {lab=s2}
C {lab_pin.sym} 1770 -140 0 0 {name=lp58 sig_type=std_logic lab=s2}
N 1770 -200 1800 -200 {lab=VPB}
C {lab_pin.sym} 1800 -200 0 1 {name=lp59 sig_type=std_logic lab=VPB}
N 1730 -200 1690 -200 {lab=s1}
C {lab_pin.sym} 1690 -200 0 0 {name=lp60 sig_type=std_logic lab=s1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 200 0 0 {name=XS2N
L=0.4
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
N 1770 170 1770 140 {lab=s2}
C {lab_pin.sym} 1770 140 0 0 {name=lp61 sig_type=std_logic lab=s2}
N 1770 230 1770 260 {lab=VGND}
C {lab_pin.sym} 1770 260 0 0 {name=lp62 sig_type=std_logic lab=VGND}
N 1770 200 1800 200 {lab=VNB}
C {lab_pin.sym} 1800 200 0 1 {name=lp63 sig_type=std_logic lab=VNB}
N 1730 200 1690 200 {lab=s1}
C {lab_pin.sym} 1690 200 0 0 {name=lp64 sig_type=std_logic lab=s1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -200 0 0 {name=XS3P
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
N 2020 -230 2020 -260 {lab=VPWR}
C {lab_pin.sym} 2020 -260 0 0 {name=lp65 sig_type=std_logic lab=VPWR}
N 2020 -170 2020 -140 {lab=s3}
C {lab_pin.sym} 2020 -140 0 0 {name=lp66 sig_type=std_logic lab=s3}
N 2020 -200 2050 -200 {lab=VPB}
C {lab_pin.sym} 2050 -200 0 1 {name=lp67 sig_type=std_logic lab=VPB}
N 1980 -200 1940 -200 {lab=s2}
C {lab_pin.sym} 1940 -200 0 0 {name=lp68 sig_type=std_logic lab=s2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=XS3N
L=0.4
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
N 2020 170 2020 140 {lab=s3}
C {lab_pin.sym} 2020 140 0 0 {name=lp69 sig_type=std_logic lab=s3}
N 2020 230 2020 260 {lab=VGND}
C {lab_pin.sym} 2020 260 0 0 {name=lp70 sig_type=std_logic lab=VGND}
N 2020 200 2050 200 {lab=VNB}
C {lab_pin.sym} 2050 200 0 1 {name=lp71 sig_type=std_logic lab=VNB}
N 1980 200 1940 200 {lab=s2}
C {lab_pin.sym} 1940 200 0 0 {name=lp72 sig_type=std_logic lab=s2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 -200 0 0 {name=XS4N
L=0.4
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
N 2270 -230 2270 -260 {lab=s1}
C {lab_pin.sym} 2270 -260 0 0 {name=lp73 sig_type=std_logic lab=s1}
N 2270 -170 2270 -140 {lab=s3}
C {lab_pin.sym} 2270 -140 0 0 {name=lp74 sig_type=std_logic lab=s3}
N 2270 -200 2300 -200 {lab=VNB}
C {lab_pin.sym} 2300 -200 0 1 {name=lp75 sig_type=std_logic lab=VNB}
N 2230 -200 2190 -200 {lab=ckb}
C {lab_pin.sym} 2190 -200 0 0 {name=lp76 sig_type=std_logic lab=ckb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 200 0 0 {name=XS4P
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
N 2270 170 2270 140 {lab=s3}
C {lab_pin.sym} 2270 140 0 0 {name=lp77 sig_type=std_logic lab=s3}
N 2270 230 2270 260 {lab=s1}
C {lab_pin.sym} 2270 260 0 0 {name=lp78 sig_type=std_logic lab=s1}
N 2270 200 2300 200 {lab=VPB}
C {lab_pin.sym} 2300 200 0 1 {name=lp79 sig_type=std_logic lab=VPB}
N 2230 200 2190 200 {lab=CLK}
C {lab_pin.sym} 2190 200 0 0 {name=lp80 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -200 0 0 {name=XO1P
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
N 2520 -230 2520 -260 {lab=VPWR}
C {lab_pin.sym} 2520 -260 0 0 {name=lp81 sig_type=std_logic lab=VPWR}
N 2520 -170 2520 -140 {lab=Q}
C {lab_pin.sym} 2520 -140 0 0 {name=lp82 sig_type=std_logic lab=Q}
N 2520 -200 2550 -200 {lab=VPB}
C {lab_pin.sym} 2550 -200 0 1 {name=lp83 sig_type=std_logic lab=VPB}
N 2480 -200 2440 -200 {lab=s2}
C {lab_pin.sym} 2440 -200 0 0 {name=lp84 sig_type=std_logic lab=s2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 200 0 0 {name=XO1N
L=0.4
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
N 2520 170 2520 140 {lab=Q}
C {lab_pin.sym} 2520 140 0 0 {name=lp85 sig_type=std_logic lab=Q}
N 2520 230 2520 260 {lab=VGND}
C {lab_pin.sym} 2520 260 0 0 {name=lp86 sig_type=std_logic lab=VGND}
N 2520 200 2550 200 {lab=VNB}
C {lab_pin.sym} 2550 200 0 1 {name=lp87 sig_type=std_logic lab=VNB}
N 2480 200 2440 200 {lab=s2}
C {lab_pin.sym} 2440 200 0 0 {name=lp88 sig_type=std_logic lab=s2}
T {dffpg_1: pass-gate master-slave D flip-flop, square clock, captures D on the rising CLK edge (joulatch use case 1).
Ports D CLK Q VPWR VGND VPB VNB. NMOS bodies on VNB, PMOS bodies on VPB. 22 devices.
XI1P/XI1N input inverter D to db.  XCP/XCN clock inverter CLK to ckb.
Master, transparent while CLK is low: gate XM1N (ckb) / XM1P (CLK) db to m1; XM2P/XM2N m1 to m2; feedback XM3P/XM3N m2 to m3; gate XM4N (CLK) / XM4P (ckb) m3 to m1.  m1 stores.
Slave, transparent while CLK is high: gate XS1N (CLK) / XS1P (ckb) m2 to s1; XS2P/XS2N s1 to s2; feedback XS3P/XS3N s2 to s3; gate XS4N (ckb) / XS4P (CLK) s3 to s1.
Output XO1P/XO1N s2 to Q.  After the rising edge: db = m1 = not D, m2 = s1 = D, s2 = not D, Q = D.

Devices (W/L um, nf 1): every device lvt.  PMOS pfet_01v8_lvt L 0.35, NMOS nfet_01v8_lvt L 0.40.
  XI1P 0.84  XI1N 0.84   XCP 0.42  XCN 0.84   XO1P 0.84  XO1N 0.84   all other devices 0.42.
Why L 0.40 for every NMOS: nfet_01v8_lvt W 1 at Vgs = Vds = VDD passes 0.282 / 0.306 / 0.318 / 0.333 uA at L 0.35 / 0.40 / 0.50 / 0.60 (tt 0.5 V 25 C)
  and 0.430 / 0.483 / 0.524 / 0.588 uA (ss 0.6 V -40 C); pfet_01v8_lvt W 1 L 0.35: 3.23 uA (tt), 1.00 uA (ss); ngspice op runs of 2026-12-17.
  These sizes with every NMOS at L 0.35 / 0.40 / 0.50 (20 MHz, 1 ns clock, bench below): Q within 10 % of its rail 32.9 / 30.8 / 31.3 ns after the CLK crossing at ss,
  29.7 / 28.0 / 27.7 ns at tt; CLK pin charge / VDD on the falling edge 3.33 / 3.55 / 3.99 fF (ss), 3.86 / 4.10 / 4.57 fF (tt).  L 0.40 is the quickest at ss;
  it also puts a gate centre 0.34 um from the next contact column, so li1 on a gate contact and on a contact column keep the li1 space.
Why lvt in the feedback inverters XM3 and XS3 (standard Vt was tried there): nfet_01v8 / pfet_01v8 W 0.42 L 0.15 in XM3P/XM3N/XS3P/XS3N, all else as above:
  ss 20 MHz captured 0x1x0x0x11x0 for 011001011100 (x: Q not within 10 % of a rail at the sample), tt 20 MHz passed; tt leakage with the clock static
  3.0 to 5.2 nA against 3.3 to 6.3 nA all-lvt.  pfet_01v8 L 0.15 passes 2.9 nA per um at ss against 1.0 uA for pfet_01v8_lvt, so m3 and s3 lag m2 and s2
  and the feedback gate dumps the stale charge on m1 and s1 at each clock edge.  The tt leakage gain (worst state 6.3 to 5.2 nA) does not pay for that: every device is lvt.
The leakage at tt is mostly the off lvt PMOS (1.08 nA per um at L 0.35, W 1, Vsd 0.5 V, against 0.9 pA per um for the off lvt NMOS).

Sizing runs, 2026-12-17, ngspice-45, one thread, on build/dffpg_1/dffpg_1.spice from tclsh flow/netlist.tcl dffpg_1, with
  .lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt (0.5 V, 25 C) or ss (0.6 V, -40 C); scratch bench, not kept in the project:
  XDUT d clk q vpwr vgnd vpwr vgnd dffpg_1, CQ q 0 9f, VPWR = VDD, D an ideal PWL source (1 ns 20-80 % edges at t = k T),
  CLK an ideal PULSE 0 to VDD with 50 % rising crossings at T/4 + k T and falling at 3T/4 + k T, so D changes T/4 before each rising crossing;
  D bits 0 1 1 0 0 1 0 1 1 1 0 0 (the first held from t = 0); tran with maximum step min(T/1000, 0.2 ns) over 12 periods.
  A bit is captured when Q is within 10 % of VDD of its rail 0.7 T after its rising crossing.
  tQ90: latest time from the rising CLK crossing to Q within 10 % of its rail.  Dm2: latest time from a D edge to m2 within 10 % of its rail.
  CLK C: charge from the CLK source on a falling edge / VDD.
  corner  f MHz  ramp 20-80 %   capture  worst Q off rail   tQ90 ns   Dm2 ns   CLK C fF
  tt      1      1 ns           12/12    0.0 %              28.0      8.7      4.10
  tt      5      1 ns           12/12    0.0 %              28.0      8.7      4.10
  tt      10     1 ns           12/12    0.0 %              28.0      8.7      4.10
  tt      20     1 ns           12/12    0.3 %              28.0      8.7      4.10
  tt      1      10 ns          12/12    0.0 %              34.0      8.7      4.10
  tt      1      40 ns          12/12    0.0 %              53.2      8.7      4.10
  tt      1      100 ns         12/12    0.0 %              87.3      8.7      4.10
  ss      1      1 ns           12/12    0.0 %              30.6      11.7     3.63
  ss      5      1 ns           12/12    0.0 %              30.6      11.7     3.63
  ss      10     1 ns           12/12    0.0 %              30.6      11.7     3.62
  ss      20     1 ns           12/12    0.9 %              30.8      11.7     3.55
  ss      1      10 ns          12/12    0.0 %              37.2      11.7     3.64
  ss      1      40 ns          12/12    0.0 %              58.9      11.7     3.64
  ss      1      100 ns         12/12    0.0 %              99.0      11.7     3.64
Hold, same corners, 9 fF on Q: three 1 ns clock pulses at 1 MHz set Q, the clock then stays low (after the third falling edge) or high
  (after the third rising edge), D flips to the other value at 3 us, tran to 13 us.  All 8 cases (tt, ss; clock low, high; Q 0, 1) pass:
  Q stays within 0.03 % of VDD of its value from 3 to 13 us; at 13 us m1, m2, s1, s2 are within 0.002 V of their rails.
  Supply current over 12 to 13 us: tt 3.3 / 5.2 nA (clock low, Q 1 / 0), 4.4 / 6.3 nA (clock high, Q 1 / 0); ss 0.010 nA.} -200 450 0 0 0.3 0.3 {}
