magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 3134 2604
<< nmoslvt >>
rect 158 272 188 1072
rect 358 272 388 1072
rect 558 272 588 1072
rect 646 272 676 1072
rect 734 272 764 1072
rect 822 272 852 1072
rect 1022 272 1052 1072
rect 1110 272 1140 1072
rect 1198 272 1228 1072
rect 1286 272 1316 1072
rect 1486 272 1516 1072
rect 1686 272 1716 1072
<< ndiff >>
rect 100 1060 158 1072
rect 100 284 112 1060
rect 146 284 158 1060
rect 100 272 158 284
rect 188 1060 246 1072
rect 188 284 200 1060
rect 234 284 246 1060
rect 188 272 246 284
rect 300 1060 358 1072
rect 300 284 312 1060
rect 346 284 358 1060
rect 300 272 358 284
rect 388 1060 446 1072
rect 388 284 400 1060
rect 434 284 446 1060
rect 388 272 446 284
rect 500 1060 558 1072
rect 500 284 512 1060
rect 546 284 558 1060
rect 500 272 558 284
rect 588 1060 646 1072
rect 588 284 600 1060
rect 634 284 646 1060
rect 588 272 646 284
rect 676 1060 734 1072
rect 676 284 688 1060
rect 722 284 734 1060
rect 676 272 734 284
rect 764 1060 822 1072
rect 764 284 776 1060
rect 810 284 822 1060
rect 764 272 822 284
rect 852 1060 910 1072
rect 852 284 864 1060
rect 898 284 910 1060
rect 852 272 910 284
rect 964 1060 1022 1072
rect 964 284 976 1060
rect 1010 284 1022 1060
rect 964 272 1022 284
rect 1052 1060 1110 1072
rect 1052 284 1064 1060
rect 1098 284 1110 1060
rect 1052 272 1110 284
rect 1140 1060 1198 1072
rect 1140 284 1152 1060
rect 1186 284 1198 1060
rect 1140 272 1198 284
rect 1228 1060 1286 1072
rect 1228 284 1240 1060
rect 1274 284 1286 1060
rect 1228 272 1286 284
rect 1316 1060 1374 1072
rect 1316 284 1328 1060
rect 1362 284 1374 1060
rect 1316 272 1374 284
rect 1428 1060 1486 1072
rect 1428 284 1440 1060
rect 1474 284 1486 1060
rect 1428 272 1486 284
rect 1516 1060 1574 1072
rect 1516 284 1528 1060
rect 1562 284 1574 1060
rect 1516 272 1574 284
rect 1628 1060 1686 1072
rect 1628 284 1640 1060
rect 1674 284 1686 1060
rect 1628 272 1686 284
rect 1716 1060 1774 1072
rect 1716 284 1728 1060
rect 1762 284 1774 1060
rect 1716 272 1774 284
<< ndiffc >>
rect 112 284 146 1060
rect 200 284 234 1060
rect 312 284 346 1060
rect 400 284 434 1060
rect 512 284 546 1060
rect 600 284 634 1060
rect 688 284 722 1060
rect 776 284 810 1060
rect 864 284 898 1060
rect 976 284 1010 1060
rect 1064 284 1098 1060
rect 1152 284 1186 1060
rect 1240 284 1274 1060
rect 1328 284 1362 1060
rect 1440 284 1474 1060
rect 1528 284 1562 1060
rect 1640 284 1674 1060
rect 1728 284 1762 1060
<< psubdiff >>
rect 60 1300 1814 1316
rect 60 1266 90 1300
rect 1784 1266 1814 1300
rect 60 1250 1814 1266
rect 60 78 1814 94
rect 60 44 90 78
rect 1784 44 1814 78
rect 60 28 1814 44
<< psubdiffcont >>
rect 90 1266 1784 1300
rect 90 44 1784 78
<< poly >>
rect 140 1190 206 1206
rect 140 1156 156 1190
rect 190 1156 206 1190
rect 140 1140 206 1156
rect 540 1190 1246 1206
rect 540 1156 556 1190
rect 590 1156 820 1190
rect 854 1156 1108 1190
rect 1142 1156 1196 1190
rect 1230 1156 1246 1190
rect 540 1140 1246 1156
rect 158 1072 188 1140
rect 358 1072 388 1098
rect 558 1072 588 1140
rect 646 1072 676 1098
rect 734 1072 764 1098
rect 822 1072 852 1140
rect 1022 1072 1052 1098
rect 1110 1072 1140 1140
rect 1198 1072 1228 1140
rect 1286 1072 1316 1098
rect 1486 1072 1516 1098
rect 1686 1072 1716 1098
rect 158 246 188 272
rect 358 204 388 272
rect 558 246 588 272
rect 646 204 676 272
rect 734 204 764 272
rect 822 246 852 272
rect 1022 204 1052 272
rect 1110 246 1140 272
rect 1198 246 1228 272
rect 1286 204 1316 272
rect 1486 204 1516 272
rect 1686 204 1716 272
rect 340 188 406 204
rect 340 154 356 188
rect 390 154 406 188
rect 340 138 406 154
rect 628 188 1334 204
rect 628 154 644 188
rect 678 154 732 188
rect 766 154 1020 188
rect 1054 154 1284 188
rect 1318 154 1334 188
rect 628 138 1334 154
rect 1468 188 1534 204
rect 1468 154 1484 188
rect 1518 154 1534 188
rect 1468 138 1534 154
rect 1668 188 1734 204
rect 1668 154 1684 188
rect 1718 154 1734 188
rect 1668 138 1734 154
<< polycont >>
rect 156 1156 190 1190
rect 556 1156 590 1190
rect 820 1156 854 1190
rect 1108 1156 1142 1190
rect 1196 1156 1230 1190
rect 356 154 390 188
rect 644 154 678 188
rect 732 154 766 188
rect 1020 154 1054 188
rect 1284 154 1318 188
rect 1484 154 1518 188
rect 1684 154 1718 188
<< locali >>
rect 74 1266 90 1300
rect 1784 1266 1800 1300
rect 156 1190 190 1206
rect 156 1140 190 1156
rect 556 1190 590 1206
rect 556 1140 590 1156
rect 820 1190 854 1206
rect 820 1140 854 1156
rect 1108 1190 1142 1206
rect 1108 1140 1142 1156
rect 1196 1190 1230 1206
rect 1196 1140 1230 1156
rect 112 1060 146 1076
rect 112 268 146 284
rect 200 1060 234 1076
rect 200 268 234 284
rect 312 1060 346 1076
rect 312 272 346 284
rect 400 1060 434 1076
rect 400 272 434 284
rect 312 188 434 272
rect 512 1060 546 1076
rect 512 268 546 284
rect 600 1060 634 1076
rect 600 268 634 284
rect 688 1060 722 1076
rect 688 268 722 284
rect 776 1060 810 1076
rect 776 268 810 284
rect 864 1060 898 1076
rect 864 268 898 284
rect 976 1060 1010 1076
rect 976 268 1010 284
rect 1064 1060 1098 1076
rect 1064 268 1098 284
rect 1152 1060 1186 1076
rect 1152 268 1186 284
rect 1240 1060 1274 1076
rect 1240 268 1274 284
rect 1328 1060 1362 1076
rect 1328 268 1362 284
rect 1440 1060 1474 1076
rect 1440 272 1474 284
rect 1528 1060 1562 1076
rect 1528 272 1562 284
rect 312 154 356 188
rect 390 154 434 188
rect 312 78 434 154
rect 644 188 678 204
rect 644 138 678 154
rect 732 188 766 204
rect 732 138 766 154
rect 1020 188 1054 204
rect 1020 138 1054 154
rect 1284 188 1318 204
rect 1284 138 1318 154
rect 1440 188 1562 272
rect 1640 1060 1674 1076
rect 1640 268 1674 284
rect 1728 1060 1762 1076
rect 1728 268 1762 284
rect 1440 154 1484 188
rect 1518 154 1562 188
rect 1440 78 1562 154
rect 1684 188 1718 204
rect 1684 138 1718 154
rect 74 44 90 78
rect 1784 44 1800 78
<< viali >>
rect 90 1266 1784 1300
rect 156 1156 190 1190
rect 556 1156 590 1190
rect 820 1156 854 1190
rect 1108 1156 1142 1190
rect 1196 1156 1230 1190
rect 112 312 146 1032
rect 200 312 234 1032
rect 512 312 546 1032
rect 600 312 634 1032
rect 688 312 722 1032
rect 776 312 810 1032
rect 864 312 898 1032
rect 976 312 1010 1032
rect 1064 312 1098 1032
rect 1152 312 1186 1032
rect 1240 312 1274 1032
rect 1328 312 1362 1032
rect 644 154 678 188
rect 732 154 766 188
rect 1020 154 1054 188
rect 1284 154 1318 188
rect 1640 312 1674 1032
rect 1728 312 1762 1032
rect 1684 154 1718 188
rect 90 44 1784 78
<< metal1 >>
rect 0 1300 1874 1344
rect 0 1266 90 1300
rect 1784 1266 1874 1300
rect 0 1248 1874 1266
rect 0 96 60 1248
rect 144 1190 1242 1202
rect 144 1156 156 1190
rect 190 1156 556 1190
rect 590 1156 820 1190
rect 854 1156 1108 1190
rect 1142 1156 1196 1190
rect 1230 1156 1242 1190
rect 144 1144 1242 1156
rect 106 1032 152 1044
rect 106 956 112 1032
rect 103 950 112 956
rect 146 956 152 1032
rect 194 1032 240 1044
rect 194 956 200 1032
rect 146 950 155 956
rect 103 892 112 898
rect 106 312 112 892
rect 146 892 155 898
rect 191 950 200 956
rect 234 956 240 1032
rect 506 1032 552 1044
rect 234 950 243 956
rect 191 892 200 898
rect 146 312 152 892
rect 106 300 152 312
rect 194 312 200 892
rect 234 892 243 898
rect 234 312 240 892
rect 506 452 512 1032
rect 503 446 512 452
rect 546 452 552 1032
rect 594 1032 640 1044
rect 594 704 600 1032
rect 591 698 600 704
rect 634 704 640 1032
rect 682 1032 728 1044
rect 682 956 688 1032
rect 679 950 688 956
rect 722 956 728 1032
rect 770 1032 816 1044
rect 722 950 731 956
rect 679 892 688 898
rect 634 698 643 704
rect 591 640 600 646
rect 546 446 555 452
rect 503 388 512 394
rect 194 300 240 312
rect 506 312 512 388
rect 546 388 555 394
rect 546 312 552 388
rect 506 300 552 312
rect 594 312 600 640
rect 634 640 643 646
rect 634 312 640 640
rect 594 300 640 312
rect 682 312 688 892
rect 722 892 731 898
rect 722 312 728 892
rect 770 704 776 1032
rect 767 698 776 704
rect 810 704 816 1032
rect 858 1032 904 1044
rect 810 698 819 704
rect 767 640 776 646
rect 682 300 728 312
rect 770 312 776 640
rect 810 640 819 646
rect 810 312 816 640
rect 858 452 864 1032
rect 855 446 864 452
rect 898 452 904 1032
rect 970 1032 1016 1044
rect 970 956 976 1032
rect 967 950 976 956
rect 1010 956 1016 1032
rect 1058 1032 1104 1044
rect 1010 950 1019 956
rect 967 892 976 898
rect 898 446 907 452
rect 855 388 864 394
rect 770 300 816 312
rect 858 312 864 388
rect 898 388 907 394
rect 898 312 904 388
rect 858 300 904 312
rect 970 312 976 892
rect 1010 892 1019 898
rect 1010 312 1016 892
rect 1058 704 1064 1032
rect 1055 698 1064 704
rect 1098 704 1104 1032
rect 1146 1032 1192 1044
rect 1098 698 1107 704
rect 1055 640 1064 646
rect 970 300 1016 312
rect 1058 312 1064 640
rect 1098 640 1107 646
rect 1098 312 1104 640
rect 1146 452 1152 1032
rect 1143 446 1152 452
rect 1186 452 1192 1032
rect 1234 1032 1280 1044
rect 1234 704 1240 1032
rect 1231 698 1240 704
rect 1274 704 1280 1032
rect 1322 1032 1368 1044
rect 1322 956 1328 1032
rect 1319 950 1328 956
rect 1362 956 1368 1032
rect 1634 1032 1680 1044
rect 1362 950 1371 956
rect 1319 892 1328 898
rect 1274 698 1283 704
rect 1231 640 1240 646
rect 1186 446 1195 452
rect 1143 388 1152 394
rect 1058 300 1104 312
rect 1146 312 1152 388
rect 1186 388 1195 394
rect 1186 312 1192 388
rect 1146 300 1192 312
rect 1234 312 1240 640
rect 1274 640 1283 646
rect 1274 312 1280 640
rect 1234 300 1280 312
rect 1322 312 1328 892
rect 1362 892 1371 898
rect 1362 312 1368 892
rect 1634 452 1640 1032
rect 1631 446 1640 452
rect 1674 452 1680 1032
rect 1722 1032 1768 1044
rect 1722 452 1728 1032
rect 1674 446 1683 452
rect 1631 388 1640 394
rect 1322 300 1368 312
rect 1634 312 1640 388
rect 1674 388 1683 394
rect 1719 446 1728 452
rect 1762 452 1768 1032
rect 1762 446 1771 452
rect 1719 388 1728 394
rect 1674 312 1680 388
rect 1634 300 1680 312
rect 1722 312 1728 388
rect 1762 388 1771 394
rect 1762 312 1768 388
rect 1722 300 1768 312
rect 632 188 1730 200
rect 632 154 644 188
rect 678 154 732 188
rect 766 154 1020 188
rect 1054 154 1284 188
rect 1318 154 1684 188
rect 1718 154 1730 188
rect 632 142 1730 154
rect 1814 96 1874 1248
rect 0 78 1874 96
rect 0 44 90 78
rect 1784 44 1874 78
rect 0 0 1874 44
<< via1 >>
rect 103 898 112 950
rect 112 898 146 950
rect 146 898 155 950
rect 191 898 200 950
rect 200 898 234 950
rect 234 898 243 950
rect 679 898 688 950
rect 688 898 722 950
rect 722 898 731 950
rect 591 646 600 698
rect 600 646 634 698
rect 634 646 643 698
rect 503 394 512 446
rect 512 394 546 446
rect 546 394 555 446
rect 767 646 776 698
rect 776 646 810 698
rect 810 646 819 698
rect 967 898 976 950
rect 976 898 1010 950
rect 1010 898 1019 950
rect 855 394 864 446
rect 864 394 898 446
rect 898 394 907 446
rect 1055 646 1064 698
rect 1064 646 1098 698
rect 1098 646 1107 698
rect 1319 898 1328 950
rect 1328 898 1362 950
rect 1362 898 1371 950
rect 1231 646 1240 698
rect 1240 646 1274 698
rect 1274 646 1283 698
rect 1143 394 1152 446
rect 1152 394 1186 446
rect 1186 394 1195 446
rect 1631 394 1640 446
rect 1640 394 1674 446
rect 1674 394 1683 446
rect 1719 394 1728 446
rect 1728 394 1762 446
rect 1762 394 1771 446
<< metal2 >>
rect 97 950 1377 956
rect 97 898 103 950
rect 155 898 191 950
rect 243 898 679 950
rect 731 898 967 950
rect 1019 898 1319 950
rect 1371 898 1377 950
rect 97 892 1377 898
rect 497 698 1377 720
rect 497 646 591 698
rect 643 646 767 698
rect 819 646 1055 698
rect 1107 646 1231 698
rect 1283 646 1377 698
rect 497 624 1377 646
rect 497 446 1777 452
rect 497 394 503 446
rect 555 394 855 446
rect 907 394 1143 446
rect 1195 394 1631 446
rect 1683 394 1719 446
rect 1771 394 1777 446
rect 497 388 1777 394
<< labels >>
rlabel metal2 497 394 561 446 0 DC
port 1 nsew signal output
rlabel metal2 497 898 561 950 0 DCB
port 2 nsew signal output
rlabel metal1 544 1144 602 1202 0 C
port 3 nsew signal input
rlabel metal1 632 142 690 200 0 CB
port 4 nsew signal input
rlabel metal2 497 646 561 698 0 TAIL
port 5 nsew signal bidirectional
rlabel metal1 0 0 60 96 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string generator layout/leaves/dt_pair.tcl
<< end >>
