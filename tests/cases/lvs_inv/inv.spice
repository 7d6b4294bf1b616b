** Project-written test input for the LVS gate's own tests: the circuit
** that inv.tcl draws, written in the form xschem exports (not derived from
** the layout).  Not a library cell.
.subckt inv A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:B VGND:B VPB:B VNB:B
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
.ends
.end
