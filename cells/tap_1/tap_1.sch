v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_1: no devices; the schematic is the port list. The layout ties the nwell to VPWR and the substrate to VGND, so the body nets are the supply nets (template row tap_1).} -200 -60 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p_VPWR lab=VPWR}
C {iopin.sym} -200 30 0 0 {name=p_VGND lab=VGND}
