magic
tech sky130A
magscale 1 2
timestamp 1797589836
<< checkpaint >>
rect -1260 1964 1452 1974
rect -1298 -920 1490 1964
rect -1260 -1308 1452 -920
<< nwell >>
rect -38 340 230 704
<< pwell >>
rect 63 63 129 145
<< psubdiff >>
rect 63 121 129 145
rect 63 87 79 121
rect 113 87 129 121
rect 63 63 129 87
<< nsubdiff >>
rect 63 579 129 603
rect 63 545 79 579
rect 113 545 129 579
rect 63 521 129 545
<< psubdiffcont >>
rect 79 87 113 121
<< nsubdiffcont >>
rect 79 545 113 579
<< locali >>
rect 0 649 79 683
rect 113 649 192 683
rect 79 579 113 649
rect 79 529 113 545
rect 79 121 113 137
rect 79 17 113 87
rect 0 -17 79 17
rect 113 -17 192 17
<< viali >>
rect 79 649 113 683
rect 79 -17 113 17
<< metal1 >>
rect 0 683 192 714
rect 0 649 79 683
rect 113 649 192 683
rect 0 618 192 649
rect 0 17 192 48
rect 0 -17 79 17
rect 113 -17 192 17
rect 0 -48 192 -17
<< labels >>
rlabel metal1 79 -17 113 17 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 79 649 113 683 0 VPWR
port 1 nsew power bidirectional
rlabel nwell 79 545 113 579 0 VPB
rlabel pwell 79 87 113 121 0 VNB
<< properties >>
string FIXED_BBOX 0 0 192 666
string LEFclass CORE WELLTAP
string LEFsite joulatch_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 38 340 154 628
string MASKHINTS_PSDM 38 38 154 340
string MASKHINTS_STDCELL 0 0 192 666
<< end >>
