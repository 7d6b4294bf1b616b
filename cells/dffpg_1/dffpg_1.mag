magic
tech sky130A
magscale 1 2
timestamp 1797589846
<< checkpaint >>
rect -1260 1964 3180 1974
rect -1298 -920 3218 1964
rect -1260 -1308 3180 -920
<< nwell >>
rect -38 340 1958 704
<< pwell >>
rect 0 0 1920 340
<< pmoslvt >>
rect 121 424 191 592
rect 272 508 342 592
rect 408 508 478 592
rect 544 508 614 592
rect 680 508 750 592
rect 816 508 886 592
rect 952 508 1022 592
rect 1088 508 1158 592
rect 1224 508 1294 592
rect 1494 424 1564 592
rect 1645 508 1715 592
<< nmoslvt >>
rect 116 74 196 242
rect 267 74 347 158
rect 403 74 483 158
rect 539 74 619 158
rect 675 74 755 158
rect 811 74 891 158
rect 947 74 1027 158
rect 1083 74 1163 158
rect 1219 74 1299 158
rect 1489 74 1569 242
rect 1640 74 1720 242
<< ndiff >>
rect 63 230 116 242
rect 63 86 71 230
rect 105 86 116 230
rect 63 74 116 86
rect 196 230 252 242
rect 196 86 207 230
rect 241 158 252 230
rect 1436 230 1489 242
rect 241 86 267 158
rect 196 74 267 86
rect 347 146 403 158
rect 347 86 358 146
rect 392 86 403 146
rect 347 74 403 86
rect 483 146 539 158
rect 483 86 494 146
rect 528 86 539 146
rect 483 74 539 86
rect 619 146 675 158
rect 619 86 630 146
rect 664 86 675 146
rect 619 74 675 86
rect 755 146 811 158
rect 755 86 766 146
rect 800 86 811 146
rect 755 74 811 86
rect 891 146 947 158
rect 891 86 902 146
rect 936 86 947 146
rect 891 74 947 86
rect 1027 146 1083 158
rect 1027 86 1038 146
rect 1072 86 1083 146
rect 1027 74 1083 86
rect 1163 146 1219 158
rect 1163 86 1174 146
rect 1208 86 1219 146
rect 1163 74 1219 86
rect 1299 146 1352 158
rect 1299 86 1310 146
rect 1344 86 1352 146
rect 1299 74 1352 86
rect 1436 86 1444 230
rect 1478 86 1489 230
rect 1436 74 1489 86
rect 1569 230 1640 242
rect 1569 86 1580 230
rect 1614 86 1640 230
rect 1569 74 1640 86
rect 1720 230 1773 242
rect 1720 86 1731 230
rect 1765 86 1773 230
rect 1720 74 1773 86
<< pdiff >>
rect 63 580 121 592
rect 63 436 71 580
rect 105 436 121 580
rect 63 424 121 436
rect 191 580 272 592
rect 191 436 207 580
rect 241 508 272 580
rect 342 580 408 592
rect 342 520 358 580
rect 392 520 408 580
rect 342 508 408 520
rect 478 580 544 592
rect 478 520 494 580
rect 528 520 544 580
rect 478 508 544 520
rect 614 580 680 592
rect 614 520 630 580
rect 664 520 680 580
rect 614 508 680 520
rect 750 580 816 592
rect 750 520 766 580
rect 800 520 816 580
rect 750 508 816 520
rect 886 580 952 592
rect 886 520 902 580
rect 936 520 952 580
rect 886 508 952 520
rect 1022 580 1088 592
rect 1022 520 1038 580
rect 1072 520 1088 580
rect 1022 508 1088 520
rect 1158 580 1224 592
rect 1158 520 1174 580
rect 1208 520 1224 580
rect 1158 508 1224 520
rect 1294 580 1352 592
rect 1294 520 1310 580
rect 1344 520 1352 580
rect 1294 508 1352 520
rect 1436 580 1494 592
rect 241 436 252 508
rect 191 424 252 436
rect 1436 436 1444 580
rect 1478 436 1494 580
rect 1436 424 1494 436
rect 1564 580 1645 592
rect 1564 436 1580 580
rect 1614 508 1645 580
rect 1715 580 1773 592
rect 1715 520 1731 580
rect 1765 520 1773 580
rect 1715 508 1773 520
rect 1614 436 1625 508
rect 1564 424 1625 436
<< ndiffc >>
rect 71 86 105 230
rect 207 86 241 230
rect 358 86 392 146
rect 494 86 528 146
rect 630 86 664 146
rect 766 86 800 146
rect 902 86 936 146
rect 1038 86 1072 146
rect 1174 86 1208 146
rect 1310 86 1344 146
rect 1444 86 1478 230
rect 1580 86 1614 230
rect 1731 86 1765 230
<< pdiffc >>
rect 71 436 105 580
rect 207 436 241 580
rect 358 520 392 580
rect 494 520 528 580
rect 630 520 664 580
rect 766 520 800 580
rect 902 520 936 580
rect 1038 520 1072 580
rect 1174 520 1208 580
rect 1310 520 1344 580
rect 1444 436 1478 580
rect 1580 436 1614 580
rect 1731 520 1765 580
<< poly >>
rect 121 592 191 618
rect 272 592 342 618
rect 408 592 478 618
rect 544 592 614 618
rect 680 592 750 618
rect 816 592 886 618
rect 952 592 1022 618
rect 1088 592 1158 618
rect 1224 592 1294 618
rect 1494 592 1564 618
rect 1645 592 1715 618
rect 121 350 191 424
rect 121 316 139 350
rect 173 316 191 350
rect 121 268 191 316
rect 272 344 342 508
rect 408 461 478 508
rect 408 444 426 461
rect 410 427 426 444
rect 460 444 478 461
rect 460 427 476 444
rect 410 417 476 427
rect 544 350 614 508
rect 272 314 483 344
rect 116 242 196 268
rect 274 230 340 240
rect 274 213 290 230
rect 267 196 290 213
rect 324 213 340 230
rect 403 230 483 314
rect 324 196 347 213
rect 267 158 347 196
rect 403 196 426 230
rect 460 196 483 230
rect 403 158 483 196
rect 544 316 562 350
rect 596 316 614 350
rect 544 184 614 316
rect 680 230 750 508
rect 816 461 886 508
rect 816 444 834 461
rect 818 427 834 444
rect 868 444 886 461
rect 868 427 884 444
rect 818 417 884 427
rect 952 344 1022 508
rect 680 196 698 230
rect 732 196 750 230
rect 680 184 750 196
rect 811 314 1022 344
rect 1088 350 1158 508
rect 1088 316 1106 350
rect 1140 316 1158 350
rect 811 230 891 314
rect 811 196 834 230
rect 868 196 891 230
rect 954 230 1020 240
rect 954 213 970 230
rect 539 158 619 184
rect 675 158 755 184
rect 811 158 891 196
rect 947 196 970 213
rect 1004 213 1020 230
rect 1004 196 1027 213
rect 947 158 1027 196
rect 1088 184 1158 316
rect 1224 230 1294 508
rect 1494 314 1564 424
rect 1494 280 1512 314
rect 1546 280 1564 314
rect 1494 268 1564 280
rect 1645 314 1715 508
rect 1645 280 1663 314
rect 1697 280 1715 314
rect 1645 268 1715 280
rect 1489 242 1569 268
rect 1640 242 1720 268
rect 1224 196 1242 230
rect 1276 196 1294 230
rect 1224 184 1294 196
rect 1083 158 1163 184
rect 1219 158 1299 184
rect 116 48 196 74
rect 267 48 347 74
rect 403 48 483 74
rect 539 48 619 74
rect 675 48 755 74
rect 811 48 891 74
rect 947 48 1027 74
rect 1083 48 1163 74
rect 1219 48 1299 74
rect 1489 48 1569 74
rect 1640 48 1720 74
<< polycont >>
rect 139 316 173 350
rect 426 427 460 461
rect 290 196 324 230
rect 426 196 460 230
rect 562 316 596 350
rect 834 427 868 461
rect 698 196 732 230
rect 1106 316 1140 350
rect 834 196 868 230
rect 970 196 1004 230
rect 1512 280 1546 314
rect 1663 280 1697 314
rect 1242 196 1276 230
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1471 683
rect 1505 649 1567 683
rect 1601 649 1663 683
rect 1697 649 1759 683
rect 1793 649 1855 683
rect 1889 649 1920 683
rect 71 580 105 649
rect 71 420 105 436
rect 207 580 241 596
rect 139 350 173 366
rect 31 316 139 350
rect 139 300 173 316
rect 71 230 105 246
rect 71 17 105 86
rect 207 230 241 436
rect 358 580 392 596
rect 290 230 324 390
rect 290 180 324 196
rect 207 70 241 86
rect 358 146 392 520
rect 494 580 528 596
rect 426 461 460 477
rect 426 424 460 427
rect 426 230 460 242
rect 426 180 460 196
rect 358 70 392 86
rect 494 146 528 520
rect 630 580 664 649
rect 630 504 664 520
rect 766 580 800 596
rect 562 350 596 366
rect 766 350 800 520
rect 902 580 936 596
rect 834 461 868 477
rect 834 424 868 427
rect 596 316 800 350
rect 562 300 596 316
rect 698 230 732 246
rect 494 70 528 86
rect 630 146 664 162
rect 698 128 732 196
rect 766 146 800 316
rect 834 230 868 242
rect 834 180 868 196
rect 630 17 664 86
rect 766 70 800 86
rect 902 146 936 520
rect 1038 580 1072 596
rect 970 230 1004 390
rect 970 180 1004 196
rect 902 70 936 86
rect 1038 146 1072 520
rect 1174 580 1208 649
rect 1174 504 1208 520
rect 1310 580 1344 596
rect 1106 350 1140 366
rect 1310 350 1344 520
rect 1140 316 1344 350
rect 1106 300 1140 316
rect 1242 230 1276 246
rect 1038 70 1072 86
rect 1174 146 1208 162
rect 1242 128 1276 196
rect 1310 202 1344 316
rect 1310 146 1344 168
rect 1174 17 1208 86
rect 1310 70 1344 86
rect 1444 580 1478 596
rect 1580 580 1614 649
rect 1478 464 1505 572
rect 1444 230 1478 436
rect 1731 580 1765 596
rect 1580 420 1614 436
rect 1512 314 1546 330
rect 1512 202 1546 280
rect 1663 314 1697 572
rect 1663 276 1697 280
rect 1580 230 1614 246
rect 1731 424 1765 520
rect 1444 70 1478 86
rect 1580 17 1614 86
rect 1731 230 1765 390
rect 1731 70 1765 86
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1920 17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 703 649 737 683
rect 799 649 833 683
rect 895 649 929 683
rect 991 649 1025 683
rect 1087 649 1121 683
rect 1183 649 1217 683
rect 1279 649 1313 683
rect 1375 649 1409 683
rect 1471 649 1505 683
rect 1567 649 1601 683
rect 1663 649 1697 683
rect 1759 649 1793 683
rect 1855 649 1889 683
rect 290 390 324 424
rect 426 390 460 424
rect 426 242 460 276
rect 358 94 392 128
rect 834 390 868 424
rect 698 94 732 128
rect 834 242 868 276
rect 970 390 1004 424
rect 902 94 936 128
rect 1242 94 1276 128
rect 1310 168 1344 202
rect 1512 168 1546 202
rect 1663 242 1697 276
rect 1731 390 1765 424
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
rect 1087 -17 1121 17
rect 1183 -17 1217 17
rect 1279 -17 1313 17
rect 1375 -17 1409 17
rect 1471 -17 1505 17
rect 1567 -17 1601 17
rect 1663 -17 1697 17
rect 1759 -17 1793 17
rect 1855 -17 1889 17
<< metal1 >>
rect 0 683 1920 714
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1471 683
rect 1505 649 1567 683
rect 1601 649 1663 683
rect 1697 649 1759 683
rect 1793 649 1855 683
rect 1889 649 1920 683
rect 0 618 1920 649
rect 278 424 1777 430
rect 278 390 290 424
rect 324 390 426 424
rect 460 390 834 424
rect 868 390 970 424
rect 1004 390 1731 424
rect 1765 390 1777 424
rect 278 384 1777 390
rect 414 276 1709 282
rect 414 242 426 276
rect 460 242 834 276
rect 868 242 1663 276
rect 1697 242 1709 276
rect 414 236 1709 242
rect 1298 202 1558 208
rect 1298 168 1310 202
rect 1344 168 1512 202
rect 1546 168 1558 202
rect 1298 162 1558 168
rect 346 128 744 134
rect 346 94 358 128
rect 392 94 698 128
rect 732 94 744 128
rect 346 88 744 94
rect 890 128 1288 134
rect 890 94 902 128
rect 936 94 1242 128
rect 1276 94 1288 128
rect 890 88 1288 94
rect 0 17 1920 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1920 17
rect 0 -48 1920 -17
<< labels >>
rlabel metal1 522 88 568 134 0 m1
rlabel locali 31 316 65 350 0 D
port 1 nsew signal input
rlabel locali 1663 316 1697 350 0 CLK
port 2 nsew signal input
rlabel locali 1471 464 1505 498 0 Q
port 3 nsew signal output
rlabel metal1 0 618 1920 714 0 VPWR
port 4 nsew power bidirectional
rlabel metal1 0 -48 1920 48 0 VGND
port 5 nsew ground bidirectional
rlabel nwell 647 424 667 444 0 VPB
port 6 nsew power bidirectional
rlabel pwell 647 249 667 269 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1920 666
string LEFclass CORE
string LEFsite joulatch_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 38 38 1882 340
string MASKHINTS_PSDM 38 340 1882 628
string MASKHINTS_STDCELL 0 0 1920 666
<< end >>
