magic
tech sky130A
magscale 1 2
timestamp 1797589846
<< checkpaint >>
rect -1260 1964 3276 1974
rect -1298 -920 3314 1964
rect -1260 -1308 3276 -920
<< nwell >>
rect -38 340 2054 704
<< pwell >>
rect 0 0 2016 340
<< pmoslvt >>
rect 131 508 201 592
rect 287 508 357 592
rect 547 508 617 592
rect 703 508 773 592
rect 963 508 1033 592
rect 1119 508 1189 592
rect 1587 508 1657 592
rect 1743 508 1813 592
<< nmoslvt >>
rect 116 74 216 254
rect 272 74 372 254
rect 532 74 632 254
rect 688 74 788 254
rect 948 74 1048 158
rect 1104 74 1204 158
rect 1260 74 1360 158
rect 1416 74 1516 158
rect 1572 74 1672 158
rect 1728 74 1828 158
<< ndiff >>
rect 63 242 116 254
rect 63 86 71 242
rect 105 86 116 242
rect 63 74 116 86
rect 216 242 272 254
rect 216 86 227 242
rect 261 86 272 242
rect 216 74 272 86
rect 372 242 425 254
rect 372 86 383 242
rect 417 86 425 242
rect 372 74 425 86
rect 479 242 532 254
rect 479 86 487 242
rect 521 86 532 242
rect 479 74 532 86
rect 632 242 688 254
rect 632 86 643 242
rect 677 86 688 242
rect 632 74 688 86
rect 788 242 841 254
rect 788 86 799 242
rect 833 86 841 242
rect 788 74 841 86
rect 895 146 948 158
rect 895 86 903 146
rect 937 86 948 146
rect 895 74 948 86
rect 1048 146 1104 158
rect 1048 86 1059 146
rect 1093 86 1104 146
rect 1048 74 1104 86
rect 1204 146 1260 158
rect 1204 86 1215 146
rect 1249 86 1260 146
rect 1204 74 1260 86
rect 1360 146 1416 158
rect 1360 86 1371 146
rect 1405 86 1416 146
rect 1360 74 1416 86
rect 1516 146 1572 158
rect 1516 86 1527 146
rect 1561 86 1572 146
rect 1516 74 1572 86
rect 1672 146 1728 158
rect 1672 86 1683 146
rect 1717 86 1728 146
rect 1672 74 1728 86
rect 1828 146 1881 158
rect 1828 86 1839 146
rect 1873 86 1881 146
rect 1828 74 1881 86
<< pdiff >>
rect 63 580 131 592
rect 63 520 71 580
rect 105 520 131 580
rect 63 508 131 520
rect 201 580 287 592
rect 201 520 227 580
rect 261 520 287 580
rect 201 508 287 520
rect 357 580 425 592
rect 357 520 383 580
rect 417 520 425 580
rect 357 508 425 520
rect 479 580 547 592
rect 479 520 487 580
rect 521 520 547 580
rect 479 508 547 520
rect 617 580 703 592
rect 617 520 643 580
rect 677 520 703 580
rect 617 508 703 520
rect 773 580 841 592
rect 773 520 799 580
rect 833 520 841 580
rect 773 508 841 520
rect 895 580 963 592
rect 895 520 903 580
rect 937 520 963 580
rect 895 508 963 520
rect 1033 508 1119 592
rect 1189 580 1257 592
rect 1189 520 1215 580
rect 1249 520 1257 580
rect 1189 508 1257 520
rect 1519 580 1587 592
rect 1519 520 1527 580
rect 1561 520 1587 580
rect 1519 508 1587 520
rect 1657 508 1743 592
rect 1813 580 1881 592
rect 1813 520 1839 580
rect 1873 520 1881 580
rect 1813 508 1881 520
<< ndiffc >>
rect 71 86 105 242
rect 227 86 261 242
rect 383 86 417 242
rect 487 86 521 242
rect 643 86 677 242
rect 799 86 833 242
rect 903 86 937 146
rect 1059 86 1093 146
rect 1215 86 1249 146
rect 1371 86 1405 146
rect 1527 86 1561 146
rect 1683 86 1717 146
rect 1839 86 1873 146
<< pdiffc >>
rect 71 520 105 580
rect 227 520 261 580
rect 383 520 417 580
rect 487 520 521 580
rect 643 520 677 580
rect 799 520 833 580
rect 903 520 937 580
rect 1215 520 1249 580
rect 1527 520 1561 580
rect 1839 520 1873 580
<< poly >>
rect 131 592 201 618
rect 287 592 357 618
rect 547 592 617 618
rect 703 592 773 618
rect 963 592 1033 618
rect 1119 592 1189 618
rect 1587 592 1657 618
rect 1743 592 1813 618
rect 131 326 201 508
rect 131 292 149 326
rect 183 292 201 326
rect 131 280 201 292
rect 287 424 357 508
rect 287 390 305 424
rect 339 390 357 424
rect 287 280 357 390
rect 547 394 617 508
rect 547 360 565 394
rect 599 360 617 394
rect 703 428 773 508
rect 703 394 721 428
rect 755 394 773 428
rect 703 378 773 394
rect 963 394 1033 508
rect 547 344 617 360
rect 963 360 981 394
rect 1015 360 1033 394
rect 705 326 771 336
rect 705 309 721 326
rect 688 292 721 309
rect 755 309 771 326
rect 755 292 788 309
rect 116 254 216 280
rect 272 254 372 280
rect 532 254 632 280
rect 688 254 788 292
rect 963 184 1033 360
rect 1119 394 1189 508
rect 1119 360 1137 394
rect 1171 360 1189 394
rect 1119 184 1189 360
rect 1587 394 1657 508
rect 1587 360 1605 394
rect 1639 360 1657 394
rect 1587 184 1657 360
rect 1743 394 1813 508
rect 1743 360 1761 394
rect 1795 360 1813 394
rect 1743 184 1813 360
rect 948 158 1048 184
rect 1104 158 1204 184
rect 1260 158 1360 184
rect 1416 158 1516 184
rect 1572 158 1672 184
rect 1728 158 1828 184
rect 116 48 216 74
rect 272 58 372 74
rect 532 58 632 74
rect 272 28 632 58
rect 688 48 788 74
rect 948 48 1048 74
rect 1104 58 1204 74
rect 1260 58 1360 74
rect 1104 28 1360 58
rect 1416 58 1516 74
rect 1572 58 1672 74
rect 1416 28 1672 58
rect 1728 48 1828 74
<< polycont >>
rect 149 292 183 326
rect 305 390 339 424
rect 565 360 599 394
rect 721 394 755 428
rect 981 360 1015 394
rect 721 292 755 326
rect 1137 360 1171 394
rect 1605 360 1639 394
rect 1761 360 1795 394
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
rect 1889 649 1951 683
rect 1985 649 2016 683
rect 71 580 105 596
rect 71 424 105 520
rect 227 580 261 649
rect 227 504 261 520
rect 383 580 417 596
rect 305 424 339 440
rect 31 390 161 424
rect 223 390 305 424
rect 71 242 105 390
rect 149 326 183 342
rect 223 316 257 390
rect 305 374 339 390
rect 149 128 183 292
rect 383 276 417 520
rect 227 242 261 258
rect 71 70 105 86
rect 227 17 261 86
rect 383 70 417 86
rect 487 580 521 596
rect 643 580 677 596
rect 607 538 643 572
rect 487 428 521 520
rect 799 580 833 596
rect 677 538 737 572
rect 643 504 677 520
rect 721 428 755 444
rect 487 242 521 394
rect 565 394 599 410
rect 721 378 755 394
rect 565 350 599 360
rect 799 350 833 520
rect 721 326 755 342
rect 721 276 755 292
rect 487 70 521 86
rect 643 242 677 258
rect 799 242 833 316
rect 643 17 677 86
rect 799 70 833 86
rect 903 580 937 596
rect 903 146 937 520
rect 1215 580 1249 649
rect 1215 504 1249 520
rect 1527 580 1561 649
rect 1527 504 1561 520
rect 1839 580 1873 596
rect 981 394 1015 410
rect 981 202 1015 360
rect 1137 394 1171 410
rect 1137 350 1171 360
rect 1605 344 1639 360
rect 1761 394 1795 410
rect 903 70 937 86
rect 1059 146 1093 162
rect 1059 17 1093 86
rect 1215 146 1249 162
rect 1215 70 1249 86
rect 1371 146 1405 162
rect 1371 17 1405 86
rect 1527 146 1561 168
rect 1527 70 1561 86
rect 1683 146 1717 162
rect 1761 128 1795 360
rect 1839 202 1873 520
rect 1839 146 1873 168
rect 1683 17 1717 86
rect 1839 70 1873 86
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
rect 1889 -17 1951 17
rect 1985 -17 2016 17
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
rect 1951 649 1985 683
rect 149 94 183 128
rect 383 242 417 276
rect 487 394 521 428
rect 721 394 755 428
rect 565 316 599 350
rect 721 242 755 276
rect 799 316 833 350
rect 1137 316 1171 350
rect 1605 394 1639 428
rect 981 168 1015 202
rect 1527 168 1561 202
rect 903 94 937 128
rect 1215 94 1249 128
rect 1761 94 1795 128
rect 1839 168 1873 202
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
rect 1951 -17 1985 17
<< metal1 >>
rect 0 683 2016 714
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
rect 1889 649 1951 683
rect 1985 649 2016 683
rect 0 618 2016 649
rect 475 428 1651 434
rect 475 394 487 428
rect 521 394 721 428
rect 755 394 1605 428
rect 1639 394 1651 428
rect 475 388 1651 394
rect 553 350 1183 356
rect 553 316 565 350
rect 599 316 799 350
rect 833 316 1137 350
rect 1171 316 1183 350
rect 553 310 1183 316
rect 371 276 767 282
rect 371 242 383 276
rect 417 242 721 276
rect 755 242 767 276
rect 371 236 767 242
rect 969 202 1885 208
rect 969 168 981 202
rect 1015 168 1527 202
rect 1561 168 1839 202
rect 1873 168 1885 202
rect 969 162 1885 168
rect 137 128 1807 134
rect 137 94 149 128
rect 183 94 903 128
rect 937 94 1215 128
rect 1249 94 1761 128
rect 1795 94 1807 128
rect 137 88 1807 94
rect 0 17 2016 48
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
rect 1889 -17 1951 17
rect 1985 -17 2016 17
rect 0 -48 2016 -17
<< labels >>
rlabel metal1 962 310 1008 356 0 xt
rlabel locali 223 390 257 424 0 D
port 1 nsew signal input
rlabel locali 607 538 641 572 0 PCLK
port 2 nsew signal input
rlabel locali 31 390 65 424 0 Q
port 3 nsew signal output
rlabel metal1 0 618 2016 714 0 VPWR
port 4 nsew power bidirectional
rlabel metal1 0 -48 2016 48 0 VGND
port 5 nsew ground bidirectional
rlabel nwell 244 424 264 444 0 VPB
port 6 nsew power bidirectional
rlabel pwell 244 254 264 274 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2016 666
string LEFclass CORE
string LEFsite joulatch_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 38 38 1978 340
string MASKHINTS_PSDM 38 340 1978 628
string MASKHINTS_STDCELL 0 0 2016 666
<< end >>
