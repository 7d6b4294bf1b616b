magic
tech sky130A
magscale 1 2
timestamp 1797495642
<< checkpaint >>
rect -1260 1964 1356 1974
rect -1298 -920 1394 1964
rect -1260 -1308 1356 -920
<< nwell >>
rect -38 340 134 704
<< pwell >>
rect 31 63 65 97
<< locali >>
rect 0 649 96 683
rect 0 -17 96 17
<< metal1 >>
rect 0 618 96 714
rect 0 -48 96 48
<< labels >>
rlabel pwell 31 63 65 97 0 VNB
port 4 nsew ground bidirectional
rlabel nwell 31 569 65 603 0 VPB
port 3 nsew power bidirectional
rlabel metal1 31 -17 65 17 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 31 649 65 683 0 VPWR
port 1 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 666
string LEFclass CORE SPACER
string LEFsite joulatch_site
string LEFsymmetry X Y
string MASKHINTS_STDCELL 0 0 96 666
<< end >>
