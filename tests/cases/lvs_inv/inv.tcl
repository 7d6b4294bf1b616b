# Project-written test input for the LVS gate's own tests: a small
# inverter (lvt devices) drawn with Magic commands, saved and extracted
# to an LVS netlist.  It is not a library cell and is never shipped.
# Run in Magic batch (run_magic) with env JOULATCH_OUT = output folder.
# The device sizes are the test's own; inv.spice holds the same circuit.
set out $env(JOULATCH_OUT)
cd $out
file delete -force inv.mag inv.ext
drc off
load inv
proc p {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
proc lab {name layer x0 y0 x1 y1 idx} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $idx
}
# nwell over the PMOS and its tap
p nwell    -0.20 1.70 2.40 3.60
# NMOS: ndiff 0..1.29 x 0.30..0.72 (W 0.42), gate 0.47..0.82 (L 0.35)
p ndiff     0.00 0.30 1.29 0.72
p nfetlvt   0.47 0.30 0.82 0.72
# PMOS: pdiff 0..1.29 x 2.10..2.94 (W 0.84)
p pdiff     0.00 2.10 1.29 2.94
p pfetlvt   0.47 2.10 0.82 2.94
# poly gate column and its contact
p poly      0.47 0.72 0.82 2.10
p poly      0.47 0.15 0.82 0.30
p poly      0.47 2.94 0.82 3.09
p poly      0.30 1.20 0.82 1.60
p pc        0.35 1.32 0.52 1.49
p li        0.27 1.24 0.60 1.57
# source/drain contacts
p ndc       0.15 0.43 0.32 0.60
p ndc       0.97 0.43 1.14 0.60
p pdc       0.15 2.43 0.32 2.60
p pdc       0.97 2.43 1.14 2.60
p li        0.07 0.00 0.40 0.68
p li        0.07 2.35 0.40 3.33
p li        0.89 0.35 1.22 2.68
# rails on li (the test cell keeps to li)
p li       -0.20 -0.10 1.60 0.10
p li       -0.20 3.23 1.60 3.43
# substrate tap (VNB) and nwell tap (VPB)
p psd       1.60 0.30 2.10 0.80
p psc       1.75 0.45 1.92 0.62
p li        1.67 0.37 2.00 0.70
p nsd       1.60 2.30 2.10 2.80
p nsc       1.75 2.45 1.92 2.62
p li        1.67 2.37 2.00 2.70
# ports, in the order of inv.spice's .subckt line
lab A    li 0.30 1.30 0.50 1.50 1
lab Y    li 0.95 1.30 1.15 1.50 2
lab VPWR li 0.10 3.25 0.30 3.40 3
lab VGND li 0.10 -0.05 0.30 0.05 4
lab VPB  li 1.70 2.40 1.95 2.65 5
lab VNB  li 1.70 0.40 1.95 0.65 6
save inv
extract all
ext2spice lvs
ext2spice -o inv.lvs.spice
quit -noprompt
