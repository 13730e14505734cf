magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -21260 -21260 21260 21260
<< nmoslvt >>
rect 118 272 148 1072
rect 318 272 348 1072
rect 406 272 436 1072
rect 494 272 524 1072
rect 582 272 612 1072
rect 782 272 812 1072
rect 870 272 900 1072
rect 958 272 988 1072
rect 1046 272 1076 1072
rect 1246 272 1276 1072
<< ndiff >>
rect 60 1060 118 1072
rect 60 284 72 1060
rect 106 284 118 1060
rect 60 272 118 284
rect 148 1060 206 1072
rect 148 284 160 1060
rect 194 284 206 1060
rect 148 272 206 284
rect 260 1060 318 1072
rect 260 284 272 1060
rect 306 284 318 1060
rect 260 272 318 284
rect 348 1060 406 1072
rect 348 284 360 1060
rect 394 284 406 1060
rect 348 272 406 284
rect 436 1060 494 1072
rect 436 284 448 1060
rect 482 284 494 1060
rect 436 272 494 284
rect 524 1060 582 1072
rect 524 284 536 1060
rect 570 284 582 1060
rect 524 272 582 284
rect 612 1060 670 1072
rect 612 284 624 1060
rect 658 284 670 1060
rect 612 272 670 284
rect 724 1060 782 1072
rect 724 284 736 1060
rect 770 284 782 1060
rect 724 272 782 284
rect 812 1060 870 1072
rect 812 284 824 1060
rect 858 284 870 1060
rect 812 272 870 284
rect 900 1060 958 1072
rect 900 284 912 1060
rect 946 284 958 1060
rect 900 272 958 284
rect 988 1060 1046 1072
rect 988 284 1000 1060
rect 1034 284 1046 1060
rect 988 272 1046 284
rect 1076 1060 1134 1072
rect 1076 284 1088 1060
rect 1122 284 1134 1060
rect 1076 272 1134 284
rect 1188 1060 1246 1072
rect 1188 284 1200 1060
rect 1234 284 1246 1060
rect 1188 272 1246 284
rect 1276 1060 1334 1072
rect 1276 284 1288 1060
rect 1322 284 1334 1060
rect 1276 272 1334 284
<< ndiffc >>
rect 72 284 106 1060
rect 160 284 194 1060
rect 272 284 306 1060
rect 360 284 394 1060
rect 448 284 482 1060
rect 536 284 570 1060
rect 624 284 658 1060
rect 736 284 770 1060
rect 824 284 858 1060
rect 912 284 946 1060
rect 1000 284 1034 1060
rect 1088 284 1122 1060
rect 1200 284 1234 1060
rect 1288 284 1322 1060
<< psubdiff >>
rect 60 1300 1334 1316
rect 60 1266 90 1300
rect 1304 1266 1334 1300
rect 60 1250 1334 1266
rect 60 78 1334 94
rect 60 44 90 78
rect 1304 44 1334 78
rect 60 28 1334 44
<< psubdiffcont >>
rect 90 1266 1304 1300
rect 90 44 1304 78
<< poly >>
rect 300 1190 1006 1206
rect 300 1156 316 1190
rect 350 1156 580 1190
rect 614 1156 868 1190
rect 902 1156 956 1190
rect 990 1156 1006 1190
rect 300 1140 1006 1156
rect 118 1072 148 1098
rect 318 1072 348 1140
rect 406 1072 436 1098
rect 494 1072 524 1098
rect 582 1072 612 1140
rect 782 1072 812 1098
rect 870 1072 900 1140
rect 958 1072 988 1140
rect 1046 1072 1076 1098
rect 1246 1072 1276 1098
rect 118 204 148 272
rect 318 246 348 272
rect 406 204 436 272
rect 494 204 524 272
rect 582 246 612 272
rect 782 204 812 272
rect 870 246 900 272
rect 958 246 988 272
rect 1046 204 1076 272
rect 1246 204 1276 272
rect 100 188 166 204
rect 100 154 116 188
rect 150 154 166 188
rect 100 138 166 154
rect 388 188 1094 204
rect 388 154 404 188
rect 438 154 492 188
rect 526 154 780 188
rect 814 154 1044 188
rect 1078 154 1094 188
rect 388 138 1094 154
rect 1228 188 1294 204
rect 1228 154 1244 188
rect 1278 154 1294 188
rect 1228 138 1294 154
<< polycont >>
rect 316 1156 350 1190
rect 580 1156 614 1190
rect 868 1156 902 1190
rect 956 1156 990 1190
rect 116 154 150 188
rect 404 154 438 188
rect 492 154 526 188
rect 780 154 814 188
rect 1044 154 1078 188
rect 1244 154 1278 188
<< locali >>
rect 74 1266 90 1300
rect 1304 1266 1320 1300
rect 316 1190 350 1206
rect 316 1140 350 1156
rect 580 1190 614 1206
rect 580 1140 614 1156
rect 868 1190 902 1206
rect 868 1140 902 1156
rect 956 1190 990 1206
rect 956 1140 990 1156
rect 72 1060 106 1076
rect 72 272 106 284
rect 160 1060 194 1076
rect 160 272 194 284
rect 72 188 194 272
rect 272 1060 306 1076
rect 272 268 306 284
rect 360 1060 394 1076
rect 360 268 394 284
rect 448 1060 482 1076
rect 448 268 482 284
rect 536 1060 570 1076
rect 536 268 570 284
rect 624 1060 658 1076
rect 624 268 658 284
rect 736 1060 770 1076
rect 736 268 770 284
rect 824 1060 858 1076
rect 824 268 858 284
rect 912 1060 946 1076
rect 912 268 946 284
rect 1000 1060 1034 1076
rect 1000 268 1034 284
rect 1088 1060 1122 1076
rect 1088 268 1122 284
rect 1200 1060 1234 1076
rect 1200 272 1234 284
rect 1288 1060 1322 1076
rect 1288 272 1322 284
rect 72 154 116 188
rect 150 154 194 188
rect 72 78 194 154
rect 404 188 438 204
rect 404 138 438 154
rect 492 188 526 204
rect 492 138 526 154
rect 780 188 814 204
rect 780 138 814 154
rect 1044 188 1078 204
rect 1044 138 1078 154
rect 1200 188 1322 272
rect 1200 154 1244 188
rect 1278 154 1322 188
rect 1200 78 1322 154
rect 72 44 90 78
rect 1304 44 1322 78
<< viali >>
rect 90 1266 1304 1300
rect 316 1156 350 1190
rect 580 1156 614 1190
rect 868 1156 902 1190
rect 956 1156 990 1190
rect 272 312 306 1032
rect 360 312 394 1032
rect 448 312 482 1032
rect 536 312 570 1032
rect 624 312 658 1032
rect 736 312 770 1032
rect 824 312 858 1032
rect 912 312 946 1032
rect 1000 312 1034 1032
rect 1088 312 1122 1032
rect 404 154 438 188
rect 492 154 526 188
rect 780 154 814 188
rect 1044 154 1078 188
rect 90 44 1304 78
<< metal1 >>
rect 0 1300 1394 1344
rect 0 1266 90 1300
rect 1304 1266 1394 1300
rect 0 1248 1394 1266
rect 0 96 60 1248
rect 304 1190 1002 1202
rect 304 1156 316 1190
rect 350 1156 580 1190
rect 614 1156 868 1190
rect 902 1156 956 1190
rect 990 1156 1002 1190
rect 304 1144 1002 1156
rect 266 1032 312 1044
rect 266 452 272 1032
rect 263 446 272 452
rect 306 452 312 1032
rect 354 1032 400 1044
rect 354 704 360 1032
rect 351 698 360 704
rect 394 704 400 1032
rect 442 1032 488 1044
rect 442 956 448 1032
rect 439 950 448 956
rect 482 956 488 1032
rect 530 1032 576 1044
rect 482 950 491 956
rect 439 892 448 898
rect 394 698 403 704
rect 351 640 360 646
rect 306 446 315 452
rect 263 388 272 394
rect 266 312 272 388
rect 306 388 315 394
rect 306 312 312 388
rect 266 300 312 312
rect 354 312 360 640
rect 394 640 403 646
rect 394 312 400 640
rect 354 300 400 312
rect 442 312 448 892
rect 482 892 491 898
rect 482 312 488 892
rect 530 704 536 1032
rect 527 698 536 704
rect 570 704 576 1032
rect 618 1032 664 1044
rect 570 698 579 704
rect 527 640 536 646
rect 442 300 488 312
rect 530 312 536 640
rect 570 640 579 646
rect 570 312 576 640
rect 618 452 624 1032
rect 615 446 624 452
rect 658 452 664 1032
rect 730 1032 776 1044
rect 730 956 736 1032
rect 727 950 736 956
rect 770 956 776 1032
rect 818 1032 864 1044
rect 770 950 779 956
rect 727 892 736 898
rect 658 446 667 452
rect 615 388 624 394
rect 530 300 576 312
rect 618 312 624 388
rect 658 388 667 394
rect 658 312 664 388
rect 618 300 664 312
rect 730 312 736 892
rect 770 892 779 898
rect 770 312 776 892
rect 818 704 824 1032
rect 815 698 824 704
rect 858 704 864 1032
rect 906 1032 952 1044
rect 858 698 867 704
rect 815 640 824 646
rect 730 300 776 312
rect 818 312 824 640
rect 858 640 867 646
rect 858 312 864 640
rect 906 452 912 1032
rect 903 446 912 452
rect 946 452 952 1032
rect 994 1032 1040 1044
rect 994 704 1000 1032
rect 991 698 1000 704
rect 1034 704 1040 1032
rect 1082 1032 1128 1044
rect 1082 956 1088 1032
rect 1079 950 1088 956
rect 1122 956 1128 1032
rect 1122 950 1131 956
rect 1079 892 1088 898
rect 1034 698 1043 704
rect 991 640 1000 646
rect 946 446 955 452
rect 903 388 912 394
rect 818 300 864 312
rect 906 312 912 388
rect 946 388 955 394
rect 946 312 952 388
rect 906 300 952 312
rect 994 312 1000 640
rect 1034 640 1043 646
rect 1034 312 1040 640
rect 994 300 1040 312
rect 1082 312 1088 892
rect 1122 892 1131 898
rect 1122 312 1128 892
rect 1082 300 1128 312
rect 392 188 1090 200
rect 392 154 404 188
rect 438 154 492 188
rect 526 154 780 188
rect 814 154 1044 188
rect 1078 154 1090 188
rect 392 142 1090 154
rect 1334 96 1394 1248
rect 0 78 1394 96
rect 0 44 90 78
rect 1304 44 1394 78
rect 0 0 1394 44
<< via1 >>
rect 439 898 448 950
rect 448 898 482 950
rect 482 898 491 950
rect 351 646 360 698
rect 360 646 394 698
rect 394 646 403 698
rect 263 394 272 446
rect 272 394 306 446
rect 306 394 315 446
rect 527 646 536 698
rect 536 646 570 698
rect 570 646 579 698
rect 727 898 736 950
rect 736 898 770 950
rect 770 898 779 950
rect 615 394 624 446
rect 624 394 658 446
rect 658 394 667 446
rect 815 646 824 698
rect 824 646 858 698
rect 858 646 867 698
rect 1079 898 1088 950
rect 1088 898 1122 950
rect 1122 898 1131 950
rect 991 646 1000 698
rect 1000 646 1034 698
rect 1034 646 1043 698
rect 903 394 912 446
rect 912 394 946 446
rect 946 394 955 446
<< metal2 >>
rect 257 950 1137 956
rect 257 898 439 950
rect 491 898 727 950
rect 779 898 1079 950
rect 1131 898 1137 950
rect 257 892 1137 898
rect 257 698 1137 720
rect 257 646 351 698
rect 403 646 527 698
rect 579 646 815 698
rect 867 646 991 698
rect 1043 646 1137 698
rect 257 624 1137 646
rect 257 446 1137 452
rect 257 394 263 446
rect 315 394 615 446
rect 667 394 903 446
rect 955 394 1137 446
rect 257 388 1137 394
<< labels >>
rlabel metal2 257 394 321 446 0 DC
port 1 nsew signal output
rlabel metal2 257 898 321 950 0 DCB
port 2 nsew signal output
rlabel metal1 304 1144 362 1202 0 C
port 3 nsew signal input
rlabel metal1 392 142 450 200 0 CB
port 4 nsew signal input
rlabel metal2 257 646 321 698 0 TAIL
port 5 nsew signal bidirectional
rlabel metal1 0 0 60 96 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string generator layout/dt_pair.tcl
<< end >>
