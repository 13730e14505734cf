magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -21260 -21260 21260 21260
<< nwell >>
rect 0 1264 3800 2124
<< pmoslvt >>
rect 3118 1300 3188 1900
rect 3260 1300 3330 1900
rect 3402 1300 3472 1900
rect 3544 1300 3614 1900
<< nmoslvt >>
rect 200 466 1200 666
rect 2400 624 2600 654
rect 200 208 1200 408
rect 1470 272 1500 602
rect 1570 272 1600 602
rect 1670 272 1700 602
rect 1770 272 1800 602
rect 2000 208 2600 448
rect 2920 624 3120 654
rect 2920 208 3520 448
<< ndiff >>
rect 200 712 1200 724
rect 200 678 212 712
rect 1188 678 1200 712
rect 200 666 1200 678
rect 2400 700 2600 712
rect 2400 666 2412 700
rect 2588 666 2600 700
rect 2400 654 2600 666
rect 2920 700 3120 712
rect 2920 666 2932 700
rect 3108 666 3120 700
rect 2920 654 3120 666
rect 2400 612 2600 624
rect 200 454 1200 466
rect 200 420 212 454
rect 1188 420 1200 454
rect 200 408 1200 420
rect 200 196 1200 208
rect 200 162 212 196
rect 1188 162 1200 196
rect 200 150 1200 162
rect 1400 590 1470 602
rect 1400 284 1418 590
rect 1452 284 1470 590
rect 1400 272 1470 284
rect 1500 590 1570 602
rect 1500 284 1518 590
rect 1552 284 1570 590
rect 1500 272 1570 284
rect 1600 590 1670 602
rect 1600 284 1618 590
rect 1652 284 1670 590
rect 1600 272 1670 284
rect 1700 590 1770 602
rect 1700 284 1718 590
rect 1752 284 1770 590
rect 1700 272 1770 284
rect 1800 590 1870 602
rect 1800 284 1818 590
rect 1852 284 1870 590
rect 2400 578 2412 612
rect 2588 578 2600 612
rect 2400 566 2600 578
rect 2000 494 2600 506
rect 2000 460 2012 494
rect 2588 460 2600 494
rect 2000 448 2600 460
rect 1800 272 1870 284
rect 2920 612 3120 624
rect 2920 578 2932 612
rect 3108 578 3120 612
rect 2920 566 3120 578
rect 2920 494 3520 506
rect 2920 460 2932 494
rect 3508 460 3520 494
rect 2920 448 3520 460
rect 2000 196 2600 208
rect 2000 162 2012 196
rect 2588 162 2600 196
rect 2000 150 2600 162
rect 2920 196 3520 208
rect 2920 162 2932 196
rect 3508 162 3520 196
rect 2920 150 3520 162
<< pdiff >>
rect 3046 1888 3118 1900
rect 3046 1312 3065 1888
rect 3099 1312 3118 1888
rect 3046 1300 3118 1312
rect 3188 1888 3260 1900
rect 3188 1312 3207 1888
rect 3241 1312 3260 1888
rect 3188 1300 3260 1312
rect 3330 1888 3402 1900
rect 3330 1312 3349 1888
rect 3383 1312 3402 1888
rect 3330 1300 3402 1312
rect 3472 1888 3544 1900
rect 3472 1312 3491 1888
rect 3525 1312 3544 1888
rect 3472 1300 3544 1312
rect 3614 1888 3686 1900
rect 3614 1312 3633 1888
rect 3667 1312 3686 1888
rect 3614 1300 3686 1312
<< ndiffc >>
rect 212 678 1188 712
rect 2412 666 2588 700
rect 2932 666 3108 700
rect 212 420 1188 454
rect 212 162 1188 196
rect 1418 284 1452 590
rect 1518 284 1552 590
rect 1618 284 1652 590
rect 1718 284 1752 590
rect 1818 284 1852 590
rect 2412 578 2588 612
rect 2012 460 2588 494
rect 2932 578 3108 612
rect 2932 460 3508 494
rect 2012 162 2588 196
rect 2932 162 3508 196
<< pdiffc >>
rect 3065 1312 3099 1888
rect 3207 1312 3241 1888
rect 3349 1312 3383 1888
rect 3491 1312 3525 1888
rect 3633 1312 3667 1888
<< psubdiff >>
rect 60 77 3740 94
rect 60 43 90 77
rect 3710 43 3740 77
rect 60 26 3740 43
<< nsubdiff >>
rect 60 2071 3740 2088
rect 60 2037 90 2071
rect 3710 2037 3740 2071
rect 60 2020 3740 2037
<< psubdiffcont >>
rect 90 43 3710 77
<< nsubdiffcont >>
rect 90 2037 3710 2071
<< poly >>
rect 2956 1976 3614 1992
rect 2956 1942 2972 1976
rect 3006 1942 3614 1976
rect 2956 1926 3614 1942
rect 3118 1900 3188 1926
rect 3260 1900 3330 1926
rect 3402 1900 3472 1926
rect 3544 1900 3614 1926
rect 3118 1274 3188 1300
rect 3260 1274 3330 1300
rect 3402 1274 3472 1300
rect 3544 1274 3614 1300
rect 1268 720 1800 736
rect 1268 686 1284 720
rect 1318 686 1800 720
rect 2666 720 2732 736
rect 1268 670 1800 686
rect 90 466 200 666
rect 1200 466 1226 666
rect 1470 602 1500 670
rect 1570 602 1600 628
rect 1670 602 1700 628
rect 1770 602 1800 670
rect 2666 686 2682 720
rect 2716 686 2732 720
rect 2666 654 2732 686
rect 2374 624 2400 654
rect 2600 624 2732 654
rect 1268 577 1334 594
rect 1268 543 1284 577
rect 1318 543 1334 577
rect 90 408 160 466
rect 90 257 200 408
rect 90 223 108 257
rect 142 223 200 257
rect 90 208 200 223
rect 1200 208 1226 408
rect 92 207 158 208
rect 1268 204 1334 543
rect 2666 448 2732 624
rect 1470 246 1500 272
rect 1570 204 1600 272
rect 1670 204 1700 272
rect 1770 246 1800 272
rect 1974 208 2000 448
rect 2600 208 2732 448
rect 2814 624 2920 654
rect 3120 624 3146 654
rect 2814 577 2880 624
rect 2814 543 2830 577
rect 2864 543 2880 577
rect 2814 448 2880 543
rect 2814 208 2920 448
rect 3520 208 3546 448
rect 1268 138 1700 204
<< polycont >>
rect 2972 1942 3006 1976
rect 1284 686 1318 720
rect 2682 686 2716 720
rect 1284 543 1318 577
rect 108 223 142 257
rect 2830 543 2864 577
<< xpolycontact >>
rect 84 1030 516 1168
rect 3284 1030 3716 1168
rect 84 832 516 970
rect 3284 832 3716 970
<< ppolyres >>
rect 516 1030 3284 1168
rect 516 832 3284 970
<< locali >>
rect 74 2037 90 2071
rect 3710 2037 3726 2071
rect 2972 1976 3006 1992
rect 2972 1926 3006 1942
rect 3065 1888 3099 1904
rect 3065 1240 3099 1312
rect 3207 1888 3241 2037
rect 3207 1296 3241 1312
rect 3349 1888 3383 1904
rect 3349 1296 3383 1312
rect 3491 1888 3525 2037
rect 3491 1296 3525 1312
rect 3633 1888 3667 1904
rect 3633 1240 3667 1312
rect 3065 1206 3633 1240
rect 84 970 120 1030
rect 480 970 516 1030
rect 1284 720 1318 736
rect 196 678 212 712
rect 1188 678 1204 712
rect 2682 720 2716 736
rect 1284 670 1318 686
rect 2396 666 2412 700
rect 2588 666 2604 700
rect 2682 670 2716 686
rect 2916 666 2932 700
rect 3108 666 3124 700
rect 1284 577 1318 593
rect 1284 527 1318 543
rect 1418 590 1452 606
rect 196 420 212 454
rect 1188 420 1204 454
rect 108 257 142 273
rect 1418 268 1452 284
rect 1518 590 1552 606
rect 1518 268 1552 284
rect 1618 590 1652 606
rect 1618 268 1652 284
rect 1718 590 1752 606
rect 1718 268 1752 284
rect 1818 590 1852 606
rect 2396 578 2412 612
rect 2588 578 2604 612
rect 2830 577 2864 593
rect 2916 578 2932 612
rect 3108 578 3124 612
rect 2830 527 2864 543
rect 1996 460 2012 494
rect 2588 460 2604 494
rect 2916 460 2932 494
rect 3508 460 3524 494
rect 1818 268 1852 284
rect 108 207 142 223
rect 196 162 212 196
rect 1188 162 1204 196
rect 1996 162 2012 196
rect 2588 162 2604 196
rect 2916 162 2932 196
rect 3508 162 3524 196
rect 74 43 90 77
rect 3710 43 3726 77
<< viali >>
rect 90 2037 3710 2071
rect 2972 1942 3006 1976
rect 3349 1312 3383 1380
rect 3633 1206 3667 1240
rect 120 1030 480 1146
rect 3540 1052 3680 1146
rect 120 970 480 1030
rect 120 854 480 970
rect 3320 854 3420 948
rect 220 678 1180 712
rect 1284 686 1318 720
rect 2420 666 2580 700
rect 2682 686 2716 720
rect 2940 666 3100 700
rect 1284 543 1318 577
rect 1418 534 1452 590
rect 460 420 1180 454
rect 1518 400 1552 474
rect 1618 534 1652 590
rect 1718 400 1752 474
rect 1818 534 1852 590
rect 2420 578 2580 612
rect 2940 578 3100 612
rect 2830 543 2864 577
rect 2020 460 2580 494
rect 2940 460 3500 494
rect 108 223 142 257
rect 220 162 1180 196
rect 2020 162 2580 196
rect 2940 162 3500 196
rect 90 43 3710 77
<< metal1 >>
rect 0 2071 3800 2124
rect 0 2037 90 2071
rect 3710 2037 3800 2071
rect 0 2028 3800 2037
rect 120 1152 280 2028
rect 2963 1985 3015 1991
rect 2960 1936 2963 1982
rect 3015 1936 3018 1982
rect 2963 1927 3015 1933
rect 3343 1380 3389 1392
rect 3343 1312 3349 1380
rect 3383 1312 3389 1380
rect 108 1146 492 1152
rect 108 854 120 1146
rect 480 854 492 1146
rect 3343 954 3389 1312
rect 3620 1240 3680 1252
rect 3620 1206 3633 1240
rect 3667 1206 3680 1240
rect 3620 1152 3680 1206
rect 3528 1146 3692 1152
rect 3528 1052 3540 1146
rect 3680 1052 3692 1146
rect 3528 1046 3692 1052
rect 108 848 492 854
rect 3308 948 3432 954
rect 3308 854 3320 948
rect 3420 854 3432 948
rect 3308 848 3432 854
rect 120 842 280 848
rect 1275 729 1327 735
rect 208 712 1192 718
rect 208 678 220 712
rect 1180 678 1192 712
rect 1272 680 1275 726
rect 1609 729 1661 735
rect 208 672 1192 678
rect 1327 680 1330 726
rect 99 266 151 272
rect 96 217 99 263
rect 151 217 154 263
rect 99 208 151 214
rect 212 202 300 672
rect 1275 671 1327 677
rect 2673 729 2725 735
rect 1609 671 1661 677
rect 2408 700 2592 706
rect 1412 592 1458 602
rect 1275 586 1327 592
rect 1272 537 1275 583
rect 1409 590 1461 592
rect 1409 586 1418 590
rect 1452 586 1461 590
rect 1327 537 1330 583
rect 1275 528 1327 534
rect 1409 528 1461 534
rect 1612 590 1658 671
rect 2408 666 2420 700
rect 2580 666 2592 700
rect 2670 680 2673 726
rect 2725 680 2728 726
rect 2928 700 3112 706
rect 2673 671 2725 677
rect 2408 660 2592 666
rect 2928 666 2940 700
rect 3100 666 3112 700
rect 2928 660 3112 666
rect 2412 618 2588 660
rect 2932 618 3108 660
rect 2408 612 2592 618
rect 1812 592 1858 602
rect 1612 534 1618 590
rect 1652 534 1658 590
rect 1412 522 1458 528
rect 1612 522 1658 534
rect 1809 590 1861 592
rect 1809 586 1818 590
rect 1852 586 1861 590
rect 2408 578 2420 612
rect 2580 578 2592 612
rect 2928 612 3112 618
rect 2821 586 2873 592
rect 2408 572 2592 578
rect 1809 528 1861 534
rect 1812 522 1858 528
rect 2412 500 2588 572
rect 2818 537 2821 583
rect 2873 537 2876 583
rect 2928 578 2940 612
rect 3100 578 3112 612
rect 3343 592 3389 848
rect 3620 729 3680 1046
rect 3620 677 3624 729
rect 3676 677 3680 729
rect 3620 671 3680 677
rect 2928 572 3112 578
rect 3340 586 3392 592
rect 2821 528 2873 534
rect 2932 500 3108 572
rect 3340 528 3392 534
rect 2008 494 2592 500
rect 1512 480 1558 486
rect 1712 480 1758 486
rect 448 474 1758 480
rect 448 454 1518 474
rect 448 420 460 454
rect 1180 420 1518 454
rect 448 400 1518 420
rect 1552 400 1718 474
rect 1752 400 1758 474
rect 2008 460 2020 494
rect 2580 460 2592 494
rect 2008 454 2592 460
rect 2928 494 3512 500
rect 2928 460 2940 494
rect 3500 460 3512 494
rect 2928 454 3512 460
rect 448 394 1758 400
rect 1512 388 1558 394
rect 1712 388 1758 394
rect 2012 202 2072 454
rect 3448 202 3508 454
rect 208 196 1192 202
rect 208 162 220 196
rect 1180 162 1192 196
rect 208 156 1192 162
rect 2008 196 2592 202
rect 2008 162 2020 196
rect 2580 162 2592 196
rect 2008 156 2592 162
rect 2928 196 3512 202
rect 2928 162 2940 196
rect 3500 162 3512 196
rect 2928 156 3512 162
rect 212 96 1188 156
rect 2012 96 2588 156
rect 2932 96 3508 156
rect 0 77 3800 96
rect 0 43 90 77
rect 3710 43 3800 77
rect 0 0 3800 43
<< via1 >>
rect 2963 1976 3015 1985
rect 2963 1942 2972 1976
rect 2972 1942 3006 1976
rect 3006 1942 3015 1976
rect 2963 1933 3015 1942
rect 1275 720 1327 729
rect 1275 686 1284 720
rect 1284 686 1318 720
rect 1318 686 1327 720
rect 1275 677 1327 686
rect 99 257 151 266
rect 99 223 108 257
rect 108 223 142 257
rect 142 223 151 257
rect 99 214 151 223
rect 1609 677 1661 729
rect 1275 577 1327 586
rect 1275 543 1284 577
rect 1284 543 1318 577
rect 1318 543 1327 577
rect 1275 534 1327 543
rect 1409 534 1418 586
rect 1418 534 1452 586
rect 1452 534 1461 586
rect 2673 720 2725 729
rect 2673 686 2682 720
rect 2682 686 2716 720
rect 2716 686 2725 720
rect 2673 677 2725 686
rect 1809 534 1818 586
rect 1818 534 1852 586
rect 1852 534 1861 586
rect 2821 577 2873 586
rect 2821 543 2830 577
rect 2830 543 2864 577
rect 2864 543 2873 577
rect 2821 534 2873 543
rect 3624 677 3676 729
rect 3340 534 3392 586
<< metal2 >>
rect 0 1985 3800 1989
rect 0 1933 2963 1985
rect 3015 1933 3800 1985
rect 0 1929 3800 1933
rect 2163 731 2237 740
rect 2163 729 2172 731
rect 0 677 1275 729
rect 1327 677 1333 729
rect 1603 677 1609 729
rect 1661 677 2172 729
rect 2163 675 2172 677
rect 2228 729 2237 731
rect 2228 677 2673 729
rect 2725 677 3624 729
rect 3676 677 3800 729
rect 2228 675 2237 677
rect 2163 666 2237 675
rect 2363 588 2437 597
rect 2363 586 2372 588
rect 0 534 1275 586
rect 1327 534 1333 586
rect 1403 534 1409 586
rect 1461 534 1809 586
rect 1861 534 2372 586
rect 2363 532 2372 534
rect 2428 586 2437 588
rect 2428 534 2821 586
rect 2873 534 3340 586
rect 3392 534 3800 586
rect 2428 532 2437 534
rect 2363 523 2437 532
rect 93 214 99 266
rect 151 214 157 266
rect 93 78 157 214
rect 0 18 3800 78
<< via2 >>
rect 2172 675 2228 731
rect 2372 532 2428 588
<< metal3 >>
rect 2167 731 2233 783
rect 2167 675 2172 731
rect 2228 675 2233 731
rect 2167 623 2233 675
rect 2367 588 2433 640
rect 2367 532 2372 588
rect 2428 532 2433 588
rect 2367 480 2433 532
<< labels >>
rlabel metal2 0 677 60 729 0 INP
port 1 nsew signal input
rlabel metal2 0 534 60 586 0 INN
port 2 nsew signal input
rlabel metal2 3740 677 3800 729 0 OUTP
port 3 nsew signal output
rlabel metal2 3740 534 3800 586 0 OUTN
port 4 nsew signal output
rlabel metal2 0 1929 60 1989 0 VBP
port 5 nsew signal input
rlabel metal2 3740 18 3800 78 0 VCTRL
port 6 nsew signal input
rlabel metal1 0 2028 60 2124 0 VDD
port 7 nsew power bidirectional
rlabel metal1 0 0 60 96 0 VSS
port 8 nsew ground bidirectional
<< properties >>
string generator layout/dt_mcml.tcl
<< end >>
