v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fill_1: no devices; the schematic is the port list} -200 -60 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p_VPWR lab=VPWR}
C {iopin.sym} -200 30 0 0 {name=p_VGND lab=VGND}
C {iopin.sym} -200 60 0 0 {name=p_VPB lab=VPB}
C {iopin.sym} -200 90 0 0 {name=p_VNB lab=VNB}
