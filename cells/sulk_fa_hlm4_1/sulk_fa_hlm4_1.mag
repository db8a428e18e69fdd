magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1174 -881 5672 1757
rect -1174 -1206 5666 -881
<< nwell >>
rect -38 261 4546 582
<< pwell >>
rect 0 0 4508 200
<< scnmos >>
rect 86 54 118 150
rect 178 54 210 150
rect 270 54 302 150
rect 362 54 394 150
rect 568 54 600 150
rect 664 54 696 150
rect 872 54 904 150
rect 968 54 1000 150
rect 1246 54 1278 150
rect 1338 54 1370 150
rect 1616 54 1648 150
rect 1712 54 1744 150
rect 1920 54 1952 150
rect 2016 54 2048 150
rect 2222 54 2254 150
rect 2314 54 2346 150
rect 2518 54 2550 150
rect 2610 54 2642 150
rect 2702 54 2734 150
rect 2794 54 2826 150
rect 2998 54 3030 150
rect 3090 54 3122 150
rect 3292 54 3332 150
rect 3388 54 3428 150
rect 3484 54 3524 150
rect 3580 54 3620 150
rect 3790 54 3822 150
rect 3882 54 3914 150
rect 3974 54 4006 150
rect 4066 54 4098 150
rect 4274 54 4306 150
rect 4374 54 4406 150
<< scpmoshvt >>
rect 86 379 118 497
rect 178 379 210 497
rect 270 379 302 497
rect 362 379 394 497
rect 564 379 604 497
rect 660 379 700 497
rect 868 379 908 497
rect 964 379 1004 497
rect 1246 379 1278 497
rect 1338 379 1370 497
rect 1612 379 1652 497
rect 1708 379 1748 497
rect 1916 379 1956 497
rect 2012 379 2052 497
rect 2222 379 2254 497
rect 2314 379 2346 497
rect 2518 379 2550 497
rect 2610 379 2642 497
rect 2702 379 2734 497
rect 2794 379 2826 497
rect 2998 379 3030 497
rect 3090 379 3122 497
rect 3296 379 3328 497
rect 3392 379 3424 497
rect 3488 379 3520 497
rect 3584 379 3616 497
rect 3790 379 3822 497
rect 3882 379 3914 497
rect 3974 379 4006 497
rect 4066 379 4098 497
rect 4268 379 4312 497
rect 4368 379 4412 497
<< ndiff >>
rect 27 119 86 150
rect 27 85 39 119
rect 73 85 86 119
rect 27 54 86 85
rect 118 119 178 150
rect 118 85 131 119
rect 165 85 178 119
rect 118 54 178 85
rect 210 119 270 150
rect 210 85 223 119
rect 257 85 270 119
rect 210 54 270 85
rect 302 119 362 150
rect 302 85 315 119
rect 349 85 362 119
rect 302 54 362 85
rect 394 119 453 150
rect 394 85 407 119
rect 441 85 453 119
rect 394 54 453 85
rect 507 119 568 150
rect 507 85 519 119
rect 553 85 568 119
rect 507 54 568 85
rect 600 119 664 150
rect 600 85 615 119
rect 649 85 664 119
rect 600 54 664 85
rect 696 119 757 150
rect 696 85 711 119
rect 745 85 757 119
rect 696 54 757 85
rect 811 119 872 150
rect 811 85 823 119
rect 857 85 872 119
rect 811 54 872 85
rect 904 119 968 150
rect 904 85 919 119
rect 953 85 968 119
rect 904 54 968 85
rect 1000 119 1061 150
rect 1000 85 1015 119
rect 1049 85 1061 119
rect 1000 54 1061 85
rect 1187 119 1246 150
rect 1187 85 1199 119
rect 1233 85 1246 119
rect 1187 54 1246 85
rect 1278 119 1338 150
rect 1278 85 1291 119
rect 1325 85 1338 119
rect 1278 54 1338 85
rect 1370 119 1429 150
rect 1370 85 1383 119
rect 1417 85 1429 119
rect 1370 54 1429 85
rect 1555 119 1616 150
rect 1555 85 1567 119
rect 1601 85 1616 119
rect 1555 54 1616 85
rect 1648 119 1712 150
rect 1648 85 1663 119
rect 1697 85 1712 119
rect 1648 54 1712 85
rect 1744 119 1805 150
rect 1744 85 1759 119
rect 1793 85 1805 119
rect 1744 54 1805 85
rect 1859 119 1920 150
rect 1859 85 1871 119
rect 1905 85 1920 119
rect 1859 54 1920 85
rect 1952 119 2016 150
rect 1952 85 1967 119
rect 2001 85 2016 119
rect 1952 54 2016 85
rect 2048 119 2109 150
rect 2048 85 2063 119
rect 2097 85 2109 119
rect 2048 54 2109 85
rect 2163 119 2222 150
rect 2163 85 2175 119
rect 2209 85 2222 119
rect 2163 54 2222 85
rect 2254 119 2314 150
rect 2254 85 2267 119
rect 2301 85 2314 119
rect 2254 54 2314 85
rect 2346 119 2405 150
rect 2346 85 2359 119
rect 2393 85 2405 119
rect 2346 54 2405 85
rect 2459 119 2518 150
rect 2459 85 2471 119
rect 2505 85 2518 119
rect 2459 54 2518 85
rect 2550 119 2610 150
rect 2550 85 2563 119
rect 2597 85 2610 119
rect 2550 54 2610 85
rect 2642 119 2702 150
rect 2642 85 2655 119
rect 2689 85 2702 119
rect 2642 54 2702 85
rect 2734 119 2794 150
rect 2734 85 2747 119
rect 2781 85 2794 119
rect 2734 54 2794 85
rect 2826 119 2885 150
rect 2826 85 2839 119
rect 2873 85 2885 119
rect 2826 54 2885 85
rect 2939 119 2998 150
rect 2939 85 2951 119
rect 2985 85 2998 119
rect 2939 54 2998 85
rect 3030 119 3090 150
rect 3030 85 3043 119
rect 3077 85 3090 119
rect 3030 54 3090 85
rect 3122 119 3181 150
rect 3122 85 3135 119
rect 3169 85 3181 119
rect 3122 54 3181 85
rect 3235 119 3292 150
rect 3235 85 3247 119
rect 3281 85 3292 119
rect 3235 54 3292 85
rect 3332 119 3388 150
rect 3332 85 3343 119
rect 3377 85 3388 119
rect 3332 54 3388 85
rect 3428 119 3484 150
rect 3428 85 3439 119
rect 3473 85 3484 119
rect 3428 54 3484 85
rect 3524 119 3580 150
rect 3524 85 3535 119
rect 3569 85 3580 119
rect 3524 54 3580 85
rect 3620 119 3677 150
rect 3620 85 3631 119
rect 3665 85 3677 119
rect 3620 54 3677 85
rect 3731 119 3790 150
rect 3731 85 3743 119
rect 3777 85 3790 119
rect 3731 54 3790 85
rect 3822 119 3882 150
rect 3822 85 3835 119
rect 3869 85 3882 119
rect 3822 54 3882 85
rect 3914 119 3974 150
rect 3914 85 3927 119
rect 3961 85 3974 119
rect 3914 54 3974 85
rect 4006 119 4066 150
rect 4006 85 4019 119
rect 4053 85 4066 119
rect 4006 54 4066 85
rect 4098 119 4157 150
rect 4098 85 4111 119
rect 4145 85 4157 119
rect 4098 54 4157 85
rect 4211 119 4274 150
rect 4211 85 4223 119
rect 4257 85 4274 119
rect 4211 54 4274 85
rect 4306 119 4374 150
rect 4306 85 4323 119
rect 4357 85 4374 119
rect 4306 54 4374 85
rect 4406 119 4469 150
rect 4406 85 4423 119
rect 4457 85 4469 119
rect 4406 54 4469 85
<< pdiff >>
rect 27 455 86 497
rect 27 421 39 455
rect 73 421 86 455
rect 27 379 86 421
rect 118 455 178 497
rect 118 421 131 455
rect 165 421 178 455
rect 118 379 178 421
rect 210 455 270 497
rect 210 421 223 455
rect 257 421 270 455
rect 210 379 270 421
rect 302 455 362 497
rect 302 421 315 455
rect 349 421 362 455
rect 302 379 362 421
rect 394 455 453 497
rect 394 421 407 455
rect 441 421 453 455
rect 394 379 453 421
rect 507 455 564 497
rect 507 421 519 455
rect 553 421 564 455
rect 507 379 564 421
rect 604 455 660 497
rect 604 421 615 455
rect 649 421 660 455
rect 604 379 660 421
rect 700 455 757 497
rect 700 421 711 455
rect 745 421 757 455
rect 700 379 757 421
rect 811 455 868 497
rect 811 421 823 455
rect 857 421 868 455
rect 811 379 868 421
rect 908 455 964 497
rect 908 421 919 455
rect 953 421 964 455
rect 908 379 964 421
rect 1004 455 1061 497
rect 1004 421 1015 455
rect 1049 421 1061 455
rect 1004 379 1061 421
rect 1187 455 1246 497
rect 1187 421 1199 455
rect 1233 421 1246 455
rect 1187 379 1246 421
rect 1278 455 1338 497
rect 1278 421 1291 455
rect 1325 421 1338 455
rect 1278 379 1338 421
rect 1370 455 1429 497
rect 1370 421 1383 455
rect 1417 421 1429 455
rect 1370 379 1429 421
rect 1555 455 1612 497
rect 1555 421 1567 455
rect 1601 421 1612 455
rect 1555 379 1612 421
rect 1652 455 1708 497
rect 1652 421 1663 455
rect 1697 421 1708 455
rect 1652 379 1708 421
rect 1748 455 1805 497
rect 1748 421 1759 455
rect 1793 421 1805 455
rect 1748 379 1805 421
rect 1859 455 1916 497
rect 1859 421 1871 455
rect 1905 421 1916 455
rect 1859 379 1916 421
rect 1956 455 2012 497
rect 1956 421 1967 455
rect 2001 421 2012 455
rect 1956 379 2012 421
rect 2052 455 2109 497
rect 2052 421 2063 455
rect 2097 421 2109 455
rect 2052 379 2109 421
rect 2163 455 2222 497
rect 2163 421 2175 455
rect 2209 421 2222 455
rect 2163 379 2222 421
rect 2254 455 2314 497
rect 2254 421 2267 455
rect 2301 421 2314 455
rect 2254 379 2314 421
rect 2346 455 2405 497
rect 2346 421 2359 455
rect 2393 421 2405 455
rect 2346 379 2405 421
rect 2459 455 2518 497
rect 2459 421 2471 455
rect 2505 421 2518 455
rect 2459 379 2518 421
rect 2550 455 2610 497
rect 2550 421 2563 455
rect 2597 421 2610 455
rect 2550 379 2610 421
rect 2642 455 2702 497
rect 2642 421 2655 455
rect 2689 421 2702 455
rect 2642 379 2702 421
rect 2734 455 2794 497
rect 2734 421 2747 455
rect 2781 421 2794 455
rect 2734 379 2794 421
rect 2826 455 2885 497
rect 2826 421 2839 455
rect 2873 421 2885 455
rect 2826 379 2885 421
rect 2939 455 2998 497
rect 2939 421 2951 455
rect 2985 421 2998 455
rect 2939 379 2998 421
rect 3030 455 3090 497
rect 3030 421 3043 455
rect 3077 421 3090 455
rect 3030 379 3090 421
rect 3122 455 3181 497
rect 3122 421 3135 455
rect 3169 421 3181 455
rect 3122 379 3181 421
rect 3235 455 3296 497
rect 3235 421 3247 455
rect 3281 421 3296 455
rect 3235 379 3296 421
rect 3328 455 3392 497
rect 3328 421 3343 455
rect 3377 421 3392 455
rect 3328 379 3392 421
rect 3424 455 3488 497
rect 3424 421 3439 455
rect 3473 421 3488 455
rect 3424 379 3488 421
rect 3520 455 3584 497
rect 3520 421 3535 455
rect 3569 421 3584 455
rect 3520 379 3584 421
rect 3616 455 3677 497
rect 3616 421 3631 455
rect 3665 421 3677 455
rect 3616 379 3677 421
rect 3731 455 3790 497
rect 3731 421 3743 455
rect 3777 421 3790 455
rect 3731 379 3790 421
rect 3822 455 3882 497
rect 3822 421 3835 455
rect 3869 421 3882 455
rect 3822 379 3882 421
rect 3914 455 3974 497
rect 3914 421 3927 455
rect 3961 421 3974 455
rect 3914 379 3974 421
rect 4006 455 4066 497
rect 4006 421 4019 455
rect 4053 421 4066 455
rect 4006 379 4066 421
rect 4098 455 4157 497
rect 4098 421 4111 455
rect 4145 421 4157 455
rect 4098 379 4157 421
rect 4211 455 4268 497
rect 4211 421 4223 455
rect 4257 421 4268 455
rect 4211 379 4268 421
rect 4312 455 4368 497
rect 4312 421 4323 455
rect 4357 421 4368 455
rect 4312 379 4368 421
rect 4412 455 4469 497
rect 4412 421 4423 455
rect 4457 421 4469 455
rect 4412 379 4469 421
<< ndiffc >>
rect 39 85 73 119
rect 131 85 165 119
rect 223 85 257 119
rect 315 85 349 119
rect 407 85 441 119
rect 519 85 553 119
rect 615 85 649 119
rect 711 85 745 119
rect 823 85 857 119
rect 919 85 953 119
rect 1015 85 1049 119
rect 1199 85 1233 119
rect 1291 85 1325 119
rect 1383 85 1417 119
rect 1567 85 1601 119
rect 1663 85 1697 119
rect 1759 85 1793 119
rect 1871 85 1905 119
rect 1967 85 2001 119
rect 2063 85 2097 119
rect 2175 85 2209 119
rect 2267 85 2301 119
rect 2359 85 2393 119
rect 2471 85 2505 119
rect 2563 85 2597 119
rect 2655 85 2689 119
rect 2747 85 2781 119
rect 2839 85 2873 119
rect 2951 85 2985 119
rect 3043 85 3077 119
rect 3135 85 3169 119
rect 3247 85 3281 119
rect 3343 85 3377 119
rect 3439 85 3473 119
rect 3535 85 3569 119
rect 3631 85 3665 119
rect 3743 85 3777 119
rect 3835 85 3869 119
rect 3927 85 3961 119
rect 4019 85 4053 119
rect 4111 85 4145 119
rect 4223 85 4257 119
rect 4323 85 4357 119
rect 4423 85 4457 119
<< pdiffc >>
rect 39 421 73 455
rect 131 421 165 455
rect 223 421 257 455
rect 315 421 349 455
rect 407 421 441 455
rect 519 421 553 455
rect 615 421 649 455
rect 711 421 745 455
rect 823 421 857 455
rect 919 421 953 455
rect 1015 421 1049 455
rect 1199 421 1233 455
rect 1291 421 1325 455
rect 1383 421 1417 455
rect 1567 421 1601 455
rect 1663 421 1697 455
rect 1759 421 1793 455
rect 1871 421 1905 455
rect 1967 421 2001 455
rect 2063 421 2097 455
rect 2175 421 2209 455
rect 2267 421 2301 455
rect 2359 421 2393 455
rect 2471 421 2505 455
rect 2563 421 2597 455
rect 2655 421 2689 455
rect 2747 421 2781 455
rect 2839 421 2873 455
rect 2951 421 2985 455
rect 3043 421 3077 455
rect 3135 421 3169 455
rect 3247 421 3281 455
rect 3343 421 3377 455
rect 3439 421 3473 455
rect 3535 421 3569 455
rect 3631 421 3665 455
rect 3743 421 3777 455
rect 3835 421 3869 455
rect 3927 421 3961 455
rect 4019 421 4053 455
rect 4111 421 4145 455
rect 4223 421 4257 455
rect 4323 421 4357 455
rect 4423 421 4457 455
<< poly >>
rect 86 497 118 523
rect 178 497 210 523
rect 270 497 302 523
rect 362 497 394 523
rect 564 497 604 523
rect 660 497 700 523
rect 868 497 908 523
rect 964 497 1004 523
rect 1246 497 1278 523
rect 1338 497 1370 523
rect 1612 497 1652 523
rect 1708 497 1748 523
rect 1916 497 1956 523
rect 2012 497 2052 523
rect 2222 497 2254 523
rect 2314 497 2346 523
rect 2518 497 2550 523
rect 2610 497 2642 523
rect 2702 497 2734 523
rect 2794 497 2826 523
rect 2998 497 3030 523
rect 3090 497 3122 523
rect 3296 497 3328 523
rect 3392 497 3424 523
rect 3488 497 3520 523
rect 3584 497 3616 523
rect 3790 497 3822 523
rect 3882 497 3914 523
rect 3974 497 4006 523
rect 4066 497 4098 523
rect 4268 497 4312 523
rect 4368 497 4412 523
rect 86 265 118 379
rect 178 265 210 379
rect 29 249 210 265
rect 29 215 39 249
rect 73 215 210 249
rect 29 199 210 215
rect 86 150 118 199
rect 178 150 210 199
rect 270 265 302 379
rect 362 265 394 379
rect 564 342 604 379
rect 660 342 700 379
rect 868 342 908 379
rect 964 342 1004 379
rect 1246 342 1278 379
rect 1338 342 1370 379
rect 1612 342 1652 379
rect 1708 342 1748 379
rect 1916 342 1956 379
rect 2012 342 2052 379
rect 564 332 1157 342
rect 564 298 1107 332
rect 1141 298 1157 332
rect 564 288 1157 298
rect 1246 288 2052 342
rect 270 255 457 265
rect 270 221 407 255
rect 441 221 457 255
rect 1123 232 1177 238
rect 1246 232 1278 288
rect 1338 232 1370 288
rect 2222 281 2254 379
rect 2314 281 2346 379
rect 2518 281 2550 379
rect 2610 281 2642 379
rect 2222 271 2642 281
rect 2222 237 2563 271
rect 2597 237 2642 271
rect 270 211 457 221
rect 564 222 1370 232
rect 270 150 302 211
rect 362 150 394 211
rect 564 188 1133 222
rect 1167 188 1370 222
rect 564 178 1370 188
rect 1459 222 2052 232
rect 1459 188 1475 222
rect 1509 188 2052 222
rect 1459 178 2052 188
rect 564 176 604 178
rect 660 176 700 178
rect 868 176 908 178
rect 964 176 1004 178
rect 568 150 600 176
rect 664 150 696 176
rect 872 150 904 176
rect 968 150 1000 176
rect 1123 172 1177 178
rect 1246 150 1278 178
rect 1338 150 1370 178
rect 1612 176 1652 178
rect 1708 176 1748 178
rect 1916 176 1956 178
rect 2012 176 2052 178
rect 2222 227 2642 237
rect 1616 150 1648 176
rect 1712 150 1744 176
rect 1920 150 1952 176
rect 2016 150 2048 176
rect 2222 150 2254 227
rect 2314 150 2346 227
rect 2518 150 2550 227
rect 2610 150 2642 227
rect 2702 316 2734 379
rect 2794 316 2826 379
rect 2998 316 3030 379
rect 3090 316 3122 379
rect 3296 353 3328 379
rect 3392 353 3424 379
rect 3488 353 3520 379
rect 3584 353 3616 379
rect 3292 316 3332 353
rect 3388 322 3428 353
rect 3381 316 3435 322
rect 2702 306 3435 316
rect 2702 272 3391 306
rect 3425 272 3435 306
rect 2702 262 3435 272
rect 2702 150 2734 262
rect 2794 150 2826 262
rect 2998 150 3030 262
rect 3090 150 3122 262
rect 3292 150 3332 262
rect 3381 256 3435 262
rect 3388 150 3428 256
rect 3484 238 3524 353
rect 3479 232 3533 238
rect 3580 232 3620 353
rect 3790 232 3822 379
rect 3882 232 3914 379
rect 3479 222 3914 232
rect 3479 188 3489 222
rect 3523 188 3914 222
rect 3479 178 3914 188
rect 3479 172 3533 178
rect 3484 150 3524 172
rect 3580 150 3620 178
rect 3790 150 3822 178
rect 3882 150 3914 178
rect 3974 307 4006 379
rect 4066 307 4098 379
rect 4268 342 4312 379
rect 4368 342 4412 379
rect 3974 297 4098 307
rect 3974 263 4019 297
rect 4053 263 4098 297
rect 4207 332 4412 342
rect 4207 298 4223 332
rect 4257 298 4412 332
rect 4207 288 4412 298
rect 3974 253 4098 263
rect 3974 150 4006 253
rect 4066 150 4098 253
rect 4268 222 4473 232
rect 4268 188 4423 222
rect 4457 188 4473 222
rect 4268 178 4473 188
rect 4268 176 4312 178
rect 4368 176 4412 178
rect 4274 150 4306 176
rect 4374 150 4406 176
rect 86 28 118 54
rect 178 28 210 54
rect 270 28 302 54
rect 362 28 394 54
rect 568 28 600 54
rect 664 28 696 54
rect 872 28 904 54
rect 968 28 1000 54
rect 1246 28 1278 54
rect 1338 28 1370 54
rect 1616 28 1648 54
rect 1712 28 1744 54
rect 1920 28 1952 54
rect 2016 28 2048 54
rect 2222 28 2254 54
rect 2314 28 2346 54
rect 2518 28 2550 54
rect 2610 28 2642 54
rect 2702 28 2734 54
rect 2794 28 2826 54
rect 2998 28 3030 54
rect 3090 28 3122 54
rect 3292 28 3332 54
rect 3388 28 3428 54
rect 3484 28 3524 54
rect 3580 28 3620 54
rect 3790 28 3822 54
rect 3882 28 3914 54
rect 3974 28 4006 54
rect 4066 28 4098 54
rect 4274 28 4306 54
rect 4374 28 4406 54
<< polycont >>
rect 39 215 73 249
rect 1107 298 1141 332
rect 407 221 441 255
rect 2563 237 2597 271
rect 1133 188 1167 222
rect 1475 188 1509 222
rect 3391 272 3425 306
rect 3489 188 3523 222
rect 4019 263 4053 297
rect 4223 298 4257 332
rect 4423 188 4457 222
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
rect 4019 527 4077 561
rect 4111 527 4169 561
rect 4203 527 4261 561
rect 4295 527 4353 561
rect 4387 527 4445 561
rect 4479 527 4508 561
rect 39 455 73 527
rect 39 405 73 421
rect 131 455 165 471
rect 39 249 73 265
rect 39 199 73 215
rect 39 119 73 135
rect 39 17 73 85
rect 131 119 165 421
rect 223 455 257 527
rect 223 405 257 421
rect 315 455 349 471
rect 131 69 165 85
rect 223 119 257 135
rect 223 17 257 85
rect 315 119 349 421
rect 407 455 441 527
rect 407 405 441 421
rect 519 455 553 471
rect 519 391 553 421
rect 391 221 407 255
rect 441 221 457 255
rect 315 69 349 85
rect 407 119 441 135
rect 407 17 441 85
rect 519 119 553 357
rect 519 69 553 85
rect 615 462 649 471
rect 615 119 649 421
rect 615 69 649 85
rect 711 455 745 471
rect 711 391 745 421
rect 711 119 745 357
rect 711 69 745 85
rect 823 455 857 471
rect 823 323 857 421
rect 823 119 857 289
rect 823 69 857 85
rect 919 455 953 471
rect 919 119 953 421
rect 919 69 953 82
rect 1015 455 1049 471
rect 1015 323 1049 421
rect 1199 455 1233 527
rect 1199 405 1233 421
rect 1291 455 1325 471
rect 1291 332 1325 421
rect 1383 455 1417 527
rect 1383 405 1417 421
rect 1567 455 1601 471
rect 1091 298 1107 332
rect 1141 298 1325 332
rect 1015 119 1049 289
rect 1133 222 1167 255
rect 1133 153 1167 188
rect 1291 222 1325 298
rect 1567 255 1601 421
rect 1291 188 1475 222
rect 1509 188 1525 222
rect 1015 69 1049 85
rect 1199 119 1233 135
rect 1199 17 1233 85
rect 1291 119 1325 188
rect 1291 69 1325 85
rect 1383 119 1417 135
rect 1383 17 1417 85
rect 1567 119 1601 221
rect 1567 69 1601 85
rect 1663 455 1697 471
rect 1663 119 1697 421
rect 1663 69 1697 82
rect 1759 455 1793 471
rect 1759 255 1793 421
rect 1759 119 1793 221
rect 1759 69 1793 85
rect 1871 455 1905 471
rect 1871 323 1905 421
rect 1871 119 1905 289
rect 1871 69 1905 85
rect 1967 462 2001 471
rect 1967 119 2001 421
rect 1967 69 2001 85
rect 2063 455 2097 471
rect 2063 323 2097 421
rect 2175 462 2209 471
rect 2175 405 2209 421
rect 2267 455 2301 471
rect 2063 119 2097 289
rect 2267 187 2301 421
rect 2359 462 2393 471
rect 2359 405 2393 421
rect 2471 455 2505 471
rect 2471 371 2505 421
rect 2563 455 2597 527
rect 2563 405 2597 421
rect 2655 455 2689 471
rect 2655 371 2689 421
rect 2747 455 2781 527
rect 2747 405 2781 421
rect 2839 455 2873 471
rect 2839 371 2873 421
rect 2951 455 2985 527
rect 2951 405 2985 421
rect 3043 462 3077 471
rect 3043 405 3077 421
rect 3135 455 3169 527
rect 3135 405 3169 421
rect 3247 462 3281 471
rect 3247 405 3281 421
rect 3343 455 3377 471
rect 3343 390 3377 421
rect 3439 462 3473 471
rect 3439 405 3473 421
rect 3535 455 3569 471
rect 2471 337 2873 371
rect 3321 356 3377 390
rect 2471 255 2505 337
rect 3321 323 3355 356
rect 3535 323 3569 421
rect 3631 462 3665 471
rect 3631 405 3665 421
rect 3743 455 3777 471
rect 3743 371 3777 421
rect 3835 462 3869 471
rect 3835 405 3869 421
rect 3927 455 3961 471
rect 3927 371 3961 421
rect 4019 455 4053 527
rect 4019 405 4053 421
rect 4111 455 4145 471
rect 4111 371 4145 421
rect 4223 455 4257 527
rect 4223 405 4257 421
rect 4323 462 4357 471
rect 3743 337 4145 371
rect 4323 332 4357 421
rect 4423 455 4457 527
rect 4423 405 4457 421
rect 3249 271 3355 323
rect 2547 237 2563 271
rect 2597 237 3355 271
rect 3391 306 3425 322
rect 3525 306 3651 323
rect 3425 297 3651 306
rect 4207 298 4223 332
rect 4257 298 4273 332
rect 4323 298 4457 332
rect 3425 272 4019 297
rect 3391 256 3425 272
rect 3559 263 4019 272
rect 4053 263 4069 297
rect 3249 222 3355 237
rect 3489 222 3523 238
rect 3249 221 3489 222
rect 2471 203 2505 221
rect 2471 169 2781 203
rect 3321 188 3489 221
rect 2063 69 2097 85
rect 2175 119 2209 135
rect 2175 17 2209 85
rect 2267 119 2301 153
rect 2267 69 2301 85
rect 2359 119 2393 135
rect 2359 17 2393 85
rect 2471 119 2505 135
rect 2471 69 2505 82
rect 2563 119 2597 135
rect 2563 17 2597 85
rect 2655 119 2689 135
rect 2655 69 2689 82
rect 2747 119 2781 169
rect 2747 69 2781 85
rect 2839 119 2873 135
rect 2839 69 2873 82
rect 2951 119 2985 135
rect 2951 17 2985 85
rect 3043 119 3077 153
rect 3043 69 3077 85
rect 3135 119 3169 135
rect 3135 17 3169 85
rect 3247 119 3281 135
rect 3247 69 3281 82
rect 3343 119 3377 188
rect 3489 172 3523 188
rect 3559 135 3593 263
rect 4223 222 4257 298
rect 4423 222 4457 298
rect 3743 169 4145 203
rect 4223 188 4357 222
rect 4407 188 4423 222
rect 4457 188 4473 222
rect 3343 69 3377 85
rect 3439 119 3473 135
rect 3439 69 3473 82
rect 3535 119 3593 135
rect 3569 85 3593 119
rect 3535 69 3593 85
rect 3631 119 3665 135
rect 3631 69 3665 82
rect 3743 119 3777 169
rect 3743 69 3777 85
rect 3835 119 3869 135
rect 3835 17 3869 85
rect 3927 119 3961 169
rect 3927 69 3961 85
rect 4019 119 4053 135
rect 4019 69 4053 82
rect 4111 119 4145 169
rect 4111 69 4145 85
rect 4223 119 4257 135
rect 4223 17 4257 85
rect 4323 119 4357 188
rect 4323 69 4357 82
rect 4423 119 4457 135
rect 4423 17 4457 85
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
rect 4019 -17 4077 17
rect 4111 -17 4169 17
rect 4203 -17 4261 17
rect 4295 -17 4353 17
rect 4387 -17 4445 17
rect 4479 -17 4508 17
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
rect 4077 527 4111 561
rect 4169 527 4203 561
rect 4261 527 4295 561
rect 4353 527 4387 561
rect 4445 527 4479 561
rect 39 215 73 249
rect 519 357 553 391
rect 407 221 441 255
rect 615 455 649 462
rect 615 428 649 455
rect 711 357 745 391
rect 823 289 857 323
rect 919 85 953 116
rect 919 82 953 85
rect 1015 289 1049 323
rect 1567 221 1601 255
rect 1663 85 1697 116
rect 1663 82 1697 85
rect 1759 221 1793 255
rect 1871 289 1905 323
rect 1967 455 2001 462
rect 1967 428 2001 455
rect 2175 455 2209 462
rect 2175 428 2209 455
rect 2063 289 2097 323
rect 2359 455 2393 462
rect 2359 428 2393 455
rect 2267 153 2301 187
rect 3043 455 3077 462
rect 3043 428 3077 455
rect 3247 455 3281 462
rect 3247 428 3281 455
rect 3439 455 3473 462
rect 3439 428 3473 455
rect 3631 455 3665 462
rect 3631 428 3665 455
rect 3835 455 3869 462
rect 3835 428 3869 455
rect 4323 455 4357 462
rect 4323 428 4357 455
rect 2471 221 2505 255
rect 4223 298 4257 332
rect 2471 85 2505 116
rect 2471 82 2505 85
rect 2655 85 2689 116
rect 2655 82 2689 85
rect 3043 153 3077 187
rect 2839 85 2873 116
rect 2839 82 2873 85
rect 3247 85 3281 116
rect 3247 82 3281 85
rect 4423 188 4457 203
rect 3439 85 3473 116
rect 3439 82 3473 85
rect 3631 85 3665 116
rect 3631 82 3665 85
rect 4019 85 4053 116
rect 4019 82 4053 85
rect 4423 169 4457 188
rect 4323 85 4357 116
rect 4323 82 4357 85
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
rect 4077 -17 4111 17
rect 4169 -17 4203 17
rect 4261 -17 4295 17
rect 4353 -17 4387 17
rect 4445 -17 4479 17
<< metal1 >>
rect 0 561 4508 592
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
rect 4019 527 4077 561
rect 4111 527 4169 561
rect 4203 527 4261 561
rect 4295 527 4353 561
rect 4387 527 4445 561
rect 4479 527 4508 561
rect 0 496 4508 527
rect 603 462 661 468
rect 603 459 615 462
rect 42 431 615 459
rect 42 261 70 431
rect 603 428 615 431
rect 649 459 661 462
rect 1955 462 2013 468
rect 1955 459 1967 462
rect 649 431 1967 459
rect 649 428 661 431
rect 603 422 661 428
rect 1955 428 1967 431
rect 2001 428 2013 462
rect 1955 422 2013 428
rect 2163 462 2221 468
rect 2163 428 2175 462
rect 2209 459 2221 462
rect 2347 462 2405 468
rect 2347 459 2359 462
rect 2209 431 2359 459
rect 2209 428 2221 431
rect 2163 422 2221 428
rect 2347 428 2359 431
rect 2393 459 2405 462
rect 3031 462 3089 468
rect 3031 459 3043 462
rect 2393 431 3043 459
rect 2393 428 2405 431
rect 2347 422 2405 428
rect 3031 428 3043 431
rect 3077 428 3089 462
rect 3235 462 3293 468
rect 3235 459 3247 462
rect 3031 422 3089 428
rect 3138 431 3247 459
rect 507 391 565 397
rect 507 357 519 391
rect 553 388 565 391
rect 699 391 757 397
rect 699 388 711 391
rect 553 360 711 388
rect 553 357 565 360
rect 507 351 565 357
rect 699 357 711 360
rect 745 388 757 391
rect 3138 388 3166 431
rect 3235 428 3247 431
rect 3281 459 3293 462
rect 3427 462 3485 468
rect 3427 459 3439 462
rect 3281 431 3439 459
rect 3281 428 3293 431
rect 3235 422 3293 428
rect 3427 428 3439 431
rect 3473 459 3485 462
rect 3619 462 3677 468
rect 3619 459 3631 462
rect 3473 431 3631 459
rect 3473 428 3485 431
rect 3427 422 3485 428
rect 3619 428 3631 431
rect 3665 459 3677 462
rect 3823 462 3881 468
rect 3665 431 3738 459
rect 3665 428 3677 431
rect 3619 422 3677 428
rect 745 360 3166 388
rect 745 357 757 360
rect 699 351 757 357
rect 811 323 869 329
rect 811 289 823 323
rect 857 320 869 323
rect 1003 323 1061 329
rect 1003 320 1015 323
rect 857 292 1015 320
rect 857 289 869 292
rect 811 283 869 289
rect 1003 289 1015 292
rect 1049 320 1061 323
rect 1859 323 1917 329
rect 1049 292 1506 320
rect 1049 289 1061 292
rect 1003 283 1061 289
rect 33 249 79 261
rect 33 215 39 249
rect 73 215 79 249
rect 395 255 494 261
rect 395 221 407 255
rect 441 221 494 255
rect 395 215 494 221
rect 33 203 79 215
rect 466 113 494 215
rect 1478 184 1506 292
rect 1859 289 1871 323
rect 1905 320 1917 323
rect 2051 323 2109 329
rect 2051 320 2063 323
rect 1905 292 2063 320
rect 1905 289 1917 292
rect 1859 283 1917 289
rect 2051 289 2063 292
rect 2097 320 2109 323
rect 3710 320 3738 431
rect 3823 428 3835 462
rect 3869 459 3881 462
rect 4311 462 4369 468
rect 4311 459 4323 462
rect 3869 431 4323 459
rect 3869 428 3881 431
rect 3823 422 3881 428
rect 4311 428 4323 431
rect 4357 428 4369 462
rect 4311 422 4369 428
rect 4211 332 4269 338
rect 4211 320 4223 332
rect 2097 292 3166 320
rect 3710 298 4223 320
rect 4257 298 4269 332
rect 3710 292 4269 298
rect 2097 289 2109 292
rect 2051 283 2109 289
rect 1555 255 1613 261
rect 1555 221 1567 255
rect 1601 252 1613 255
rect 1747 255 1805 261
rect 1747 252 1759 255
rect 1601 224 1759 252
rect 1601 221 1613 224
rect 1555 215 1613 221
rect 1747 221 1759 224
rect 1793 252 1805 255
rect 2459 255 2517 261
rect 2459 252 2471 255
rect 1793 224 2471 252
rect 1793 221 1805 224
rect 1747 215 1805 221
rect 2459 221 2471 224
rect 2505 221 2517 255
rect 2459 215 2517 221
rect 2255 187 2313 193
rect 2255 184 2267 187
rect 1478 156 2267 184
rect 2255 153 2267 156
rect 2301 184 2313 187
rect 3031 187 3089 193
rect 3031 184 3043 187
rect 2301 156 3043 184
rect 2301 153 2313 156
rect 2255 147 2313 153
rect 3031 153 3043 156
rect 3077 153 3089 187
rect 3031 147 3089 153
rect 907 116 965 122
rect 907 113 919 116
rect 466 85 919 113
rect 907 82 919 85
rect 953 113 965 116
rect 1651 116 1709 122
rect 1651 113 1663 116
rect 953 85 1663 113
rect 953 82 965 85
rect 907 76 965 82
rect 1651 82 1663 85
rect 1697 82 1709 116
rect 1651 76 1709 82
rect 2459 116 2517 122
rect 2459 82 2471 116
rect 2505 113 2517 116
rect 2643 116 2701 122
rect 2643 113 2655 116
rect 2505 85 2655 113
rect 2505 82 2517 85
rect 2459 76 2517 82
rect 2643 82 2655 85
rect 2689 113 2701 116
rect 2827 116 2885 122
rect 2827 113 2839 116
rect 2689 85 2839 113
rect 2689 82 2701 85
rect 2643 76 2701 82
rect 2827 82 2839 85
rect 2873 82 2885 116
rect 3138 113 3166 292
rect 4411 203 4469 209
rect 4411 184 4423 203
rect 3710 169 4423 184
rect 4457 169 4469 203
rect 3710 163 4469 169
rect 3710 156 4440 163
rect 3235 116 3293 122
rect 3235 113 3247 116
rect 3138 85 3247 113
rect 2827 76 2885 82
rect 3235 82 3247 85
rect 3281 113 3293 116
rect 3427 116 3485 122
rect 3427 113 3439 116
rect 3281 85 3439 113
rect 3281 82 3293 85
rect 3235 76 3293 82
rect 3427 82 3439 85
rect 3473 113 3485 116
rect 3619 116 3677 122
rect 3619 113 3631 116
rect 3473 85 3631 113
rect 3473 82 3485 85
rect 3427 76 3485 82
rect 3619 82 3631 85
rect 3665 113 3677 116
rect 3710 113 3738 156
rect 3665 85 3738 113
rect 4007 116 4065 122
rect 3665 82 3677 85
rect 3619 76 3677 82
rect 4007 82 4019 116
rect 4053 113 4065 116
rect 4311 116 4369 122
rect 4311 113 4323 116
rect 4053 85 4323 113
rect 4053 82 4065 85
rect 4007 76 4065 82
rect 4311 82 4323 85
rect 4357 82 4369 116
rect 4311 76 4369 82
rect 0 17 4508 48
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
rect 4019 -17 4077 17
rect 4111 -17 4169 17
rect 4203 -17 4261 17
rect 4295 -17 4353 17
rect 4387 -17 4445 17
rect 4479 -17 4508 17
rect 0 -48 4508 -17
<< labels >>
rlabel locali 3538 302 3546 310 0 A
port 1 nsew signal input
rlabel locali 3262 234 3270 242 0 B
port 2 nsew signal input
rlabel locali 1146 234 1154 242 0 CIN
port 3 nsew signal input
rlabel metal1 0 -48 4508 48 0 VGND
port 4 nsew ground bidirectional abutment
rlabel metal1 0 496 4508 592 0 VPWR
port 7 nsew power bidirectional abutment
rlabel pwell 4 132 24 152 0 VNB
port 5 nsew ground bidirectional
rlabel nwell 4 280 24 300 0 VPB
port 6 nsew power bidirectional
rlabel locali 318 234 326 242 0 COUT
port 8 nsew signal output
rlabel locali 134 234 142 242 0 SUM
port 9 nsew signal output
<< properties >>
string GENERATOR make build/mag/sulk_fa_hlm4_1.mag
string FIXED_BBOX 0 0 4508 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 4508 203
string MASKHINTS_PSDM 0 271 4508 582
string MASKHINTS_HVTP 0 250 4508 544
string MASKHINTS_NPC 0 195 4508 269 387 195 461 275 1087 168 1187 352 1455 168 1529 269 2543 195 2617 291 3371 168 3543 326 3999 195 4073 317 4203 195 4277 352 4403 168 4477 269
<< end >>
