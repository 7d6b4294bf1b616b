* EXAMPLE netlist for the writer tests (tests/t_writers.tcl): a copy of the shape of the xschem netlist, sizes not the design's
.subckt pterf_1 D PCLK Q VPWR VGND VPB VNB
*.PININFO D:I PCLK:I Q:O VPWR:B VGND:B VPB:B VNB:B
XI1P db D VPWR VPB sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XI1N db D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
XPT xt xf PCLK VPB sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XPF xf xt PCLK VPB sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XNT xt db VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.8 nf=2 m=1
XNF xf D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.8 nf=2 m=1
XL1PA l1 xt VPWR VPB sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XL1PB qn qi l1 VPB sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XL1NA qn xt VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
XL1NB qn qi VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
XL2PA l2 xf VPWR VPB sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XL2PB qi qn l2 VPB sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XL2NA qi xf VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
XL2NB qi qn VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
XO1P Q qn VPWR VPB sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XO1N Q qn VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
.ends
