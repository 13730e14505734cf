magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 5530 3714
<< nwell >>
rect 0 1694 4270 2454
<< pmoslvt >>
rect 2276 1730 2436 2230
rect 2508 1730 2668 2230
rect 2740 1730 2900 2230
rect 2972 1730 3132 2230
rect 3204 1730 3364 2230
rect 3436 1730 3596 2230
rect 3668 1730 3828 2230
rect 3900 1730 4060 2230
<< nmoslvt >>
rect 274 272 474 872
rect 532 272 732 872
rect 790 272 990 872
rect 1048 272 1248 872
rect 1306 272 1506 872
rect 1564 272 1764 872
rect 2092 272 2122 1032
rect 2192 272 2222 1032
rect 2292 272 2322 1032
rect 2392 272 2422 1032
rect 2630 272 2870 682
rect 3066 272 3096 472
rect 3292 272 3322 472
rect 3518 272 3758 682
<< ndiff >>
rect 216 860 274 872
rect 216 284 228 860
rect 262 284 274 860
rect 216 272 274 284
rect 474 860 532 872
rect 474 284 486 860
rect 520 284 532 860
rect 474 272 532 284
rect 732 860 790 872
rect 732 284 744 860
rect 778 284 790 860
rect 732 272 790 284
rect 990 860 1048 872
rect 990 284 1002 860
rect 1036 284 1048 860
rect 990 272 1048 284
rect 1248 860 1306 872
rect 1248 284 1260 860
rect 1294 284 1306 860
rect 1248 272 1306 284
rect 1506 860 1564 872
rect 1506 284 1518 860
rect 1552 284 1564 860
rect 1506 272 1564 284
rect 1764 860 1822 872
rect 1764 284 1776 860
rect 1810 284 1822 860
rect 1764 272 1822 284
rect 2022 1020 2092 1032
rect 2022 284 2040 1020
rect 2074 284 2092 1020
rect 2022 272 2092 284
rect 2122 1020 2192 1032
rect 2122 284 2140 1020
rect 2174 284 2192 1020
rect 2122 272 2192 284
rect 2222 1020 2292 1032
rect 2222 284 2240 1020
rect 2274 284 2292 1020
rect 2222 272 2292 284
rect 2322 1020 2392 1032
rect 2322 284 2340 1020
rect 2374 284 2392 1020
rect 2322 272 2392 284
rect 2422 1020 2492 1032
rect 2422 284 2440 1020
rect 2474 284 2492 1020
rect 2422 272 2492 284
rect 2572 670 2630 682
rect 2572 284 2584 670
rect 2618 284 2630 670
rect 2572 272 2630 284
rect 2870 670 2928 682
rect 2870 284 2882 670
rect 2916 284 2928 670
rect 3460 670 3518 682
rect 2870 272 2928 284
rect 3008 460 3066 472
rect 3008 284 3020 460
rect 3054 284 3066 460
rect 3008 272 3066 284
rect 3096 460 3154 472
rect 3096 284 3108 460
rect 3142 284 3154 460
rect 3096 272 3154 284
rect 3234 460 3292 472
rect 3234 284 3246 460
rect 3280 284 3292 460
rect 3234 272 3292 284
rect 3322 460 3380 472
rect 3322 284 3334 460
rect 3368 284 3380 460
rect 3322 272 3380 284
rect 3460 284 3472 670
rect 3506 284 3518 670
rect 3460 272 3518 284
rect 3758 670 3816 682
rect 3758 284 3770 670
rect 3804 284 3816 670
rect 3758 272 3816 284
<< pdiff >>
rect 2204 2218 2276 2230
rect 2204 1742 2223 2218
rect 2257 1742 2276 2218
rect 2204 1730 2276 1742
rect 2436 2218 2508 2230
rect 2436 1742 2455 2218
rect 2489 1742 2508 2218
rect 2436 1730 2508 1742
rect 2668 2218 2740 2230
rect 2668 1742 2687 2218
rect 2721 1742 2740 2218
rect 2668 1730 2740 1742
rect 2900 2218 2972 2230
rect 2900 1742 2919 2218
rect 2953 1742 2972 2218
rect 2900 1730 2972 1742
rect 3132 2218 3204 2230
rect 3132 1742 3151 2218
rect 3185 1742 3204 2218
rect 3132 1730 3204 1742
rect 3364 2218 3436 2230
rect 3364 1742 3383 2218
rect 3417 1742 3436 2218
rect 3364 1730 3436 1742
rect 3596 2218 3668 2230
rect 3596 1742 3615 2218
rect 3649 1742 3668 2218
rect 3596 1730 3668 1742
rect 3828 2218 3900 2230
rect 3828 1742 3847 2218
rect 3881 1742 3900 2218
rect 3828 1730 3900 1742
rect 4060 2218 4132 2230
rect 4060 1742 4079 2218
rect 4113 1742 4132 2218
rect 4060 1730 4132 1742
<< ndiffc >>
rect 228 284 262 860
rect 486 284 520 860
rect 744 284 778 860
rect 1002 284 1036 860
rect 1260 284 1294 860
rect 1518 284 1552 860
rect 1776 284 1810 860
rect 2040 284 2074 1020
rect 2140 284 2174 1020
rect 2240 284 2274 1020
rect 2340 284 2374 1020
rect 2440 284 2474 1020
rect 2584 284 2618 670
rect 2882 284 2916 670
rect 3020 284 3054 460
rect 3108 284 3142 460
rect 3246 284 3280 460
rect 3334 284 3368 460
rect 3472 284 3506 670
rect 3770 284 3804 670
<< pdiffc >>
rect 2223 1742 2257 2218
rect 2455 1742 2489 2218
rect 2687 1742 2721 2218
rect 2919 1742 2953 2218
rect 3151 1742 3185 2218
rect 3383 1742 3417 2218
rect 3615 1742 3649 2218
rect 3847 1742 3881 2218
rect 4079 1742 4113 2218
<< psubdiff >>
rect 60 77 4210 94
rect 60 43 90 77
rect 4180 43 4210 77
rect 60 26 4210 43
<< nsubdiff >>
rect 60 2401 4210 2418
rect 60 2367 90 2401
rect 4180 2367 4210 2401
rect 60 2350 4210 2367
<< psubdiffcont >>
rect 90 43 4180 77
<< nsubdiffcont >>
rect 90 2367 4180 2401
<< poly >>
rect 2114 2306 4060 2322
rect 2114 2272 2130 2306
rect 2164 2272 4060 2306
rect 2114 2256 4060 2272
rect 2276 2230 2436 2256
rect 2508 2230 2668 2256
rect 2740 2230 2900 2256
rect 2972 2230 3132 2256
rect 3204 2230 3364 2256
rect 3436 2230 3596 2256
rect 3668 2230 3828 2256
rect 3900 2230 4060 2256
rect 2276 1704 2436 1730
rect 2508 1704 2668 1730
rect 2740 1704 2900 1730
rect 2972 1704 3132 1730
rect 3204 1704 3364 1730
rect 3436 1704 3596 1730
rect 3668 1704 3828 1730
rect 3900 1704 4060 1730
rect 1890 1150 2422 1166
rect 1890 1116 1906 1150
rect 1940 1116 2422 1150
rect 1890 1100 2422 1116
rect 2092 1032 2122 1100
rect 2192 1032 2222 1058
rect 2292 1032 2322 1058
rect 2392 1032 2422 1100
rect 2630 1150 2870 1166
rect 2630 1116 2733 1150
rect 2767 1116 2870 1150
rect 1890 1007 1956 1023
rect 1890 973 1906 1007
rect 1940 973 1956 1007
rect 274 872 474 898
rect 532 872 732 898
rect 790 872 990 898
rect 1048 872 1248 898
rect 1306 872 1506 898
rect 1564 872 1764 898
rect 274 204 474 272
rect 532 204 732 272
rect 790 204 990 272
rect 1048 204 1248 272
rect 1306 204 1506 272
rect 1564 204 1764 272
rect 90 188 1764 204
rect 90 154 106 188
rect 140 154 1764 188
rect 90 138 1764 154
rect 1890 204 1956 973
rect 2630 682 2870 1116
rect 3048 1150 3114 1166
rect 3048 1116 3064 1150
rect 3098 1116 3114 1150
rect 3048 1100 3114 1116
rect 3274 1150 3340 1166
rect 3274 1116 3290 1150
rect 3324 1116 3340 1150
rect 3274 1100 3340 1116
rect 3518 1150 3758 1166
rect 3518 1116 3621 1150
rect 3655 1116 3758 1150
rect 3066 472 3096 1100
rect 3292 472 3322 1100
rect 3518 682 3758 1116
rect 2092 246 2122 272
rect 2192 204 2222 272
rect 2292 204 2322 272
rect 2392 246 2422 272
rect 2630 246 2870 272
rect 3066 246 3096 272
rect 3292 246 3322 272
rect 3518 246 3758 272
rect 1890 138 2322 204
<< polycont >>
rect 2130 2272 2164 2306
rect 1906 1116 1940 1150
rect 2733 1116 2767 1150
rect 1906 973 1940 1007
rect 106 154 140 188
rect 3064 1116 3098 1150
rect 3290 1116 3324 1150
rect 3621 1116 3655 1150
<< xpolycontact >>
rect 254 1460 686 1598
rect 3754 1460 4186 1598
rect 254 1262 686 1400
rect 3754 1262 4186 1400
<< ppolyres >>
rect 686 1460 3754 1598
rect 686 1262 3754 1400
<< locali >>
rect 74 2367 90 2401
rect 4180 2367 4196 2401
rect 2130 2306 2164 2322
rect 2130 2256 2164 2272
rect 2223 2218 2257 2234
rect 2223 1670 2257 1742
rect 2455 2218 2489 2367
rect 2455 1726 2489 1742
rect 2687 2218 2721 2234
rect 2687 1726 2721 1742
rect 2919 2218 2953 2367
rect 2919 1726 2953 1742
rect 3151 2218 3185 2234
rect 3151 1670 3185 1742
rect 3383 2218 3417 2367
rect 3383 1726 3417 1742
rect 3615 2218 3649 2234
rect 3615 1726 3649 1742
rect 3847 2218 3881 2367
rect 3847 1726 3881 1742
rect 4079 2218 4113 2234
rect 4079 1670 4113 1742
rect 2223 1636 4079 1670
rect 254 1400 290 1460
rect 650 1400 686 1460
rect 1906 1150 1940 1166
rect 1906 1100 1940 1116
rect 2733 1150 2767 1166
rect 2733 1100 2767 1116
rect 3064 1150 3098 1166
rect 3064 1100 3098 1116
rect 3290 1150 3324 1166
rect 3290 1100 3324 1116
rect 3621 1150 3655 1166
rect 3621 1100 3655 1116
rect 1906 1007 1940 1023
rect 1906 957 1940 973
rect 2040 1020 2074 1036
rect 228 860 262 876
rect 106 188 140 204
rect 106 138 140 154
rect 228 77 262 284
rect 486 860 520 876
rect 486 268 520 284
rect 744 860 778 876
rect 744 77 778 284
rect 1002 860 1036 876
rect 1002 268 1036 284
rect 1260 860 1294 876
rect 1260 77 1294 284
rect 1518 860 1552 876
rect 1518 268 1552 284
rect 1776 860 1810 876
rect 1776 77 1810 284
rect 2040 268 2074 284
rect 2140 1020 2174 1036
rect 2140 268 2174 284
rect 2240 1020 2274 1036
rect 2240 268 2274 284
rect 2340 1020 2374 1036
rect 2340 268 2374 284
rect 2440 1020 2474 1036
rect 2440 268 2474 284
rect 2584 670 2618 686
rect 2584 77 2618 284
rect 2882 670 2916 686
rect 3472 670 3506 686
rect 2882 77 2916 284
rect 3020 460 3054 476
rect 3020 77 3054 284
rect 3108 460 3142 476
rect 3108 77 3142 284
rect 3246 460 3280 476
rect 3246 77 3280 284
rect 3334 460 3368 476
rect 3334 77 3368 284
rect 3472 77 3506 284
rect 3770 670 3804 686
rect 3770 77 3804 284
rect 74 43 90 77
rect 4180 43 4196 77
<< viali >>
rect 90 2367 4180 2401
rect 2130 2272 2164 2306
rect 2687 1770 2721 1844
rect 3615 1770 3649 1844
rect 4079 1636 4113 1670
rect 290 1460 650 1576
rect 4046 1482 4146 1576
rect 290 1400 650 1460
rect 290 1284 650 1400
rect 3846 1284 3946 1378
rect 1906 1116 1940 1150
rect 2733 1116 2767 1150
rect 3064 1116 3098 1150
rect 3290 1116 3324 1150
rect 3621 1116 3655 1150
rect 1906 973 1940 1007
rect 2040 962 2074 1018
rect 106 154 140 188
rect 486 312 520 386
rect 1002 312 1036 386
rect 1518 312 1552 386
rect 2140 312 2174 386
rect 2240 962 2274 1018
rect 2340 312 2374 386
rect 2440 962 2474 1018
rect 90 43 4180 77
<< metal1 >>
rect 0 2401 4270 2454
rect 0 2367 90 2401
rect 4180 2367 4270 2401
rect 0 2358 4270 2367
rect 290 1582 450 2358
rect 2121 2315 2173 2321
rect 2118 2266 2121 2312
rect 2173 2266 2176 2312
rect 2121 2257 2173 2263
rect 2681 1850 2727 1856
rect 3609 1850 3655 1856
rect 2681 1844 3922 1850
rect 2681 1770 2687 1844
rect 2721 1770 3615 1844
rect 3649 1770 3922 1844
rect 2681 1764 3922 1770
rect 2681 1758 2727 1764
rect 3609 1758 3655 1764
rect 278 1576 662 1582
rect 278 1284 290 1576
rect 650 1284 662 1576
rect 3870 1384 3922 1764
rect 4066 1670 4126 1676
rect 4066 1636 4079 1670
rect 4113 1636 4126 1670
rect 4066 1582 4126 1636
rect 4034 1576 4158 1582
rect 4034 1482 4046 1576
rect 4146 1482 4158 1576
rect 4034 1476 4158 1482
rect 278 1278 662 1284
rect 3834 1378 3958 1384
rect 3834 1284 3846 1378
rect 3946 1284 3958 1378
rect 3834 1278 3958 1284
rect 290 1272 450 1278
rect 1897 1159 1949 1165
rect 1894 1110 1897 1156
rect 2231 1159 2283 1165
rect 1949 1110 1952 1156
rect 1897 1101 1949 1107
rect 2724 1159 2776 1165
rect 2721 1110 2724 1156
rect 3055 1159 3107 1165
rect 2034 1022 2080 1030
rect 1897 1016 1949 1022
rect 1894 967 1897 1013
rect 2031 1018 2083 1022
rect 2031 1016 2040 1018
rect 2074 1016 2083 1018
rect 1949 967 1952 1013
rect 1897 958 1949 964
rect 2031 962 2040 964
rect 2074 962 2083 964
rect 2031 950 2083 962
rect 2231 1018 2283 1107
rect 2776 1110 2779 1156
rect 3052 1110 3055 1156
rect 2724 1101 2776 1107
rect 3107 1110 3110 1156
rect 3278 1150 3336 1156
rect 3278 1116 3290 1150
rect 3324 1116 3336 1150
rect 3278 1110 3336 1116
rect 3609 1150 3667 1156
rect 3609 1116 3621 1150
rect 3655 1116 3667 1150
rect 3609 1110 3667 1116
rect 3055 1101 3107 1107
rect 2434 1022 2480 1030
rect 2231 962 2240 1018
rect 2274 962 2283 1018
rect 2231 950 2283 962
rect 2431 1018 2483 1022
rect 2431 1016 2440 1018
rect 2474 1016 2483 1018
rect 2431 962 2440 964
rect 2474 962 2483 964
rect 2431 950 2483 962
rect 3281 1016 3333 1110
rect 3281 958 3333 964
rect 3612 1016 3664 1110
rect 3612 958 3664 964
rect 3870 1016 3922 1278
rect 4066 1159 4126 1476
rect 4066 1107 4070 1159
rect 4122 1107 4126 1159
rect 4066 1101 4126 1107
rect 3870 958 3922 964
rect 480 392 526 398
rect 996 392 1042 398
rect 1512 392 1558 398
rect 2134 392 2180 398
rect 2334 392 2380 398
rect 480 386 2380 392
rect 480 312 486 386
rect 520 312 1002 386
rect 1036 312 1518 386
rect 1552 312 2140 386
rect 2174 312 2340 386
rect 2374 312 2380 386
rect 480 306 2380 312
rect 480 300 526 306
rect 996 300 1042 306
rect 1512 300 1558 306
rect 2134 300 2180 306
rect 2334 300 2380 306
rect 97 197 149 203
rect 94 148 97 194
rect 149 148 152 194
rect 97 139 149 145
rect 0 77 4270 96
rect 0 43 90 77
rect 4180 43 4270 77
rect 0 0 4270 43
<< via1 >>
rect 2121 2306 2173 2315
rect 2121 2272 2130 2306
rect 2130 2272 2164 2306
rect 2164 2272 2173 2306
rect 2121 2263 2173 2272
rect 1897 1150 1949 1159
rect 1897 1116 1906 1150
rect 1906 1116 1940 1150
rect 1940 1116 1949 1150
rect 1897 1107 1949 1116
rect 2231 1107 2283 1159
rect 2724 1150 2776 1159
rect 2724 1116 2733 1150
rect 2733 1116 2767 1150
rect 2767 1116 2776 1150
rect 1897 1007 1949 1016
rect 1897 973 1906 1007
rect 1906 973 1940 1007
rect 1940 973 1949 1007
rect 1897 964 1949 973
rect 2031 964 2040 1016
rect 2040 964 2074 1016
rect 2074 964 2083 1016
rect 2724 1107 2776 1116
rect 3055 1150 3107 1159
rect 3055 1116 3064 1150
rect 3064 1116 3098 1150
rect 3098 1116 3107 1150
rect 3055 1107 3107 1116
rect 2431 964 2440 1016
rect 2440 964 2474 1016
rect 2474 964 2483 1016
rect 3281 964 3333 1016
rect 3612 964 3664 1016
rect 4070 1107 4122 1159
rect 3870 964 3922 1016
rect 97 188 149 197
rect 97 154 106 188
rect 106 154 140 188
rect 140 154 149 188
rect 97 145 149 154
<< metal2 >>
rect 0 2315 4270 2319
rect 0 2263 2121 2315
rect 2173 2263 4270 2315
rect 0 2259 4270 2263
rect 2931 1161 3005 1170
rect 2931 1159 2940 1161
rect 0 1107 1897 1159
rect 1949 1107 1955 1159
rect 2225 1107 2231 1159
rect 2283 1107 2724 1159
rect 2776 1107 2940 1159
rect 2931 1105 2940 1107
rect 2996 1159 3005 1161
rect 2996 1107 3055 1159
rect 3107 1107 4070 1159
rect 4122 1107 4270 1159
rect 2996 1105 3005 1107
rect 2931 1096 3005 1105
rect 3383 1018 3457 1027
rect 3383 1016 3392 1018
rect 0 964 1897 1016
rect 1949 964 1955 1016
rect 2025 964 2031 1016
rect 2083 964 2431 1016
rect 2483 964 3281 1016
rect 3333 964 3392 1016
rect 3383 962 3392 964
rect 3448 1016 3457 1018
rect 3448 964 3612 1016
rect 3664 964 3870 1016
rect 3922 964 4270 1016
rect 3448 962 3457 964
rect 3383 953 3457 962
rect 91 145 97 197
rect 149 145 155 197
rect 91 78 155 145
rect 0 18 4270 78
<< via2 >>
rect 2940 1105 2996 1161
rect 3392 962 3448 1018
<< metal3 >>
rect 2935 1161 3001 1213
rect 2935 1105 2940 1161
rect 2996 1105 3001 1161
rect 2935 1053 3001 1105
rect 3387 1018 3453 1070
rect 3387 962 3392 1018
rect 3448 962 3453 1018
rect 3387 910 3453 962
<< labels >>
rlabel metal2 0 1107 60 1159 0 INP
port 1 nsew signal input
rlabel metal2 0 964 60 1016 0 INN
port 2 nsew signal input
rlabel metal2 4210 1107 4270 1159 0 OUTP
port 3 nsew signal output
rlabel metal2 4210 964 4270 1016 0 OUTN
port 4 nsew signal output
rlabel metal2 0 2259 60 2319 0 VBP
port 5 nsew signal input
rlabel metal2 4210 18 4270 78 0 VCTRL
port 6 nsew signal input
rlabel metal1 0 2358 60 2454 0 VDD
port 7 nsew power bidirectional
rlabel metal1 0 0 60 96 0 VSS
port 8 nsew ground bidirectional
<< properties >>
string generator layout/leaves/dt_mcml.tcl
<< end >>
