magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 6930 4096
<< nwell >>
rect 0 1816 5670 2836
<< pmoslvt >>
rect 258 1852 328 2652
rect 400 1852 470 2652
rect 542 1852 612 2652
rect 972 1852 1042 2652
rect 1114 1852 1184 2652
rect 1256 1852 1326 2652
rect 2732 2452 2802 2652
rect 3202 2152 3272 2652
rect 3672 2052 3742 2652
rect 3814 2052 3884 2652
rect 4284 2352 4354 2652
rect 4754 1852 4824 2652
rect 4896 1852 4966 2652
rect 5038 1852 5108 2652
rect 5180 1852 5250 2652
rect 5322 1852 5392 2652
rect 5464 1852 5534 2652
<< nmoslvt >>
rect 244 272 344 572
rect 402 272 502 572
rect 560 272 660 572
rect 718 272 818 572
rect 876 272 976 572
rect 1034 272 1134 572
rect 1466 272 1496 472
rect 1554 272 1584 472
rect 1642 272 1672 472
rect 1730 272 1760 472
rect 2092 272 2122 472
rect 2180 272 2210 472
rect 2268 272 2298 472
rect 2356 272 2386 472
rect 2772 272 2802 392
rect 3242 272 3272 572
rect 3712 272 3742 672
rect 3854 272 3884 672
rect 4324 272 4354 472
rect 4794 272 4824 572
rect 4936 272 4966 572
<< ndiff >>
rect 186 560 244 572
rect 186 284 198 560
rect 232 284 244 560
rect 186 272 244 284
rect 344 560 402 572
rect 344 284 356 560
rect 390 284 402 560
rect 344 272 402 284
rect 502 560 560 572
rect 502 284 514 560
rect 548 284 560 560
rect 502 272 560 284
rect 660 560 718 572
rect 660 284 672 560
rect 706 284 718 560
rect 660 272 718 284
rect 818 560 876 572
rect 818 284 830 560
rect 864 284 876 560
rect 818 272 876 284
rect 976 560 1034 572
rect 976 284 988 560
rect 1022 284 1034 560
rect 976 272 1034 284
rect 1134 560 1192 572
rect 1134 284 1146 560
rect 1180 284 1192 560
rect 3600 660 3712 672
rect 3130 560 3242 572
rect 1134 272 1192 284
rect 1408 460 1466 472
rect 1408 284 1420 460
rect 1454 284 1466 460
rect 1408 272 1466 284
rect 1496 460 1554 472
rect 1496 284 1508 460
rect 1542 284 1554 460
rect 1496 272 1554 284
rect 1584 460 1642 472
rect 1584 284 1596 460
rect 1630 284 1642 460
rect 1584 272 1642 284
rect 1672 460 1730 472
rect 1672 284 1684 460
rect 1718 284 1730 460
rect 1672 272 1730 284
rect 1760 460 1818 472
rect 1760 284 1772 460
rect 1806 284 1818 460
rect 1760 272 1818 284
rect 2034 460 2092 472
rect 2034 284 2046 460
rect 2080 284 2092 460
rect 2034 272 2092 284
rect 2122 460 2180 472
rect 2122 284 2134 460
rect 2168 284 2180 460
rect 2122 272 2180 284
rect 2210 460 2268 472
rect 2210 284 2222 460
rect 2256 284 2268 460
rect 2210 272 2268 284
rect 2298 460 2356 472
rect 2298 284 2310 460
rect 2344 284 2356 460
rect 2298 272 2356 284
rect 2386 460 2444 472
rect 2386 284 2398 460
rect 2432 284 2444 460
rect 2386 272 2444 284
rect 2660 380 2772 392
rect 2660 284 2699 380
rect 2733 284 2772 380
rect 2660 272 2772 284
rect 2802 380 2914 392
rect 2802 284 2841 380
rect 2875 284 2914 380
rect 2802 272 2914 284
rect 3130 284 3169 560
rect 3203 284 3242 560
rect 3130 272 3242 284
rect 3272 560 3384 572
rect 3272 284 3311 560
rect 3345 284 3384 560
rect 3272 272 3384 284
rect 3600 284 3639 660
rect 3673 284 3712 660
rect 3600 272 3712 284
rect 3742 660 3854 672
rect 3742 284 3781 660
rect 3815 284 3854 660
rect 3742 272 3854 284
rect 3884 660 3996 672
rect 3884 284 3923 660
rect 3957 284 3996 660
rect 4682 560 4794 572
rect 3884 272 3996 284
rect 4212 460 4324 472
rect 4212 284 4251 460
rect 4285 284 4324 460
rect 4212 272 4324 284
rect 4354 460 4466 472
rect 4354 284 4393 460
rect 4427 284 4466 460
rect 4354 272 4466 284
rect 4682 284 4721 560
rect 4755 284 4794 560
rect 4682 272 4794 284
rect 4824 560 4936 572
rect 4824 284 4863 560
rect 4897 284 4936 560
rect 4824 272 4936 284
rect 4966 560 5078 572
rect 4966 284 5005 560
rect 5039 284 5078 560
rect 4966 272 5078 284
<< pdiff >>
rect 186 2640 258 2652
rect 186 1864 205 2640
rect 239 1864 258 2640
rect 186 1852 258 1864
rect 328 2640 400 2652
rect 328 1864 347 2640
rect 381 1864 400 2640
rect 328 1852 400 1864
rect 470 2640 542 2652
rect 470 1864 489 2640
rect 523 1864 542 2640
rect 470 1852 542 1864
rect 612 2640 684 2652
rect 612 1864 631 2640
rect 665 1864 684 2640
rect 612 1852 684 1864
rect 900 2640 972 2652
rect 900 1864 919 2640
rect 953 1864 972 2640
rect 900 1852 972 1864
rect 1042 2640 1114 2652
rect 1042 1864 1061 2640
rect 1095 1864 1114 2640
rect 1042 1852 1114 1864
rect 1184 2640 1256 2652
rect 1184 1864 1203 2640
rect 1237 1864 1256 2640
rect 1184 1852 1256 1864
rect 1326 2640 1398 2652
rect 1326 1864 1345 2640
rect 1379 1864 1398 2640
rect 2660 2640 2732 2652
rect 2660 2464 2679 2640
rect 2713 2464 2732 2640
rect 2660 2452 2732 2464
rect 2802 2640 2874 2652
rect 2802 2464 2821 2640
rect 2855 2464 2874 2640
rect 2802 2452 2874 2464
rect 3130 2640 3202 2652
rect 3130 2164 3149 2640
rect 3183 2164 3202 2640
rect 3130 2152 3202 2164
rect 3272 2640 3344 2652
rect 3272 2164 3291 2640
rect 3325 2164 3344 2640
rect 3272 2152 3344 2164
rect 3600 2640 3672 2652
rect 3600 2064 3619 2640
rect 3653 2064 3672 2640
rect 3600 2052 3672 2064
rect 3742 2640 3814 2652
rect 3742 2064 3761 2640
rect 3795 2064 3814 2640
rect 3742 2052 3814 2064
rect 3884 2640 3956 2652
rect 3884 2064 3903 2640
rect 3937 2064 3956 2640
rect 4212 2640 4284 2652
rect 4212 2364 4231 2640
rect 4265 2364 4284 2640
rect 4212 2352 4284 2364
rect 4354 2640 4426 2652
rect 4354 2364 4373 2640
rect 4407 2364 4426 2640
rect 4354 2352 4426 2364
rect 4682 2640 4754 2652
rect 3884 2052 3956 2064
rect 1326 1852 1398 1864
rect 4682 1864 4701 2640
rect 4735 1864 4754 2640
rect 4682 1852 4754 1864
rect 4824 2640 4896 2652
rect 4824 1864 4843 2640
rect 4877 1864 4896 2640
rect 4824 1852 4896 1864
rect 4966 2640 5038 2652
rect 4966 1864 4985 2640
rect 5019 1864 5038 2640
rect 4966 1852 5038 1864
rect 5108 2640 5180 2652
rect 5108 1864 5127 2640
rect 5161 1864 5180 2640
rect 5108 1852 5180 1864
rect 5250 2640 5322 2652
rect 5250 1864 5269 2640
rect 5303 1864 5322 2640
rect 5250 1852 5322 1864
rect 5392 2640 5464 2652
rect 5392 1864 5411 2640
rect 5445 1864 5464 2640
rect 5392 1852 5464 1864
rect 5534 2640 5606 2652
rect 5534 1864 5553 2640
rect 5587 1864 5606 2640
rect 5534 1852 5606 1864
<< ndiffc >>
rect 198 284 232 560
rect 356 284 390 560
rect 514 284 548 560
rect 672 284 706 560
rect 830 284 864 560
rect 988 284 1022 560
rect 1146 284 1180 560
rect 1420 284 1454 460
rect 1508 284 1542 460
rect 1596 284 1630 460
rect 1684 284 1718 460
rect 1772 284 1806 460
rect 2046 284 2080 460
rect 2134 284 2168 460
rect 2222 284 2256 460
rect 2310 284 2344 460
rect 2398 284 2432 460
rect 2699 284 2733 380
rect 2841 284 2875 380
rect 3169 284 3203 560
rect 3311 284 3345 560
rect 3639 284 3673 660
rect 3781 284 3815 660
rect 3923 284 3957 660
rect 4251 284 4285 460
rect 4393 284 4427 460
rect 4721 284 4755 560
rect 4863 284 4897 560
rect 5005 284 5039 560
<< pdiffc >>
rect 205 1864 239 2640
rect 347 1864 381 2640
rect 489 1864 523 2640
rect 631 1864 665 2640
rect 919 1864 953 2640
rect 1061 1864 1095 2640
rect 1203 1864 1237 2640
rect 1345 1864 1379 2640
rect 2679 2464 2713 2640
rect 2821 2464 2855 2640
rect 3149 2164 3183 2640
rect 3291 2164 3325 2640
rect 3619 2064 3653 2640
rect 3761 2064 3795 2640
rect 3903 2064 3937 2640
rect 4231 2364 4265 2640
rect 4373 2364 4407 2640
rect 4701 1864 4735 2640
rect 4843 1864 4877 2640
rect 4985 1864 5019 2640
rect 5127 1864 5161 2640
rect 5269 1864 5303 2640
rect 5411 1864 5445 2640
rect 5553 1864 5587 2640
<< psubdiff >>
rect 60 77 5610 94
rect 60 43 90 77
rect 5580 43 5610 77
rect 60 26 5610 43
<< nsubdiff >>
rect 60 2783 5610 2800
rect 60 2749 90 2783
rect 5580 2749 5610 2783
rect 60 2732 5610 2749
<< psubdiffcont >>
rect 90 43 5580 77
<< nsubdiffcont >>
rect 90 2749 5580 2783
<< poly >>
rect 258 2652 328 2678
rect 400 2652 470 2678
rect 542 2652 612 2678
rect 972 2652 1042 2678
rect 1114 2652 1184 2678
rect 1256 2652 1326 2678
rect 2732 2652 2802 2678
rect 3202 2652 3272 2678
rect 3672 2652 3742 2678
rect 3814 2652 3884 2678
rect 4284 2652 4354 2678
rect 4754 2652 4824 2678
rect 4896 2652 4966 2678
rect 5038 2652 5108 2678
rect 5180 2652 5250 2678
rect 5322 2652 5392 2678
rect 5464 2652 5534 2678
rect 2732 2384 2802 2452
rect 2534 2368 2802 2384
rect 2534 2334 2550 2368
rect 2584 2334 2802 2368
rect 2534 2318 2802 2334
rect 3202 2084 3272 2152
rect 3004 2068 3272 2084
rect 3004 2034 3020 2068
rect 3054 2034 3272 2068
rect 4284 2284 4354 2352
rect 4086 2268 4354 2284
rect 4086 2234 4102 2268
rect 4136 2234 4354 2268
rect 4086 2218 4354 2234
rect 3004 2018 3272 2034
rect 3672 1984 3742 2052
rect 3814 1984 3884 2052
rect 3474 1968 3884 1984
rect 3474 1934 3490 1968
rect 3524 1934 3884 1968
rect 3474 1918 3884 1934
rect 258 1784 328 1852
rect 400 1784 470 1852
rect 542 1784 612 1852
rect 972 1784 1042 1852
rect 1114 1784 1184 1852
rect 1256 1784 1326 1852
rect 4754 1784 4824 1852
rect 4896 1784 4966 1852
rect 5038 1784 5108 1852
rect 5180 1784 5250 1852
rect 5322 1784 5392 1852
rect 5464 1784 5534 1852
rect 60 1768 612 1784
rect 60 1734 76 1768
rect 110 1734 612 1768
rect 60 1718 612 1734
rect 774 1768 1326 1784
rect 774 1734 790 1768
rect 824 1734 1326 1768
rect 774 1718 1326 1734
rect 4556 1768 5534 1784
rect 4556 1734 4572 1768
rect 4606 1734 5534 1768
rect 4556 1718 5534 1734
rect 3474 790 3884 806
rect 3474 756 3490 790
rect 3524 756 3884 790
rect 3474 740 3884 756
rect 3004 690 3272 706
rect 3004 656 3020 690
rect 3054 656 3272 690
rect 3712 672 3742 740
rect 3854 672 3884 740
rect 4556 690 4966 706
rect 3004 640 3272 656
rect 244 572 344 598
rect 402 572 502 598
rect 560 572 660 598
rect 718 572 818 598
rect 876 572 976 598
rect 1034 572 1134 598
rect 1282 590 1760 606
rect 1282 556 1298 590
rect 1332 556 1760 590
rect 1282 540 1760 556
rect 1908 590 2386 606
rect 1908 556 1924 590
rect 1958 556 2386 590
rect 3242 572 3272 640
rect 1908 540 2386 556
rect 1466 472 1496 540
rect 1554 472 1584 498
rect 1642 472 1672 498
rect 1730 472 1760 540
rect 2092 472 2122 540
rect 2180 472 2210 540
rect 2268 472 2298 540
rect 2356 472 2386 540
rect 2534 510 2802 526
rect 2534 476 2550 510
rect 2584 476 2802 510
rect 2534 460 2802 476
rect 2772 392 2802 460
rect 4556 656 4572 690
rect 4606 656 4966 690
rect 4556 640 4966 656
rect 4086 590 4354 606
rect 4086 556 4102 590
rect 4136 556 4354 590
rect 4794 572 4824 640
rect 4936 572 4966 640
rect 4086 540 4354 556
rect 4324 472 4354 540
rect 244 204 344 272
rect 402 204 502 272
rect 560 204 660 272
rect 718 204 818 272
rect 876 204 976 272
rect 1034 204 1134 272
rect 1466 246 1496 272
rect 1554 204 1584 272
rect 1642 204 1672 272
rect 1730 246 1760 272
rect 2092 246 2122 272
rect 2180 246 2210 272
rect 2268 246 2298 272
rect 2356 246 2386 272
rect 2772 246 2802 272
rect 3242 246 3272 272
rect 3712 246 3742 272
rect 3854 246 3884 272
rect 4324 246 4354 272
rect 4794 246 4824 272
rect 4936 246 4966 272
rect 60 188 1134 204
rect 60 154 76 188
rect 110 154 1134 188
rect 60 138 1134 154
rect 1282 188 1672 204
rect 1282 154 1298 188
rect 1332 154 1672 188
rect 1282 138 1672 154
<< polycont >>
rect 2550 2334 2584 2368
rect 3020 2034 3054 2068
rect 4102 2234 4136 2268
rect 3490 1934 3524 1968
rect 76 1734 110 1768
rect 790 1734 824 1768
rect 4572 1734 4606 1768
rect 3490 756 3524 790
rect 3020 656 3054 690
rect 1298 556 1332 590
rect 1924 556 1958 590
rect 2550 476 2584 510
rect 4572 656 4606 690
rect 4102 556 4136 590
rect 76 154 110 188
rect 1298 154 1332 188
<< locali >>
rect 74 2749 90 2783
rect 5580 2749 5596 2783
rect 205 2640 239 2656
rect 205 1848 239 1864
rect 347 2640 381 2749
rect 347 1848 381 1864
rect 489 2640 523 2656
rect 489 1848 523 1864
rect 631 2640 665 2749
rect 631 1848 665 1864
rect 919 2640 953 2656
rect 919 1848 953 1864
rect 1061 2640 1095 2749
rect 1061 1848 1095 1864
rect 1203 2640 1237 2656
rect 1203 1848 1237 1864
rect 1345 2640 1379 2749
rect 2679 2640 2713 2749
rect 2679 2448 2713 2464
rect 2821 2640 2855 2656
rect 2821 2448 2855 2464
rect 3149 2640 3183 2749
rect 2550 2368 2584 2384
rect 2550 2318 2584 2334
rect 3149 2148 3183 2164
rect 3291 2640 3325 2656
rect 3291 2148 3325 2164
rect 3619 2640 3653 2749
rect 3020 2068 3054 2084
rect 3619 2048 3653 2064
rect 3761 2640 3795 2656
rect 3761 2048 3795 2064
rect 3903 2640 3937 2749
rect 4231 2640 4265 2749
rect 4231 2348 4265 2364
rect 4373 2640 4407 2656
rect 4373 2348 4407 2364
rect 4701 2640 4735 2749
rect 4102 2268 4136 2284
rect 4102 2218 4136 2234
rect 3903 2048 3937 2064
rect 3020 2018 3054 2034
rect 3490 1968 3524 1984
rect 3490 1918 3524 1934
rect 1345 1848 1379 1864
rect 4701 1848 4735 1864
rect 4843 2640 4877 2656
rect 4843 1848 4877 1864
rect 4985 2640 5019 2749
rect 4985 1848 5019 1864
rect 5127 2640 5161 2656
rect 5127 1848 5161 1864
rect 5269 2640 5303 2749
rect 5269 1848 5303 1864
rect 5411 2640 5445 2656
rect 5411 1848 5445 1864
rect 5553 2640 5587 2749
rect 5553 1848 5587 1864
rect 76 1768 110 1784
rect 76 1718 110 1734
rect 790 1768 824 1784
rect 790 1718 824 1734
rect 4572 1768 4606 1784
rect 4572 1718 4606 1734
rect 3490 790 3524 806
rect 3490 740 3524 756
rect 3020 690 3054 706
rect 4572 690 4606 706
rect 3020 640 3054 656
rect 3639 660 3673 676
rect 1298 590 1332 606
rect 198 560 232 576
rect 76 188 110 204
rect 76 138 110 154
rect 198 77 232 284
rect 356 560 390 576
rect 356 268 390 284
rect 514 560 548 576
rect 514 77 548 284
rect 672 560 706 576
rect 672 268 706 284
rect 830 560 864 576
rect 830 77 864 284
rect 988 560 1022 576
rect 988 268 1022 284
rect 1146 560 1180 576
rect 1298 540 1332 556
rect 1924 590 1958 606
rect 1924 540 1958 556
rect 3169 560 3203 576
rect 2550 510 2584 526
rect 1146 77 1180 284
rect 1420 460 1454 476
rect 1420 268 1454 284
rect 1508 460 1542 476
rect 1508 268 1542 284
rect 1596 460 1630 476
rect 1596 268 1630 284
rect 1684 460 1718 476
rect 1684 268 1718 284
rect 1772 460 1806 476
rect 1772 268 1806 284
rect 2046 460 2080 476
rect 2046 268 2080 284
rect 2134 460 2168 476
rect 1298 188 1332 204
rect 1298 138 1332 154
rect 2134 77 2168 284
rect 2222 460 2256 476
rect 2222 268 2256 284
rect 2310 460 2344 476
rect 2310 77 2344 284
rect 2398 460 2432 476
rect 2550 460 2584 476
rect 2398 268 2432 284
rect 2699 380 2733 396
rect 2699 77 2733 284
rect 2841 380 2875 396
rect 2841 268 2875 284
rect 3169 77 3203 284
rect 3311 560 3345 576
rect 3311 268 3345 284
rect 3639 77 3673 284
rect 3781 660 3815 676
rect 3781 268 3815 284
rect 3923 660 3957 676
rect 4572 640 4606 656
rect 4102 590 4136 606
rect 4102 540 4136 556
rect 4721 560 4755 576
rect 3923 77 3957 284
rect 4251 460 4285 476
rect 4251 77 4285 284
rect 4393 460 4427 476
rect 4393 268 4427 284
rect 4721 77 4755 284
rect 4863 560 4897 576
rect 4863 268 4897 284
rect 5005 560 5039 576
rect 5005 77 5039 284
rect 74 43 90 77
rect 5580 43 5596 77
<< viali >>
rect 90 2749 5580 2783
rect 205 1872 239 2632
rect 489 1872 523 2632
rect 919 1872 953 2632
rect 1203 1872 1237 2632
rect 2821 2472 2855 2632
rect 2550 2334 2584 2368
rect 3291 2172 3325 2632
rect 3020 2034 3054 2068
rect 3761 2072 3795 2632
rect 4373 2372 4407 2632
rect 4102 2234 4136 2268
rect 3490 1934 3524 1968
rect 4843 1872 4877 2632
rect 5127 1872 5161 2632
rect 5411 1872 5445 2632
rect 76 1734 110 1768
rect 790 1734 824 1768
rect 4572 1734 4606 1768
rect 3490 756 3524 790
rect 3020 656 3054 690
rect 76 154 110 188
rect 356 292 390 552
rect 672 292 706 552
rect 988 292 1022 552
rect 1298 556 1332 590
rect 1924 556 1958 590
rect 2550 476 2584 510
rect 1420 292 1454 452
rect 1508 292 1542 452
rect 1596 292 1630 452
rect 1684 292 1718 452
rect 1772 292 1806 452
rect 2046 292 2080 452
rect 1298 154 1332 188
rect 2222 292 2256 452
rect 2398 292 2432 452
rect 2841 292 2875 372
rect 3311 292 3345 552
rect 3781 292 3815 652
rect 4572 656 4606 690
rect 4102 556 4136 590
rect 4393 292 4427 452
rect 4863 292 4897 552
rect 90 43 5580 77
<< metal1 >>
rect 0 2783 5670 2836
rect 0 2749 90 2783
rect 5580 2749 5670 2783
rect 0 2740 5670 2749
rect 196 2632 248 2644
rect 196 1872 205 2632
rect 239 1872 248 2632
rect 67 1768 119 1783
rect 67 1734 76 1768
rect 110 1734 119 1768
rect 67 1176 119 1734
rect 67 1118 119 1124
rect 196 1176 248 1872
rect 480 2632 532 2644
rect 480 1872 489 2632
rect 523 1872 532 2632
rect 480 1400 532 1872
rect 910 2632 962 2644
rect 910 1872 919 2632
rect 953 1872 962 2632
rect 480 1342 532 1348
rect 781 1768 833 1783
rect 781 1734 790 1768
rect 824 1734 833 1768
rect 781 1288 833 1734
rect 781 1230 833 1236
rect 910 1288 962 1872
rect 910 1230 962 1236
rect 1194 2632 1246 2644
rect 1194 1872 1203 2632
rect 1237 1872 1246 2632
rect 2812 2632 2864 2644
rect 2812 2472 2821 2632
rect 2855 2472 2864 2632
rect 2541 2374 2593 2383
rect 2538 2368 2596 2374
rect 2538 2334 2550 2368
rect 2584 2334 2596 2368
rect 2538 2328 2596 2334
rect 196 1118 248 1124
rect 1194 1064 1246 1872
rect 2213 1400 2265 1406
rect 1587 1288 1639 1294
rect 1194 1006 1246 1012
rect 1411 1176 1463 1182
rect 347 952 399 958
rect 347 552 399 900
rect 347 292 356 552
rect 390 292 399 552
rect 347 280 399 292
rect 663 952 715 958
rect 663 552 715 900
rect 663 292 672 552
rect 706 292 715 552
rect 663 280 715 292
rect 979 952 1031 958
rect 979 552 1031 900
rect 1289 599 1341 605
rect 979 292 988 552
rect 1022 292 1031 552
rect 1286 550 1289 596
rect 1341 550 1344 596
rect 1289 541 1341 547
rect 979 280 1031 292
rect 1411 452 1463 1124
rect 1411 292 1420 452
rect 1454 292 1463 452
rect 1411 280 1463 292
rect 1499 952 1551 958
rect 1499 452 1551 900
rect 1499 292 1508 452
rect 1542 292 1551 452
rect 1499 280 1551 292
rect 1587 452 1639 1236
rect 1763 1176 1815 1182
rect 1587 292 1596 452
rect 1630 292 1639 452
rect 1587 280 1639 292
rect 1675 952 1727 958
rect 1675 452 1727 900
rect 1675 292 1684 452
rect 1718 292 1727 452
rect 1675 280 1727 292
rect 1763 452 1815 1124
rect 1915 1064 1967 1070
rect 1915 596 1967 1012
rect 2037 1064 2089 1070
rect 1912 590 1970 596
rect 1912 556 1924 590
rect 1958 556 1970 590
rect 1912 550 1970 556
rect 1915 541 1967 550
rect 1763 292 1772 452
rect 1806 292 1815 452
rect 1763 280 1815 292
rect 2037 452 2089 1012
rect 2037 292 2046 452
rect 2080 292 2089 452
rect 2037 280 2089 292
rect 2213 452 2265 1348
rect 2541 1400 2593 2328
rect 2213 292 2222 452
rect 2256 292 2265 452
rect 2213 280 2265 292
rect 2389 1064 2441 1070
rect 2389 452 2441 1012
rect 2541 516 2593 1348
rect 2812 1406 2864 2472
rect 3282 2632 3334 2644
rect 3282 2172 3291 2632
rect 3325 2172 3334 2632
rect 3011 2074 3063 2083
rect 3008 2068 3066 2074
rect 3008 2034 3020 2068
rect 3054 2034 3066 2068
rect 3008 2028 3066 2034
rect 2812 1400 2884 1406
rect 2812 1342 2884 1348
rect 2538 510 2596 516
rect 2538 476 2550 510
rect 2584 476 2596 510
rect 2538 470 2596 476
rect 2541 461 2593 470
rect 2389 292 2398 452
rect 2432 292 2441 452
rect 2389 280 2441 292
rect 2832 372 2884 1342
rect 3011 1400 3063 2028
rect 3011 696 3063 1348
rect 3282 1406 3334 2172
rect 3752 2632 3804 2644
rect 3752 2072 3761 2632
rect 3795 2072 3804 2632
rect 4364 2632 4416 2644
rect 4364 2372 4373 2632
rect 4407 2372 4416 2632
rect 4093 2274 4145 2283
rect 4090 2268 4148 2274
rect 4090 2234 4102 2268
rect 4136 2234 4148 2268
rect 4090 2228 4148 2234
rect 3481 1974 3533 1983
rect 3478 1968 3536 1974
rect 3478 1934 3490 1968
rect 3524 1934 3536 1968
rect 3478 1928 3536 1934
rect 3282 1400 3354 1406
rect 3282 1342 3354 1348
rect 3008 690 3066 696
rect 3008 656 3020 690
rect 3054 656 3066 690
rect 3008 650 3066 656
rect 3011 641 3063 650
rect 2832 292 2841 372
rect 2875 292 2884 372
rect 2832 280 2884 292
rect 3302 552 3354 1342
rect 3481 1400 3533 1928
rect 3752 1518 3804 2072
rect 3752 1512 3824 1518
rect 3752 1454 3824 1460
rect 3481 796 3533 1348
rect 3478 790 3536 796
rect 3478 756 3490 790
rect 3524 756 3536 790
rect 3478 750 3536 756
rect 3481 741 3533 750
rect 3302 292 3311 552
rect 3345 292 3354 552
rect 3302 280 3354 292
rect 3772 652 3824 1454
rect 3772 292 3781 652
rect 3815 292 3824 652
rect 4093 1400 4145 2228
rect 4364 1630 4416 2372
rect 4834 2632 4886 2644
rect 4834 1872 4843 2632
rect 4877 1872 4886 2632
rect 4563 1774 4615 1783
rect 4560 1768 4618 1774
rect 4560 1734 4572 1768
rect 4606 1734 4618 1768
rect 4560 1728 4618 1734
rect 4364 1624 4436 1630
rect 4364 1566 4436 1572
rect 4093 596 4145 1348
rect 4090 590 4148 596
rect 4090 556 4102 590
rect 4136 556 4148 590
rect 4090 550 4148 556
rect 4093 541 4145 550
rect 3772 280 3824 292
rect 4384 452 4436 1566
rect 4563 1512 4615 1728
rect 4834 1630 4886 1872
rect 5118 2632 5170 2644
rect 5118 1872 5127 2632
rect 5161 1872 5170 2632
rect 4834 1624 4906 1630
rect 4834 1566 4906 1572
rect 5118 1624 5170 1872
rect 5118 1566 5170 1572
rect 5402 2632 5454 2644
rect 5402 1872 5411 2632
rect 5445 1872 5454 2632
rect 5402 1624 5454 1872
rect 5402 1566 5454 1572
rect 4563 696 4615 1460
rect 4560 690 4618 696
rect 4560 656 4572 690
rect 4606 656 4618 690
rect 4560 650 4618 656
rect 4563 641 4615 650
rect 4384 292 4393 452
rect 4427 292 4436 452
rect 4384 280 4436 292
rect 4854 552 4906 1566
rect 4854 292 4863 552
rect 4897 292 4906 552
rect 4854 280 4906 292
rect 67 197 119 203
rect 64 148 67 194
rect 1289 197 1341 203
rect 119 148 122 194
rect 1286 148 1289 194
rect 67 139 119 145
rect 1341 148 1344 194
rect 1289 139 1341 145
rect 0 77 5670 96
rect 0 43 90 77
rect 5580 43 5670 77
rect 0 0 5670 43
<< via1 >>
rect 67 1124 119 1176
rect 480 1348 532 1400
rect 781 1236 833 1288
rect 910 1236 962 1288
rect 196 1124 248 1176
rect 2213 1348 2265 1400
rect 1587 1236 1639 1288
rect 1194 1012 1246 1064
rect 1411 1124 1463 1176
rect 347 900 399 952
rect 663 900 715 952
rect 979 900 1031 952
rect 1289 590 1341 599
rect 1289 556 1298 590
rect 1298 556 1332 590
rect 1332 556 1341 590
rect 1289 547 1341 556
rect 1499 900 1551 952
rect 1763 1124 1815 1176
rect 1675 900 1727 952
rect 1915 1012 1967 1064
rect 2037 1012 2089 1064
rect 2541 1348 2593 1400
rect 2389 1012 2441 1064
rect 2812 1348 2884 1400
rect 3011 1348 3063 1400
rect 3282 1348 3354 1400
rect 3752 1460 3824 1512
rect 3481 1348 3533 1400
rect 4364 1572 4436 1624
rect 4093 1348 4145 1400
rect 4834 1572 4906 1624
rect 5118 1572 5170 1624
rect 5402 1572 5454 1624
rect 4563 1460 4615 1512
rect 67 188 119 197
rect 67 154 76 188
rect 76 154 110 188
rect 110 154 119 188
rect 67 145 119 154
rect 1289 188 1341 197
rect 1289 154 1298 188
rect 1298 154 1332 188
rect 1332 154 1341 188
rect 1289 145 1341 154
<< metal2 >>
rect 4358 1572 4364 1624
rect 4436 1572 4442 1624
rect 4828 1572 4834 1624
rect 4906 1572 5118 1624
rect 5170 1572 5402 1624
rect 5454 1572 5460 1624
rect 3746 1460 3752 1512
rect 3824 1460 4563 1512
rect 4615 1460 4621 1512
rect 474 1348 480 1400
rect 532 1348 2213 1400
rect 2265 1348 2541 1400
rect 2593 1348 2599 1400
rect 2806 1348 2812 1400
rect 2884 1348 3011 1400
rect 3063 1348 3069 1400
rect 3276 1348 3282 1400
rect 3354 1348 3481 1400
rect 3533 1348 4093 1400
rect 4145 1348 4151 1400
rect 775 1236 781 1288
rect 833 1236 910 1288
rect 962 1236 1587 1288
rect 1639 1236 1645 1288
rect 61 1124 67 1176
rect 119 1124 196 1176
rect 248 1124 1411 1176
rect 1463 1124 1763 1176
rect 1815 1124 1821 1176
rect 1188 1012 1194 1064
rect 1246 1012 1915 1064
rect 1967 1012 2037 1064
rect 2089 1012 2389 1064
rect 2441 1012 2447 1064
rect 341 900 347 952
rect 399 900 663 952
rect 715 900 979 952
rect 1031 900 1499 952
rect 1551 900 1675 952
rect 1727 900 1733 952
rect 1283 547 1289 599
rect 1341 547 1347 599
rect 61 145 67 197
rect 119 145 125 197
rect 1283 145 1289 197
rect 1341 145 1347 197
rect 61 78 125 145
rect 0 18 5670 78
<< labels >>
rlabel metal2 1283 547 1347 599 0 INP
port 1 nsew signal input
rlabel metal2 1283 145 1347 197 0 INN
port 2 nsew signal input
rlabel metal2 5112 1572 5176 1624 0 T
port 3 nsew signal output
rlabel metal2 4368 1572 4432 1624 0 TB
port 4 nsew signal output
rlabel metal2 0 18 60 78 0 VBN
port 5 nsew signal input
rlabel metal1 0 2740 60 2836 0 VDD
port 6 nsew power bidirectional
rlabel metal1 0 0 60 96 0 VSS
port 7 nsew
<< properties >>
string generator layout/leaves/dt_restore.tcl
<< end >>
