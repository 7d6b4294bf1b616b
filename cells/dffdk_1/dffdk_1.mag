magic
tech sky130A
magscale 1 2
timestamp 1797589847
<< checkpaint >>
rect -1260 1964 4236 1974
rect -1298 -920 4274 1964
rect -1260 -1308 4236 -920
<< nwell >>
rect -38 340 3014 704
<< pwell >>
rect 0 0 2976 340
<< pmos >>
rect 625 508 725 592
rect 781 508 881 592
<< pmoslvt >>
rect 136 508 206 592
rect 964 508 1034 592
rect 1090 508 1160 592
rect 1330 508 1400 592
rect 1560 508 1630 592
rect 1716 508 1786 592
rect 1976 424 2046 592
rect 2132 424 2202 592
rect 2600 424 2670 592
rect 2756 424 2826 592
<< nmoslvt >>
rect 136 74 206 158
rect 277 74 347 242
rect 403 74 473 242
rect 529 74 599 242
rect 670 74 740 158
rect 796 74 866 158
rect 937 74 1007 242
rect 1063 74 1133 242
rect 1189 74 1259 242
rect 1330 74 1400 158
rect 1560 74 1630 158
rect 1701 74 1801 254
rect 1961 74 2061 158
rect 2117 74 2217 158
rect 2273 74 2373 158
rect 2429 74 2529 158
rect 2585 74 2685 158
rect 2741 74 2841 158
<< ndiff >>
rect 221 230 277 242
rect 221 158 232 230
rect 83 146 136 158
rect 83 86 91 146
rect 125 86 136 146
rect 83 74 136 86
rect 206 86 232 158
rect 266 86 277 230
rect 206 74 277 86
rect 347 230 403 242
rect 347 86 358 230
rect 392 86 403 230
rect 347 74 403 86
rect 473 74 529 242
rect 599 230 655 242
rect 599 86 610 230
rect 644 158 655 230
rect 881 230 937 242
rect 881 158 892 230
rect 644 86 670 158
rect 599 74 670 86
rect 740 146 796 158
rect 740 86 751 146
rect 785 86 796 146
rect 740 74 796 86
rect 866 86 892 158
rect 926 86 937 230
rect 866 74 937 86
rect 1007 74 1063 242
rect 1133 230 1189 242
rect 1133 86 1144 230
rect 1178 86 1189 230
rect 1133 74 1189 86
rect 1259 230 1315 242
rect 1259 86 1270 230
rect 1304 158 1315 230
rect 1645 242 1701 254
rect 1645 158 1656 242
rect 1304 86 1330 158
rect 1259 74 1330 86
rect 1400 146 1453 158
rect 1400 86 1411 146
rect 1445 86 1453 146
rect 1400 74 1453 86
rect 1507 146 1560 158
rect 1507 86 1515 146
rect 1549 86 1560 146
rect 1507 74 1560 86
rect 1630 86 1656 158
rect 1690 86 1701 242
rect 1630 74 1701 86
rect 1801 242 1854 254
rect 1801 86 1812 242
rect 1846 86 1854 242
rect 1801 74 1854 86
rect 1908 146 1961 158
rect 1908 86 1916 146
rect 1950 86 1961 146
rect 1908 74 1961 86
rect 2061 146 2117 158
rect 2061 86 2072 146
rect 2106 86 2117 146
rect 2061 74 2117 86
rect 2217 146 2273 158
rect 2217 86 2228 146
rect 2262 86 2273 146
rect 2217 74 2273 86
rect 2373 146 2429 158
rect 2373 86 2384 146
rect 2418 86 2429 146
rect 2373 74 2429 86
rect 2529 146 2585 158
rect 2529 86 2540 146
rect 2574 86 2585 146
rect 2529 74 2585 86
rect 2685 146 2741 158
rect 2685 86 2696 146
rect 2730 86 2741 146
rect 2685 74 2741 86
rect 2841 146 2894 158
rect 2841 86 2852 146
rect 2886 86 2894 146
rect 2841 74 2894 86
<< pdiff >>
rect 83 580 136 592
rect 83 520 91 580
rect 125 520 136 580
rect 83 508 136 520
rect 206 580 274 592
rect 206 520 232 580
rect 266 520 274 580
rect 206 508 274 520
rect 572 580 625 592
rect 572 520 580 580
rect 614 520 625 580
rect 572 508 625 520
rect 725 580 781 592
rect 725 520 736 580
rect 770 520 781 580
rect 725 508 781 520
rect 881 580 964 592
rect 881 520 892 580
rect 926 520 964 580
rect 881 508 964 520
rect 1034 580 1090 592
rect 1034 520 1045 580
rect 1079 520 1090 580
rect 1034 508 1090 520
rect 1160 580 1213 592
rect 1160 520 1171 580
rect 1205 520 1213 580
rect 1160 508 1213 520
rect 1277 580 1330 592
rect 1277 520 1285 580
rect 1319 520 1330 580
rect 1277 508 1330 520
rect 1400 580 1453 592
rect 1400 520 1411 580
rect 1445 520 1453 580
rect 1400 508 1453 520
rect 1507 580 1560 592
rect 1507 520 1515 580
rect 1549 520 1560 580
rect 1507 508 1560 520
rect 1630 580 1716 592
rect 1630 520 1656 580
rect 1690 520 1716 580
rect 1630 508 1716 520
rect 1786 580 1854 592
rect 1786 520 1812 580
rect 1846 520 1854 580
rect 1786 508 1854 520
rect 1908 580 1976 592
rect 1908 436 1916 580
rect 1950 436 1976 580
rect 1908 424 1976 436
rect 2046 424 2132 592
rect 2202 580 2270 592
rect 2202 436 2228 580
rect 2262 436 2270 580
rect 2202 424 2270 436
rect 2532 580 2600 592
rect 2532 436 2540 580
rect 2574 436 2600 580
rect 2532 424 2600 436
rect 2670 424 2756 592
rect 2826 580 2894 592
rect 2826 436 2852 580
rect 2886 436 2894 580
rect 2826 424 2894 436
<< ndiffc >>
rect 91 86 125 146
rect 232 86 266 230
rect 358 86 392 230
rect 610 86 644 230
rect 751 86 785 146
rect 892 86 926 230
rect 1144 86 1178 230
rect 1270 86 1304 230
rect 1411 86 1445 146
rect 1515 86 1549 146
rect 1656 86 1690 242
rect 1812 86 1846 242
rect 1916 86 1950 146
rect 2072 86 2106 146
rect 2228 86 2262 146
rect 2384 86 2418 146
rect 2540 86 2574 146
rect 2696 86 2730 146
rect 2852 86 2886 146
<< pdiffc >>
rect 91 520 125 580
rect 232 520 266 580
rect 580 520 614 580
rect 736 520 770 580
rect 892 520 926 580
rect 1045 520 1079 580
rect 1171 520 1205 580
rect 1285 520 1319 580
rect 1411 520 1445 580
rect 1515 520 1549 580
rect 1656 520 1690 580
rect 1812 520 1846 580
rect 1916 436 1950 580
rect 2228 436 2262 580
rect 2540 436 2574 580
rect 2852 436 2886 580
<< poly >>
rect 136 607 557 637
rect 136 592 206 607
rect 136 158 206 508
rect 527 438 557 607
rect 625 592 725 618
rect 781 592 881 618
rect 964 592 1034 618
rect 1090 592 1160 618
rect 1330 592 1400 618
rect 1560 592 1630 618
rect 1716 592 1786 618
rect 1976 592 2046 618
rect 2132 592 2202 618
rect 2600 592 2670 618
rect 2756 592 2826 618
rect 625 482 725 508
rect 781 482 881 508
rect 964 482 1034 508
rect 1090 482 1160 508
rect 502 422 557 438
rect 502 388 512 422
rect 546 405 557 422
rect 648 461 702 482
rect 648 427 658 461
rect 692 440 702 461
rect 796 461 866 482
rect 692 427 740 440
rect 648 411 740 427
rect 546 388 599 405
rect 502 372 599 388
rect 307 314 361 330
rect 307 297 317 314
rect 277 280 317 297
rect 351 280 361 314
rect 411 314 465 330
rect 411 297 421 314
rect 277 264 361 280
rect 403 280 421 297
rect 455 297 465 314
rect 455 280 473 297
rect 277 242 347 264
rect 403 242 473 280
rect 529 242 599 372
rect 670 158 740 411
rect 796 427 814 461
rect 848 427 866 461
rect 964 452 1259 482
rect 796 158 866 427
rect 950 314 1004 330
rect 950 297 960 314
rect 937 280 960 297
rect 994 297 1004 314
rect 1071 314 1125 330
rect 1071 297 1081 314
rect 994 280 1007 297
rect 937 242 1007 280
rect 1063 280 1081 297
rect 1115 297 1125 314
rect 1189 314 1259 452
rect 1115 280 1133 297
rect 1063 242 1133 280
rect 1189 280 1207 314
rect 1241 280 1259 314
rect 1189 242 1259 280
rect 1330 314 1400 508
rect 1330 280 1343 314
rect 1377 280 1400 314
rect 1330 158 1400 280
rect 1560 326 1630 508
rect 1560 292 1583 326
rect 1617 292 1630 326
rect 1560 158 1630 292
rect 1716 326 1786 508
rect 1716 292 1734 326
rect 1768 292 1786 326
rect 1716 280 1786 292
rect 1701 254 1801 280
rect 1976 276 2046 424
rect 1976 242 1994 276
rect 2028 242 2046 276
rect 1976 184 2046 242
rect 2132 246 2202 424
rect 2132 212 2150 246
rect 2184 212 2202 246
rect 2132 184 2202 212
rect 2600 350 2670 424
rect 2600 316 2618 350
rect 2652 316 2670 350
rect 2600 184 2670 316
rect 2756 246 2826 424
rect 2756 212 2774 246
rect 2808 212 2826 246
rect 2756 184 2826 212
rect 1961 158 2061 184
rect 2117 158 2217 184
rect 2273 158 2373 184
rect 2429 158 2529 184
rect 2585 158 2685 184
rect 2741 158 2841 184
rect 136 48 206 74
rect 277 48 347 74
rect 403 48 473 74
rect 529 48 599 74
rect 670 48 740 74
rect 796 48 866 74
rect 937 48 1007 74
rect 1063 48 1133 74
rect 1189 48 1259 74
rect 1330 48 1400 74
rect 1560 48 1630 74
rect 1701 48 1801 74
rect 1961 48 2061 74
rect 2117 58 2217 74
rect 2273 58 2373 74
rect 2117 28 2373 58
rect 2429 58 2529 74
rect 2585 58 2685 74
rect 2429 28 2685 58
rect 2741 48 2841 74
<< polycont >>
rect 512 388 546 422
rect 658 427 692 461
rect 317 280 351 314
rect 421 280 455 314
rect 814 427 848 461
rect 960 280 994 314
rect 1081 280 1115 314
rect 1207 280 1241 314
rect 1343 280 1377 314
rect 1583 292 1617 326
rect 1734 292 1768 326
rect 1994 242 2028 276
rect 2150 212 2184 246
rect 2618 316 2652 350
rect 2774 212 2808 246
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
rect 1985 649 2047 683
rect 2081 649 2143 683
rect 2177 649 2239 683
rect 2273 649 2335 683
rect 2369 649 2431 683
rect 2465 649 2527 683
rect 2561 649 2623 683
rect 2657 649 2719 683
rect 2753 649 2815 683
rect 2849 649 2911 683
rect 2945 649 2976 683
rect 91 580 125 596
rect 91 202 125 520
rect 232 580 266 649
rect 580 580 614 596
rect 232 504 266 520
rect 319 350 353 572
rect 415 422 449 572
rect 512 422 546 438
rect 415 388 512 422
rect 512 372 546 388
rect 580 424 614 520
rect 736 580 770 649
rect 892 580 926 596
rect 736 504 770 520
rect 658 461 692 464
rect 658 411 692 427
rect 814 461 848 538
rect 814 411 848 427
rect 319 314 353 316
rect 301 280 317 314
rect 351 280 367 314
rect 405 280 421 314
rect 455 280 471 314
rect 426 276 460 280
rect 91 146 125 168
rect 91 70 125 86
rect 232 230 266 246
rect 232 17 266 86
rect 358 230 392 246
rect 580 246 614 390
rect 892 276 926 520
rect 1045 580 1079 649
rect 1045 504 1079 520
rect 1171 580 1205 596
rect 1171 424 1205 520
rect 1285 580 1319 649
rect 1285 504 1319 520
rect 1411 580 1445 596
rect 1411 498 1445 520
rect 580 230 644 246
rect 580 212 610 230
rect 358 70 392 86
rect 892 230 926 242
rect 610 70 644 86
rect 751 146 785 162
rect 751 70 785 86
rect 960 314 994 330
rect 1081 314 1115 390
rect 1207 314 1241 316
rect 1343 314 1377 390
rect 1065 280 1081 314
rect 1115 280 1131 314
rect 1191 280 1207 314
rect 1241 280 1257 314
rect 960 202 994 280
rect 1343 264 1377 280
rect 1144 230 1178 246
rect 892 70 926 86
rect 1144 70 1178 86
rect 1270 230 1304 246
rect 1270 17 1304 86
rect 1411 202 1445 464
rect 1411 146 1445 168
rect 1411 70 1445 86
rect 1515 580 1549 596
rect 1515 350 1549 520
rect 1656 580 1690 649
rect 1812 580 1846 596
rect 1656 504 1690 520
rect 1759 520 1812 572
rect 1759 464 1846 520
rect 1515 146 1549 316
rect 1583 326 1617 342
rect 1583 276 1617 292
rect 1734 326 1768 342
rect 1656 242 1690 258
rect 1515 70 1549 86
rect 1734 128 1768 292
rect 1812 242 1846 464
rect 1656 17 1690 86
rect 1812 70 1846 86
rect 1916 580 1950 596
rect 1916 146 1950 436
rect 2228 580 2262 649
rect 2228 420 2262 436
rect 2540 580 2574 649
rect 2540 420 2574 436
rect 2852 580 2886 596
rect 2618 350 2652 366
rect 2618 300 2652 316
rect 1994 276 2028 292
rect 2852 276 2886 436
rect 1994 226 2028 242
rect 2150 246 2184 262
rect 2150 202 2184 212
rect 1916 70 1950 86
rect 2072 146 2106 162
rect 2072 17 2106 86
rect 2228 146 2262 162
rect 2228 70 2262 86
rect 2384 146 2418 162
rect 2384 17 2418 86
rect 2540 146 2574 242
rect 2774 246 2808 262
rect 2540 70 2574 86
rect 2696 146 2730 162
rect 2774 128 2808 212
rect 2852 146 2886 242
rect 2696 17 2730 86
rect 2852 70 2886 86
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
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2177 -17 2239 17
rect 2273 -17 2335 17
rect 2369 -17 2431 17
rect 2465 -17 2527 17
rect 2561 -17 2623 17
rect 2657 -17 2719 17
rect 2753 -17 2815 17
rect 2849 -17 2911 17
rect 2945 -17 2976 17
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
rect 2047 649 2081 683
rect 2143 649 2177 683
rect 2239 649 2273 683
rect 2335 649 2369 683
rect 2431 649 2465 683
rect 2527 649 2561 683
rect 2623 649 2657 683
rect 2719 649 2753 683
rect 2815 649 2849 683
rect 2911 649 2945 683
rect 814 538 848 572
rect 580 390 614 424
rect 658 464 692 498
rect 319 316 353 350
rect 91 168 125 202
rect 426 242 460 276
rect 1411 464 1445 498
rect 1081 390 1115 424
rect 1171 390 1205 424
rect 1343 390 1377 424
rect 358 94 392 128
rect 892 242 926 276
rect 751 94 785 128
rect 1207 316 1241 350
rect 960 168 994 202
rect 1144 94 1178 128
rect 1411 168 1445 202
rect 1515 538 1549 572
rect 1515 316 1549 350
rect 1583 242 1617 276
rect 1734 94 1768 128
rect 2618 316 2652 350
rect 1994 242 2028 276
rect 2150 168 2184 202
rect 2540 242 2574 276
rect 1916 94 1950 128
rect 2228 94 2262 128
rect 2774 94 2808 128
rect 2852 242 2886 276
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
rect 2047 -17 2081 17
rect 2143 -17 2177 17
rect 2239 -17 2273 17
rect 2335 -17 2369 17
rect 2431 -17 2465 17
rect 2527 -17 2561 17
rect 2623 -17 2657 17
rect 2719 -17 2753 17
rect 2815 -17 2849 17
rect 2911 -17 2945 17
<< metal1 >>
rect 0 683 2976 714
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
rect 1985 649 2047 683
rect 2081 649 2143 683
rect 2177 649 2239 683
rect 2273 649 2335 683
rect 2369 649 2431 683
rect 2465 649 2527 683
rect 2561 649 2623 683
rect 2657 649 2719 683
rect 2753 649 2815 683
rect 2849 649 2911 683
rect 2945 649 2976 683
rect 0 618 2976 649
rect 802 572 1561 578
rect 802 538 814 572
rect 848 538 1515 572
rect 1549 538 1561 572
rect 802 532 1561 538
rect 646 498 1457 504
rect 646 464 658 498
rect 692 464 1411 498
rect 1445 464 1457 498
rect 646 458 1457 464
rect 568 424 1389 430
rect 568 390 580 424
rect 614 390 1081 424
rect 1115 390 1171 424
rect 1205 390 1343 424
rect 1377 390 1389 424
rect 568 384 1389 390
rect 307 350 1253 356
rect 307 316 319 350
rect 353 316 1207 350
rect 1241 316 1253 350
rect 307 310 1253 316
rect 1503 350 2664 356
rect 1503 316 1515 350
rect 1549 316 2618 350
rect 2652 316 2664 350
rect 1503 310 2664 316
rect 414 276 1629 282
rect 414 242 426 276
rect 460 242 892 276
rect 926 242 1583 276
rect 1617 242 1629 276
rect 414 236 1629 242
rect 1982 276 2898 282
rect 1982 242 1994 276
rect 2028 242 2540 276
rect 2574 242 2852 276
rect 2886 242 2898 276
rect 1982 236 2898 242
rect 79 202 1006 208
rect 79 168 91 202
rect 125 168 960 202
rect 994 168 1006 202
rect 79 162 1006 168
rect 1399 202 2196 208
rect 1399 168 1411 202
rect 1445 168 2150 202
rect 2184 168 2196 202
rect 1399 162 2196 168
rect 346 128 1190 134
rect 346 94 358 128
rect 392 94 751 128
rect 785 94 1144 128
rect 1178 94 1190 128
rect 346 88 1190 94
rect 1722 128 2820 134
rect 1722 94 1734 128
rect 1768 94 1916 128
rect 1950 94 2228 128
rect 2262 94 2774 128
rect 2808 94 2820 128
rect 1722 88 2820 94
rect 0 17 2976 48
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
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2177 -17 2239 17
rect 2273 -17 2335 17
rect 2369 -17 2431 17
rect 2465 -17 2527 17
rect 2561 -17 2623 17
rect 2657 -17 2719 17
rect 2753 -17 2815 17
rect 2849 -17 2911 17
rect 2945 -17 2976 17
rect 0 -48 2976 -17
<< labels >>
rlabel metal1 825 384 871 430 0 st
rlabel metal1 653 236 699 282 0 sf
rlabel locali 415 464 449 498 0 D
port 1 nsew signal input
rlabel locali 319 464 353 498 0 CLK
port 2 nsew signal input
rlabel locali 1759 464 1793 498 0 Q
port 3 nsew signal output
rlabel metal1 0 618 2976 714 0 VPWR
port 4 nsew power bidirectional
rlabel metal1 0 -48 2976 48 0 VGND
port 5 nsew ground bidirectional
rlabel nwell 249 424 269 444 0 VPB
port 6 nsew power bidirectional
rlabel pwell 249 254 269 274 0 VNB
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2976 666
string LEFclass CORE
string LEFsite joulatch_site
string LEFsymmetry X Y
string MASKHINTS_NSDM 38 38 2938 340
string MASKHINTS_PSDM 38 340 2938 628
string MASKHINTS_STDCELL 0 0 2976 666
<< end >>
