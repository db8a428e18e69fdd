magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1176 -881 5184 1757
rect -1172 -1206 5178 -881
<< nwell >>
rect -38 261 4086 582
<< pwell >>
rect 0 0 4048 200
<< scnmos >>
rect 88 54 120 150
rect 184 54 216 150
rect 392 54 424 150
rect 488 54 520 150
rect 584 54 616 150
rect 680 54 712 150
rect 888 54 920 150
rect 984 54 1016 150
rect 1080 54 1112 150
rect 1176 54 1208 150
rect 1382 54 1414 150
rect 1474 54 1506 150
rect 1902 54 1934 150
rect 1994 54 2026 150
rect 2312 54 2344 150
rect 2408 54 2440 150
rect 2504 54 2536 150
rect 2600 54 2632 150
rect 2804 54 2844 150
rect 2900 54 2940 150
rect 2996 54 3036 150
rect 3092 54 3132 150
rect 3302 54 3334 150
rect 3394 54 3426 150
rect 3486 54 3518 150
rect 3578 54 3610 150
rect 3786 54 3818 150
rect 3886 54 3918 150
<< scpmoshvt >>
rect 84 379 124 497
rect 180 379 220 497
rect 388 379 428 497
rect 484 379 524 497
rect 580 379 620 497
rect 676 379 716 497
rect 884 379 924 497
rect 980 379 1020 497
rect 1076 379 1116 497
rect 1172 379 1212 497
rect 1382 379 1414 497
rect 1474 379 1506 497
rect 1902 379 1934 497
rect 1994 379 2026 497
rect 2308 379 2348 497
rect 2404 379 2444 497
rect 2500 379 2540 497
rect 2596 379 2636 497
rect 2808 379 2840 497
rect 2904 379 2936 497
rect 3000 379 3032 497
rect 3096 379 3128 497
rect 3302 379 3334 497
rect 3394 379 3426 497
rect 3486 379 3518 497
rect 3578 379 3610 497
rect 3780 379 3824 497
rect 3880 379 3924 497
<< ndiff >>
rect 27 119 88 150
rect 27 85 39 119
rect 73 85 88 119
rect 27 54 88 85
rect 120 119 184 150
rect 120 85 135 119
rect 169 85 184 119
rect 120 54 184 85
rect 216 119 277 150
rect 216 85 231 119
rect 265 85 277 119
rect 216 54 277 85
rect 331 119 392 150
rect 331 85 343 119
rect 377 85 392 119
rect 331 54 392 85
rect 424 119 488 150
rect 424 85 439 119
rect 473 85 488 119
rect 424 54 488 85
rect 520 119 584 150
rect 520 85 535 119
rect 569 85 584 119
rect 520 54 584 85
rect 616 119 680 150
rect 616 85 631 119
rect 665 85 680 119
rect 616 54 680 85
rect 712 119 773 150
rect 712 85 727 119
rect 761 85 773 119
rect 712 54 773 85
rect 827 119 888 150
rect 827 85 839 119
rect 873 85 888 119
rect 827 54 888 85
rect 920 119 984 150
rect 920 85 935 119
rect 969 85 984 119
rect 920 54 984 85
rect 1016 119 1080 150
rect 1016 85 1031 119
rect 1065 85 1080 119
rect 1016 54 1080 85
rect 1112 119 1176 150
rect 1112 85 1127 119
rect 1161 85 1176 119
rect 1112 54 1176 85
rect 1208 119 1269 150
rect 1208 85 1223 119
rect 1257 85 1269 119
rect 1208 54 1269 85
rect 1323 119 1382 150
rect 1323 85 1335 119
rect 1369 85 1382 119
rect 1323 54 1382 85
rect 1414 119 1474 150
rect 1414 85 1427 119
rect 1461 85 1474 119
rect 1414 54 1474 85
rect 1506 119 1565 150
rect 1506 85 1519 119
rect 1553 85 1565 119
rect 1506 54 1565 85
rect 1843 119 1902 150
rect 1843 85 1855 119
rect 1889 85 1902 119
rect 1843 54 1902 85
rect 1934 119 1994 150
rect 1934 85 1947 119
rect 1981 85 1994 119
rect 1934 54 1994 85
rect 2026 119 2085 150
rect 2026 85 2039 119
rect 2073 85 2085 119
rect 2026 54 2085 85
rect 2251 119 2312 150
rect 2251 85 2263 119
rect 2297 85 2312 119
rect 2251 54 2312 85
rect 2344 119 2408 150
rect 2344 85 2359 119
rect 2393 85 2408 119
rect 2344 54 2408 85
rect 2440 119 2504 150
rect 2440 85 2455 119
rect 2489 85 2504 119
rect 2440 54 2504 85
rect 2536 119 2600 150
rect 2536 85 2551 119
rect 2585 85 2600 119
rect 2536 54 2600 85
rect 2632 119 2693 150
rect 2632 85 2647 119
rect 2681 85 2693 119
rect 2632 54 2693 85
rect 2747 119 2804 150
rect 2747 85 2759 119
rect 2793 85 2804 119
rect 2747 54 2804 85
rect 2844 119 2900 150
rect 2844 85 2855 119
rect 2889 85 2900 119
rect 2844 54 2900 85
rect 2940 119 2996 150
rect 2940 85 2951 119
rect 2985 85 2996 119
rect 2940 54 2996 85
rect 3036 119 3092 150
rect 3036 85 3047 119
rect 3081 85 3092 119
rect 3036 54 3092 85
rect 3132 119 3189 150
rect 3132 85 3143 119
rect 3177 85 3189 119
rect 3132 54 3189 85
rect 3243 119 3302 150
rect 3243 85 3255 119
rect 3289 85 3302 119
rect 3243 54 3302 85
rect 3334 119 3394 150
rect 3334 85 3347 119
rect 3381 85 3394 119
rect 3334 54 3394 85
rect 3426 119 3486 150
rect 3426 85 3439 119
rect 3473 85 3486 119
rect 3426 54 3486 85
rect 3518 119 3578 150
rect 3518 85 3531 119
rect 3565 85 3578 119
rect 3518 54 3578 85
rect 3610 119 3669 150
rect 3610 85 3623 119
rect 3657 85 3669 119
rect 3610 54 3669 85
rect 3723 119 3786 150
rect 3723 85 3735 119
rect 3769 85 3786 119
rect 3723 54 3786 85
rect 3818 119 3886 150
rect 3818 85 3835 119
rect 3869 85 3886 119
rect 3818 54 3886 85
rect 3918 119 3981 150
rect 3918 85 3935 119
rect 3969 85 3981 119
rect 3918 54 3981 85
<< pdiff >>
rect 27 455 84 497
rect 27 421 39 455
rect 73 421 84 455
rect 27 379 84 421
rect 124 455 180 497
rect 124 421 135 455
rect 169 421 180 455
rect 124 379 180 421
rect 220 455 277 497
rect 220 421 231 455
rect 265 421 277 455
rect 220 379 277 421
rect 331 455 388 497
rect 331 421 343 455
rect 377 421 388 455
rect 331 379 388 421
rect 428 455 484 497
rect 428 421 439 455
rect 473 421 484 455
rect 428 379 484 421
rect 524 455 580 497
rect 524 421 535 455
rect 569 421 580 455
rect 524 379 580 421
rect 620 455 676 497
rect 620 421 631 455
rect 665 421 676 455
rect 620 379 676 421
rect 716 455 773 497
rect 716 421 727 455
rect 761 421 773 455
rect 716 379 773 421
rect 827 455 884 497
rect 827 421 839 455
rect 873 421 884 455
rect 827 379 884 421
rect 924 455 980 497
rect 924 421 935 455
rect 969 421 980 455
rect 924 379 980 421
rect 1020 455 1076 497
rect 1020 421 1031 455
rect 1065 421 1076 455
rect 1020 379 1076 421
rect 1116 455 1172 497
rect 1116 421 1127 455
rect 1161 421 1172 455
rect 1116 379 1172 421
rect 1212 455 1269 497
rect 1212 421 1223 455
rect 1257 421 1269 455
rect 1212 379 1269 421
rect 1323 455 1382 497
rect 1323 421 1335 455
rect 1369 421 1382 455
rect 1323 379 1382 421
rect 1414 455 1474 497
rect 1414 421 1427 455
rect 1461 421 1474 455
rect 1414 379 1474 421
rect 1506 455 1565 497
rect 1506 421 1519 455
rect 1553 421 1565 455
rect 1506 379 1565 421
rect 1843 455 1902 497
rect 1843 421 1855 455
rect 1889 421 1902 455
rect 1843 379 1902 421
rect 1934 455 1994 497
rect 1934 421 1947 455
rect 1981 421 1994 455
rect 1934 379 1994 421
rect 2026 455 2085 497
rect 2026 421 2039 455
rect 2073 421 2085 455
rect 2026 379 2085 421
rect 2251 455 2308 497
rect 2251 421 2263 455
rect 2297 421 2308 455
rect 2251 379 2308 421
rect 2348 455 2404 497
rect 2348 421 2359 455
rect 2393 421 2404 455
rect 2348 379 2404 421
rect 2444 455 2500 497
rect 2444 421 2455 455
rect 2489 421 2500 455
rect 2444 379 2500 421
rect 2540 455 2596 497
rect 2540 421 2551 455
rect 2585 421 2596 455
rect 2540 379 2596 421
rect 2636 455 2693 497
rect 2636 421 2647 455
rect 2681 421 2693 455
rect 2636 379 2693 421
rect 2747 455 2808 497
rect 2747 421 2759 455
rect 2793 421 2808 455
rect 2747 379 2808 421
rect 2840 455 2904 497
rect 2840 421 2855 455
rect 2889 421 2904 455
rect 2840 379 2904 421
rect 2936 455 3000 497
rect 2936 421 2951 455
rect 2985 421 3000 455
rect 2936 379 3000 421
rect 3032 455 3096 497
rect 3032 421 3047 455
rect 3081 421 3096 455
rect 3032 379 3096 421
rect 3128 455 3189 497
rect 3128 421 3143 455
rect 3177 421 3189 455
rect 3128 379 3189 421
rect 3243 455 3302 497
rect 3243 421 3255 455
rect 3289 421 3302 455
rect 3243 379 3302 421
rect 3334 455 3394 497
rect 3334 421 3347 455
rect 3381 421 3394 455
rect 3334 379 3394 421
rect 3426 455 3486 497
rect 3426 421 3439 455
rect 3473 421 3486 455
rect 3426 379 3486 421
rect 3518 455 3578 497
rect 3518 421 3531 455
rect 3565 421 3578 455
rect 3518 379 3578 421
rect 3610 455 3669 497
rect 3610 421 3623 455
rect 3657 421 3669 455
rect 3610 379 3669 421
rect 3723 455 3780 497
rect 3723 421 3735 455
rect 3769 421 3780 455
rect 3723 379 3780 421
rect 3824 455 3880 497
rect 3824 421 3835 455
rect 3869 421 3880 455
rect 3824 379 3880 421
rect 3924 455 3981 497
rect 3924 421 3935 455
rect 3969 421 3981 455
rect 3924 379 3981 421
<< ndiffc >>
rect 39 85 73 119
rect 135 85 169 119
rect 231 85 265 119
rect 343 85 377 119
rect 439 85 473 119
rect 535 85 569 119
rect 631 85 665 119
rect 727 85 761 119
rect 839 85 873 119
rect 935 85 969 119
rect 1031 85 1065 119
rect 1127 85 1161 119
rect 1223 85 1257 119
rect 1335 85 1369 119
rect 1427 85 1461 119
rect 1519 85 1553 119
rect 1855 85 1889 119
rect 1947 85 1981 119
rect 2039 85 2073 119
rect 2263 85 2297 119
rect 2359 85 2393 119
rect 2455 85 2489 119
rect 2551 85 2585 119
rect 2647 85 2681 119
rect 2759 85 2793 119
rect 2855 85 2889 119
rect 2951 85 2985 119
rect 3047 85 3081 119
rect 3143 85 3177 119
rect 3255 85 3289 119
rect 3347 85 3381 119
rect 3439 85 3473 119
rect 3531 85 3565 119
rect 3623 85 3657 119
rect 3735 85 3769 119
rect 3835 85 3869 119
rect 3935 85 3969 119
<< pdiffc >>
rect 39 421 73 455
rect 135 421 169 455
rect 231 421 265 455
rect 343 421 377 455
rect 439 421 473 455
rect 535 421 569 455
rect 631 421 665 455
rect 727 421 761 455
rect 839 421 873 455
rect 935 421 969 455
rect 1031 421 1065 455
rect 1127 421 1161 455
rect 1223 421 1257 455
rect 1335 421 1369 455
rect 1427 421 1461 455
rect 1519 421 1553 455
rect 1855 421 1889 455
rect 1947 421 1981 455
rect 2039 421 2073 455
rect 2263 421 2297 455
rect 2359 421 2393 455
rect 2455 421 2489 455
rect 2551 421 2585 455
rect 2647 421 2681 455
rect 2759 421 2793 455
rect 2855 421 2889 455
rect 2951 421 2985 455
rect 3047 421 3081 455
rect 3143 421 3177 455
rect 3255 421 3289 455
rect 3347 421 3381 455
rect 3439 421 3473 455
rect 3531 421 3565 455
rect 3623 421 3657 455
rect 3735 421 3769 455
rect 3835 421 3869 455
rect 3935 421 3969 455
<< poly >>
rect 84 497 124 523
rect 180 497 220 523
rect 388 497 428 523
rect 484 497 524 523
rect 580 497 620 523
rect 676 497 716 523
rect 884 497 924 523
rect 980 497 1020 523
rect 1076 497 1116 523
rect 1172 497 1212 523
rect 1382 497 1414 523
rect 1474 497 1506 523
rect 1902 497 1934 523
rect 1994 497 2026 523
rect 2308 497 2348 523
rect 2404 497 2444 523
rect 2500 497 2540 523
rect 2596 497 2636 523
rect 2808 497 2840 523
rect 2904 497 2936 523
rect 3000 497 3032 523
rect 3096 497 3128 523
rect 3302 497 3334 523
rect 3394 497 3426 523
rect 3486 497 3518 523
rect 3578 497 3610 523
rect 3780 497 3824 523
rect 3880 497 3924 523
rect 84 232 124 379
rect 180 232 220 379
rect 388 232 428 379
rect 484 232 524 379
rect 84 222 281 232
rect 84 188 231 222
rect 265 188 281 222
rect 84 178 281 188
rect 327 222 524 232
rect 327 188 343 222
rect 377 188 524 222
rect 327 178 524 188
rect 84 176 124 178
rect 180 176 220 178
rect 388 176 428 178
rect 484 176 524 178
rect 580 281 620 379
rect 676 281 716 379
rect 884 281 924 379
rect 980 281 1020 379
rect 1076 342 1116 379
rect 1172 342 1212 379
rect 1382 342 1414 379
rect 1474 342 1506 379
rect 1585 342 1639 348
rect 1902 342 1934 379
rect 1994 342 2026 379
rect 2178 342 2232 348
rect 2308 342 2348 379
rect 2404 342 2444 379
rect 1076 332 1639 342
rect 1076 298 1595 332
rect 1629 298 1639 332
rect 1076 288 1639 298
rect 1585 282 1639 288
rect 1689 332 2444 342
rect 1689 298 2188 332
rect 2222 298 2444 332
rect 1689 288 2444 298
rect 2500 316 2540 379
rect 2596 316 2636 379
rect 2808 353 2840 379
rect 2904 353 2936 379
rect 3000 353 3032 379
rect 3096 353 3128 379
rect 2804 316 2844 353
rect 2900 322 2940 353
rect 2893 316 2947 322
rect 2500 306 2947 316
rect 580 271 1020 281
rect 580 237 935 271
rect 969 237 1020 271
rect 580 227 1020 237
rect 1689 232 1719 288
rect 2178 282 2232 288
rect 2500 272 2903 306
rect 2937 272 2947 306
rect 2500 262 2947 272
rect 580 176 620 227
rect 676 176 716 227
rect 884 176 924 227
rect 980 176 1020 227
rect 1076 178 1719 232
rect 1769 232 1823 238
rect 2178 232 2232 238
rect 1769 222 2444 232
rect 1769 188 1779 222
rect 1813 188 2188 222
rect 2222 188 2444 222
rect 1769 178 2444 188
rect 1076 176 1116 178
rect 1172 176 1212 178
rect 88 150 120 176
rect 184 150 216 176
rect 392 150 424 176
rect 488 150 520 176
rect 584 150 616 176
rect 680 150 712 176
rect 888 150 920 176
rect 984 150 1016 176
rect 1080 150 1112 176
rect 1176 150 1208 176
rect 1382 150 1414 178
rect 1474 150 1506 178
rect 1769 172 1823 178
rect 1902 150 1934 178
rect 1994 150 2026 178
rect 2178 172 2232 178
rect 2308 176 2348 178
rect 2404 176 2444 178
rect 2500 176 2540 262
rect 2596 176 2636 262
rect 2312 150 2344 176
rect 2408 150 2440 176
rect 2504 150 2536 176
rect 2600 150 2632 176
rect 2804 150 2844 262
rect 2893 256 2947 262
rect 2900 150 2940 256
rect 2996 238 3036 353
rect 2991 232 3045 238
rect 3092 232 3132 353
rect 3302 232 3334 379
rect 3394 232 3426 379
rect 2991 222 3426 232
rect 2991 188 3001 222
rect 3035 188 3426 222
rect 2991 178 3426 188
rect 2991 172 3045 178
rect 2996 150 3036 172
rect 3092 150 3132 178
rect 3302 150 3334 178
rect 3394 150 3426 178
rect 3486 307 3518 379
rect 3578 307 3610 379
rect 3780 342 3824 379
rect 3880 342 3924 379
rect 3486 297 3610 307
rect 3486 263 3531 297
rect 3565 263 3610 297
rect 3719 332 3924 342
rect 3719 298 3735 332
rect 3769 298 3924 332
rect 3719 288 3924 298
rect 3486 253 3610 263
rect 3486 150 3518 253
rect 3578 150 3610 253
rect 3780 222 3985 232
rect 3780 188 3935 222
rect 3969 188 3985 222
rect 3780 178 3985 188
rect 3780 176 3824 178
rect 3880 176 3924 178
rect 3786 150 3818 176
rect 3886 150 3918 176
rect 88 28 120 54
rect 184 28 216 54
rect 392 28 424 54
rect 488 28 520 54
rect 584 28 616 54
rect 680 28 712 54
rect 888 28 920 54
rect 984 28 1016 54
rect 1080 28 1112 54
rect 1176 28 1208 54
rect 1382 28 1414 54
rect 1474 28 1506 54
rect 1902 28 1934 54
rect 1994 28 2026 54
rect 2312 28 2344 54
rect 2408 28 2440 54
rect 2504 28 2536 54
rect 2600 28 2632 54
rect 2804 28 2844 54
rect 2900 28 2940 54
rect 2996 28 3036 54
rect 3092 28 3132 54
rect 3302 28 3334 54
rect 3394 28 3426 54
rect 3486 28 3518 54
rect 3578 28 3610 54
rect 3786 28 3818 54
rect 3886 28 3918 54
<< polycont >>
rect 231 188 265 222
rect 343 188 377 222
rect 1595 298 1629 332
rect 2188 298 2222 332
rect 935 237 969 271
rect 2903 272 2937 306
rect 1779 188 1813 222
rect 2188 188 2222 222
rect 3001 188 3035 222
rect 3531 263 3565 297
rect 3735 298 3769 332
rect 3935 188 3969 222
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2881 561
rect 2915 527 2973 561
rect 3007 527 3065 561
rect 3099 527 3157 561
rect 3191 527 3249 561
rect 3283 527 3341 561
rect 3375 527 3433 561
rect 3467 527 3525 561
rect 3559 527 3617 561
rect 3651 527 3709 561
rect 3743 527 3801 561
rect 3835 527 3893 561
rect 3927 527 3985 561
rect 4019 527 4048 561
rect 39 455 73 527
rect 39 405 73 421
rect 135 455 169 471
rect 39 119 73 135
rect 39 17 73 85
rect 135 119 169 421
rect 231 455 265 527
rect 231 405 265 421
rect 343 455 377 527
rect 343 405 377 421
rect 439 455 473 471
rect 439 323 473 421
rect 535 455 569 527
rect 535 405 569 421
rect 631 455 665 471
rect 215 188 231 222
rect 265 188 281 222
rect 327 188 343 222
rect 377 188 393 222
rect 439 221 523 323
rect 631 255 665 421
rect 727 455 761 527
rect 727 405 761 421
rect 839 455 873 471
rect 839 371 873 421
rect 935 455 969 527
rect 935 405 969 421
rect 1031 455 1065 471
rect 1031 371 1065 421
rect 1127 462 1161 471
rect 1127 405 1161 421
rect 1223 455 1257 471
rect 1223 371 1257 421
rect 839 337 1257 371
rect 1335 455 1369 471
rect 1335 391 1369 421
rect 1427 455 1461 471
rect 1427 323 1461 421
rect 1519 455 1553 471
rect 1519 391 1553 421
rect 1855 455 1889 471
rect 1855 391 1889 421
rect 1595 332 1629 348
rect 1409 271 1535 323
rect 919 237 935 271
rect 969 237 1535 271
rect 135 69 169 85
rect 231 119 265 135
rect 231 17 265 85
rect 343 119 377 135
rect 343 17 377 85
rect 439 119 473 221
rect 439 69 473 85
rect 535 119 569 135
rect 535 17 569 85
rect 631 119 665 221
rect 839 169 1257 203
rect 631 69 665 85
rect 727 119 761 135
rect 727 17 761 85
rect 839 119 873 169
rect 839 69 873 85
rect 935 119 969 135
rect 935 17 969 85
rect 1031 119 1065 169
rect 1031 69 1065 85
rect 1127 119 1161 135
rect 1127 69 1161 82
rect 1223 119 1257 169
rect 1223 69 1257 85
rect 1335 119 1369 153
rect 1335 69 1369 85
rect 1427 119 1461 237
rect 1595 222 1629 298
rect 1779 222 1813 238
rect 1595 188 1779 222
rect 1427 69 1461 85
rect 1779 172 1813 188
rect 1855 187 1889 357
rect 1519 119 1553 153
rect 1519 69 1553 85
rect 1855 119 1889 153
rect 1855 69 1889 85
rect 1947 455 1981 471
rect 1947 255 1981 421
rect 1947 119 1981 221
rect 1947 69 1981 85
rect 2039 455 2073 471
rect 2039 391 2073 421
rect 2039 187 2073 357
rect 2263 455 2297 471
rect 2263 371 2297 421
rect 2359 462 2393 471
rect 2359 405 2393 421
rect 2455 455 2489 471
rect 2455 371 2489 421
rect 2551 455 2585 527
rect 2551 405 2585 421
rect 2647 455 2681 471
rect 2647 371 2681 421
rect 2759 462 2793 471
rect 2759 405 2793 421
rect 2855 455 2889 471
rect 2855 390 2889 421
rect 2951 462 2985 471
rect 2951 405 2985 421
rect 3047 455 3081 471
rect 2188 332 2222 348
rect 2263 337 2681 371
rect 2833 356 2889 390
rect 2833 323 2867 356
rect 3047 323 3081 421
rect 3143 462 3177 471
rect 3143 405 3177 421
rect 3255 455 3289 471
rect 3255 371 3289 421
rect 3347 462 3381 471
rect 3347 405 3381 421
rect 3439 455 3473 471
rect 3439 371 3473 421
rect 3531 455 3565 527
rect 3531 405 3565 421
rect 3623 455 3657 471
rect 3623 371 3657 421
rect 3735 455 3769 527
rect 3735 405 3769 421
rect 3835 462 3869 471
rect 3255 337 3657 371
rect 3835 332 3869 421
rect 3935 455 3969 527
rect 3935 405 3969 421
rect 2188 282 2222 298
rect 2188 222 2222 238
rect 2789 222 2867 323
rect 2903 306 2937 322
rect 2973 306 3099 323
rect 2937 297 3105 306
rect 3719 298 3735 332
rect 3769 298 3785 332
rect 3835 298 3969 332
rect 2937 272 3531 297
rect 2903 256 2937 272
rect 3071 263 3531 272
rect 3565 263 3581 297
rect 3001 222 3035 238
rect 2789 221 3001 222
rect 2188 172 2222 188
rect 2039 119 2073 153
rect 2039 69 2073 85
rect 2263 169 2681 203
rect 2833 188 3001 221
rect 2263 119 2297 169
rect 2263 69 2297 85
rect 2359 119 2393 135
rect 2359 69 2393 82
rect 2455 119 2489 169
rect 2455 69 2489 85
rect 2551 119 2585 135
rect 2551 17 2585 85
rect 2647 119 2681 169
rect 2647 69 2681 85
rect 2759 119 2793 135
rect 2759 69 2793 82
rect 2855 119 2889 188
rect 3001 172 3035 188
rect 3071 135 3105 263
rect 3735 222 3769 298
rect 3935 222 3969 298
rect 3255 169 3657 203
rect 3735 188 3869 222
rect 3919 188 3935 222
rect 3969 188 3985 222
rect 2855 69 2889 85
rect 2951 119 2985 135
rect 2951 69 2985 82
rect 3047 119 3105 135
rect 3081 85 3105 119
rect 3047 69 3105 85
rect 3143 119 3177 135
rect 3143 69 3177 82
rect 3255 119 3289 169
rect 3255 69 3289 85
rect 3347 119 3381 135
rect 3347 17 3381 85
rect 3439 119 3473 169
rect 3439 69 3473 85
rect 3531 119 3565 135
rect 3531 69 3565 82
rect 3623 119 3657 169
rect 3623 69 3657 85
rect 3735 119 3769 135
rect 3735 17 3769 85
rect 3835 119 3869 188
rect 3835 69 3869 82
rect 3935 119 3969 135
rect 3935 17 3969 85
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3157 17
rect 3191 -17 3249 17
rect 3283 -17 3341 17
rect 3375 -17 3433 17
rect 3467 -17 3525 17
rect 3559 -17 3617 17
rect 3651 -17 3709 17
rect 3743 -17 3801 17
rect 3835 -17 3893 17
rect 3927 -17 3985 17
rect 4019 -17 4048 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 1685 527 1719 561
rect 1777 527 1811 561
rect 1869 527 1903 561
rect 1961 527 1995 561
rect 2053 527 2087 561
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 2329 527 2363 561
rect 2421 527 2455 561
rect 2513 527 2547 561
rect 2605 527 2639 561
rect 2697 527 2731 561
rect 2789 527 2823 561
rect 2881 527 2915 561
rect 2973 527 3007 561
rect 3065 527 3099 561
rect 3157 527 3191 561
rect 3249 527 3283 561
rect 3341 527 3375 561
rect 3433 527 3467 561
rect 3525 527 3559 561
rect 3617 527 3651 561
rect 3709 527 3743 561
rect 3801 527 3835 561
rect 3893 527 3927 561
rect 3985 527 4019 561
rect 231 188 265 222
rect 343 188 377 222
rect 1127 455 1161 462
rect 1127 428 1161 455
rect 1335 357 1369 391
rect 1519 357 1553 391
rect 1855 357 1889 391
rect 631 221 665 255
rect 1127 85 1161 116
rect 1127 82 1161 85
rect 1335 153 1369 187
rect 1519 153 1553 187
rect 1855 153 1889 187
rect 1947 221 1981 255
rect 2039 357 2073 391
rect 2359 455 2393 462
rect 2359 428 2393 455
rect 2759 455 2793 462
rect 2759 428 2793 455
rect 2951 455 2985 462
rect 2951 428 2985 455
rect 2188 298 2222 332
rect 3143 455 3177 462
rect 3143 428 3177 455
rect 3347 455 3381 462
rect 3347 428 3381 455
rect 3835 455 3869 462
rect 3835 428 3869 455
rect 2039 153 2073 187
rect 2188 188 2222 222
rect 3735 298 3769 332
rect 2359 85 2393 116
rect 2359 82 2393 85
rect 2759 85 2793 116
rect 2759 82 2793 85
rect 3935 188 3969 203
rect 2951 85 2985 116
rect 2951 82 2985 85
rect 3143 85 3177 116
rect 3143 82 3177 85
rect 3531 85 3565 116
rect 3531 82 3565 85
rect 3935 169 3969 188
rect 3835 85 3869 116
rect 3835 82 3869 85
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 2421 -17 2455 17
rect 2513 -17 2547 17
rect 2605 -17 2639 17
rect 2697 -17 2731 17
rect 2789 -17 2823 17
rect 2881 -17 2915 17
rect 2973 -17 3007 17
rect 3065 -17 3099 17
rect 3157 -17 3191 17
rect 3249 -17 3283 17
rect 3341 -17 3375 17
rect 3433 -17 3467 17
rect 3525 -17 3559 17
rect 3617 -17 3651 17
rect 3709 -17 3743 17
rect 3801 -17 3835 17
rect 3893 -17 3927 17
rect 3985 -17 4019 17
<< metal1 >>
rect 0 561 4048 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2881 561
rect 2915 527 2973 561
rect 3007 527 3065 561
rect 3099 527 3157 561
rect 3191 527 3249 561
rect 3283 527 3341 561
rect 3375 527 3433 561
rect 3467 527 3525 561
rect 3559 527 3617 561
rect 3651 527 3709 561
rect 3743 527 3801 561
rect 3835 527 3893 561
rect 3927 527 3985 561
rect 4019 527 4048 561
rect 0 496 4048 527
rect 1115 462 1173 468
rect 1115 428 1127 462
rect 1161 459 1173 462
rect 2347 462 2405 468
rect 2347 459 2359 462
rect 1161 431 2359 459
rect 1161 428 1173 431
rect 1115 422 1173 428
rect 1323 391 1381 397
rect 1323 357 1335 391
rect 1369 388 1381 391
rect 1507 391 1565 397
rect 1507 388 1519 391
rect 1369 360 1519 388
rect 1369 357 1381 360
rect 1323 351 1381 357
rect 1507 357 1519 360
rect 1553 388 1565 391
rect 1843 391 1901 397
rect 1843 388 1855 391
rect 1553 360 1855 388
rect 1553 357 1565 360
rect 1507 351 1565 357
rect 1843 357 1855 360
rect 1889 388 1901 391
rect 2027 391 2085 397
rect 2027 388 2039 391
rect 1889 360 2039 388
rect 1889 357 1901 360
rect 1843 351 1901 357
rect 2027 357 2039 360
rect 2073 357 2085 391
rect 2027 351 2085 357
rect 619 255 677 261
rect 219 222 277 228
rect 219 188 231 222
rect 265 188 277 222
rect 219 182 277 188
rect 331 222 389 228
rect 331 188 343 222
rect 377 188 389 222
rect 619 221 631 255
rect 665 252 677 255
rect 1935 255 1993 261
rect 1935 252 1947 255
rect 665 224 1947 252
rect 665 221 677 224
rect 619 215 677 221
rect 1935 221 1947 224
rect 1981 221 1993 255
rect 1935 215 1993 221
rect 331 184 389 188
rect 1323 187 1381 193
rect 1323 184 1335 187
rect 331 182 1335 184
rect 234 113 262 182
rect 346 156 1335 182
rect 1323 153 1335 156
rect 1369 184 1381 187
rect 1507 187 1565 193
rect 1507 184 1519 187
rect 1369 156 1519 184
rect 1369 153 1381 156
rect 1323 147 1381 153
rect 1507 153 1519 156
rect 1553 184 1565 187
rect 1843 187 1901 193
rect 1843 184 1855 187
rect 1553 156 1855 184
rect 1553 153 1565 156
rect 1507 147 1565 153
rect 1843 153 1855 156
rect 1889 184 1901 187
rect 2027 187 2085 193
rect 2027 184 2039 187
rect 1889 156 2039 184
rect 1889 153 1901 156
rect 1843 147 1901 153
rect 2027 153 2039 156
rect 2073 153 2085 187
rect 2027 147 2085 153
rect 1115 116 1173 122
rect 1115 113 1127 116
rect 234 85 1127 113
rect 1115 82 1127 85
rect 1161 113 1173 116
rect 2116 113 2144 431
rect 2347 428 2359 431
rect 2393 428 2405 462
rect 2347 422 2405 428
rect 2747 462 2805 468
rect 2747 428 2759 462
rect 2793 459 2805 462
rect 2939 462 2997 468
rect 2939 459 2951 462
rect 2793 431 2951 459
rect 2793 428 2805 431
rect 2747 422 2805 428
rect 2939 428 2951 431
rect 2985 459 2997 462
rect 3131 462 3189 468
rect 3131 459 3143 462
rect 2985 431 3143 459
rect 2985 428 2997 431
rect 2939 422 2997 428
rect 3131 428 3143 431
rect 3177 459 3189 462
rect 3335 462 3393 468
rect 3177 431 3250 459
rect 3177 428 3189 431
rect 3131 422 3189 428
rect 2762 388 2790 422
rect 2176 360 2790 388
rect 2176 332 2234 360
rect 2176 298 2188 332
rect 2222 298 2234 332
rect 2176 292 2234 298
rect 3222 320 3250 431
rect 3335 428 3347 462
rect 3381 459 3393 462
rect 3823 462 3881 468
rect 3823 459 3835 462
rect 3381 431 3835 459
rect 3381 428 3393 431
rect 3335 422 3393 428
rect 3823 428 3835 431
rect 3869 428 3881 462
rect 3823 422 3881 428
rect 3723 332 3781 338
rect 3723 320 3735 332
rect 3222 298 3735 320
rect 3769 298 3781 332
rect 3222 292 3781 298
rect 2176 222 2234 228
rect 2176 188 2188 222
rect 2222 188 2234 222
rect 2176 184 2234 188
rect 3923 203 3981 209
rect 3923 184 3935 203
rect 2176 182 2790 184
rect 2191 156 2790 182
rect 2762 122 2790 156
rect 3222 169 3935 184
rect 3969 169 3981 203
rect 3222 163 3981 169
rect 3222 156 3952 163
rect 2347 116 2405 122
rect 2347 113 2359 116
rect 1161 85 2359 113
rect 1161 82 1173 85
rect 1115 76 1173 82
rect 2347 82 2359 85
rect 2393 82 2405 116
rect 2347 76 2405 82
rect 2747 116 2805 122
rect 2747 82 2759 116
rect 2793 113 2805 116
rect 2939 116 2997 122
rect 2939 113 2951 116
rect 2793 85 2951 113
rect 2793 82 2805 85
rect 2747 76 2805 82
rect 2939 82 2951 85
rect 2985 113 2997 116
rect 3131 116 3189 122
rect 3131 113 3143 116
rect 2985 85 3143 113
rect 2985 82 2997 85
rect 2939 76 2997 82
rect 3131 82 3143 85
rect 3177 113 3189 116
rect 3222 113 3250 156
rect 3177 85 3250 113
rect 3519 116 3577 122
rect 3177 82 3189 85
rect 3131 76 3189 82
rect 3519 82 3531 116
rect 3565 113 3577 116
rect 3823 116 3881 122
rect 3823 113 3835 116
rect 3565 85 3835 113
rect 3565 82 3577 85
rect 3519 76 3577 82
rect 3823 82 3835 85
rect 3869 82 3881 116
rect 3823 76 3881 82
rect 0 17 4048 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3157 17
rect 3191 -17 3249 17
rect 3283 -17 3341 17
rect 3375 -17 3433 17
rect 3467 -17 3525 17
rect 3559 -17 3617 17
rect 3651 -17 3709 17
rect 3743 -17 3801 17
rect 3835 -17 3893 17
rect 3927 -17 3985 17
rect 4019 -17 4048 17
rect 0 -48 4048 -17
<< labels >>
rlabel locali 2986 302 2994 310 0 A
port 1 nsew signal input
rlabel locali 2802 234 2810 242 0 B
port 2 nsew signal input
rlabel locali 1422 302 1430 310 0 CIN
port 3 nsew signal input
rlabel metal1 0 -48 4048 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel metal1 0 496 4048 592 0 VPWR
port 7 nsew power bidirectional abutment
rlabel pwell 4 132 24 152 0 VNB
port 5 nsew ground bidirectional
rlabel nwell 4 280 24 300 0 VPB
port 6 nsew power bidirectional
rlabel locali 135 302 142 310 0 COUT
port 8 nsew signal output
rlabel locali 502 302 510 310 0 SUM
port 9 nsew signal output
<< properties >>
string GENERATOR make build/mag/sulk_fa_hyb_1.mag
string FIXED_BBOX 0 0 4048 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 4048 203
string MASKHINTS_PSDM 0 271 4048 582
string MASKHINTS_HVTP 0 250 4048 544
string MASKHINTS_NPC 0 195 4048 269 211 168 397 269 915 195 989 291 1575 195 1649 352 1759 168 1833 269 2168 168 2242 352 2883 168 3055 326 3511 195 3585 317 3715 195 3789 352 3915 168 3989 269
<< end >>
