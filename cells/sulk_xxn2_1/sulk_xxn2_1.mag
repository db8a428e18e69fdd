magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1172 1410 2864 1757
rect -1176 -881 2864 1410
rect -1176 -1206 2858 -881
<< nwell >>
rect -38 261 1786 582
<< pwell >>
rect 0 0 1748 200
<< scnmos >>
rect 84 54 124 150
rect 180 54 220 150
rect 276 54 316 150
rect 372 54 412 150
rect 582 54 614 150
rect 674 54 706 150
rect 766 54 798 150
rect 858 54 890 150
rect 1066 54 1098 150
rect 1166 54 1198 150
rect 1266 54 1298 150
rect 1366 54 1398 150
rect 1466 54 1498 150
rect 1566 54 1598 150
<< scpmoshvt >>
rect 88 379 120 497
rect 184 379 216 497
rect 280 379 312 497
rect 376 379 408 497
rect 582 379 614 497
rect 674 379 706 497
rect 766 379 798 497
rect 858 379 890 497
rect 1060 379 1104 497
rect 1160 379 1204 497
rect 1260 379 1304 497
rect 1360 379 1404 497
rect 1460 379 1504 497
rect 1560 379 1604 497
<< ndiff >>
rect 27 119 84 150
rect 27 85 39 119
rect 73 85 84 119
rect 27 54 84 85
rect 124 119 180 150
rect 124 85 135 119
rect 169 85 180 119
rect 124 54 180 85
rect 220 119 276 150
rect 220 85 231 119
rect 265 85 276 119
rect 220 54 276 85
rect 316 119 372 150
rect 316 85 327 119
rect 361 85 372 119
rect 316 54 372 85
rect 412 119 469 150
rect 412 85 423 119
rect 457 85 469 119
rect 412 54 469 85
rect 523 119 582 150
rect 523 85 535 119
rect 569 85 582 119
rect 523 54 582 85
rect 614 119 674 150
rect 614 85 627 119
rect 661 85 674 119
rect 614 54 674 85
rect 706 119 766 150
rect 706 85 719 119
rect 753 85 766 119
rect 706 54 766 85
rect 798 119 858 150
rect 798 85 811 119
rect 845 85 858 119
rect 798 54 858 85
rect 890 119 949 150
rect 890 85 903 119
rect 937 85 949 119
rect 890 54 949 85
rect 1003 119 1066 150
rect 1003 85 1015 119
rect 1049 85 1066 119
rect 1003 54 1066 85
rect 1098 119 1166 150
rect 1098 85 1115 119
rect 1149 85 1166 119
rect 1098 54 1166 85
rect 1198 119 1266 150
rect 1198 85 1215 119
rect 1249 85 1266 119
rect 1198 54 1266 85
rect 1298 119 1366 150
rect 1298 85 1315 119
rect 1349 85 1366 119
rect 1298 54 1366 85
rect 1398 119 1466 150
rect 1398 85 1415 119
rect 1449 85 1466 119
rect 1398 54 1466 85
rect 1498 119 1566 150
rect 1498 85 1515 119
rect 1549 85 1566 119
rect 1498 54 1566 85
rect 1598 119 1661 150
rect 1598 85 1615 119
rect 1649 85 1661 119
rect 1598 54 1661 85
<< pdiff >>
rect 27 455 88 497
rect 27 421 39 455
rect 73 421 88 455
rect 27 379 88 421
rect 120 455 184 497
rect 120 421 135 455
rect 169 421 184 455
rect 120 379 184 421
rect 216 455 280 497
rect 216 421 231 455
rect 265 421 280 455
rect 216 379 280 421
rect 312 455 376 497
rect 312 421 327 455
rect 361 421 376 455
rect 312 379 376 421
rect 408 455 469 497
rect 408 421 423 455
rect 457 421 469 455
rect 408 379 469 421
rect 523 455 582 497
rect 523 421 535 455
rect 569 421 582 455
rect 523 379 582 421
rect 614 455 674 497
rect 614 421 627 455
rect 661 421 674 455
rect 614 379 674 421
rect 706 455 766 497
rect 706 421 719 455
rect 753 421 766 455
rect 706 379 766 421
rect 798 455 858 497
rect 798 421 811 455
rect 845 421 858 455
rect 798 379 858 421
rect 890 455 949 497
rect 890 421 903 455
rect 937 421 949 455
rect 890 379 949 421
rect 1003 455 1060 497
rect 1003 421 1015 455
rect 1049 421 1060 455
rect 1003 379 1060 421
rect 1104 455 1160 497
rect 1104 421 1115 455
rect 1149 421 1160 455
rect 1104 379 1160 421
rect 1204 455 1260 497
rect 1204 421 1215 455
rect 1249 421 1260 455
rect 1204 379 1260 421
rect 1304 455 1360 497
rect 1304 421 1315 455
rect 1349 421 1360 455
rect 1304 379 1360 421
rect 1404 455 1460 497
rect 1404 421 1415 455
rect 1449 421 1460 455
rect 1404 379 1460 421
rect 1504 455 1560 497
rect 1504 421 1515 455
rect 1549 421 1560 455
rect 1504 379 1560 421
rect 1604 455 1661 497
rect 1604 421 1615 455
rect 1649 421 1661 455
rect 1604 379 1661 421
<< ndiffc >>
rect 39 85 73 119
rect 135 85 169 119
rect 231 85 265 119
rect 327 85 361 119
rect 423 85 457 119
rect 535 85 569 119
rect 627 85 661 119
rect 719 85 753 119
rect 811 85 845 119
rect 903 85 937 119
rect 1015 85 1049 119
rect 1115 85 1149 119
rect 1215 85 1249 119
rect 1315 85 1349 119
rect 1415 85 1449 119
rect 1515 85 1549 119
rect 1615 85 1649 119
<< pdiffc >>
rect 39 421 73 455
rect 135 421 169 455
rect 231 421 265 455
rect 327 421 361 455
rect 423 421 457 455
rect 535 421 569 455
rect 627 421 661 455
rect 719 421 753 455
rect 811 421 845 455
rect 903 421 937 455
rect 1015 421 1049 455
rect 1115 421 1149 455
rect 1215 421 1249 455
rect 1315 421 1349 455
rect 1415 421 1449 455
rect 1515 421 1549 455
rect 1615 421 1649 455
<< poly >>
rect 88 497 120 523
rect 184 497 216 523
rect 280 497 312 523
rect 376 497 408 523
rect 582 497 614 523
rect 674 497 706 523
rect 766 497 798 523
rect 858 497 890 523
rect 1060 497 1104 523
rect 1160 497 1204 523
rect 1260 497 1304 523
rect 1360 497 1404 523
rect 1460 497 1504 523
rect 1560 497 1604 523
rect 88 353 120 379
rect 184 353 216 379
rect 280 353 312 379
rect 376 353 408 379
rect 84 316 124 353
rect 180 322 220 353
rect 173 316 227 322
rect 84 306 227 316
rect 84 272 183 306
rect 217 272 227 306
rect 84 262 227 272
rect 84 150 124 262
rect 173 256 227 262
rect 180 150 220 256
rect 276 238 316 353
rect 271 232 325 238
rect 372 232 412 353
rect 582 232 614 379
rect 674 232 706 379
rect 271 222 706 232
rect 271 188 281 222
rect 315 188 706 222
rect 271 178 706 188
rect 271 172 325 178
rect 276 150 316 172
rect 372 150 412 178
rect 582 150 614 178
rect 674 150 706 178
rect 766 307 798 379
rect 858 307 890 379
rect 1060 342 1104 379
rect 1160 342 1204 379
rect 766 297 890 307
rect 766 263 811 297
rect 845 263 890 297
rect 999 332 1204 342
rect 999 298 1015 332
rect 1049 298 1204 332
rect 999 288 1204 298
rect 766 253 890 263
rect 766 150 798 253
rect 858 150 890 253
rect 1260 232 1304 379
rect 1360 232 1404 379
rect 1060 222 1404 232
rect 1060 188 1215 222
rect 1249 188 1404 222
rect 1060 178 1404 188
rect 1060 176 1104 178
rect 1160 176 1204 178
rect 1260 176 1304 178
rect 1360 176 1404 178
rect 1460 232 1504 379
rect 1560 232 1604 379
rect 1460 222 1665 232
rect 1460 188 1615 222
rect 1649 188 1665 222
rect 1460 178 1665 188
rect 1460 176 1504 178
rect 1560 176 1604 178
rect 1066 150 1098 176
rect 1166 150 1198 176
rect 1266 150 1298 176
rect 1366 150 1398 176
rect 1466 150 1498 176
rect 1566 150 1598 176
rect 84 28 124 54
rect 180 28 220 54
rect 276 28 316 54
rect 372 28 412 54
rect 582 28 614 54
rect 674 28 706 54
rect 766 28 798 54
rect 858 28 890 54
rect 1066 28 1098 54
rect 1166 28 1198 54
rect 1266 28 1298 54
rect 1366 28 1398 54
rect 1466 28 1498 54
rect 1566 28 1598 54
<< polycont >>
rect 183 272 217 306
rect 281 188 315 222
rect 811 263 845 297
rect 1015 298 1049 332
rect 1215 188 1249 222
rect 1615 188 1649 222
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
rect 1719 527 1748 561
rect 39 462 73 471
rect 39 405 73 421
rect 135 455 169 471
rect 135 390 169 421
rect 231 462 265 471
rect 231 405 265 421
rect 327 455 361 471
rect 113 356 169 390
rect 113 222 147 356
rect 327 323 361 421
rect 423 462 457 471
rect 423 405 457 421
rect 535 455 569 471
rect 535 371 569 421
rect 627 462 661 471
rect 627 405 661 421
rect 719 455 753 471
rect 719 371 753 421
rect 811 455 845 527
rect 811 405 845 421
rect 903 455 937 471
rect 903 371 937 421
rect 1015 455 1049 527
rect 1015 405 1049 421
rect 1115 462 1149 471
rect 535 337 937 371
rect 1115 332 1149 421
rect 1215 455 1249 527
rect 1215 405 1249 421
rect 1315 455 1349 471
rect 183 306 217 322
rect 305 306 431 323
rect 217 297 431 306
rect 999 298 1015 332
rect 1049 298 1065 332
rect 1115 298 1249 332
rect 217 272 811 297
rect 183 256 217 272
rect 351 263 811 272
rect 845 263 861 297
rect 281 222 315 238
rect 113 188 281 222
rect 39 119 73 135
rect 39 69 73 82
rect 135 119 169 188
rect 281 172 315 188
rect 351 135 385 263
rect 1015 222 1049 298
rect 1215 222 1249 298
rect 535 169 937 203
rect 1015 188 1149 222
rect 1199 188 1215 222
rect 1249 188 1265 222
rect 135 69 169 85
rect 231 119 265 135
rect 231 69 265 82
rect 327 119 385 135
rect 361 85 385 119
rect 327 69 385 85
rect 423 119 457 135
rect 423 69 457 82
rect 535 119 569 169
rect 535 69 569 85
rect 627 119 661 135
rect 627 17 661 85
rect 719 119 753 169
rect 719 69 753 85
rect 811 119 845 135
rect 811 69 845 82
rect 903 119 937 169
rect 903 69 937 85
rect 1015 119 1049 135
rect 1015 17 1049 85
rect 1115 119 1149 188
rect 1115 69 1149 82
rect 1215 119 1249 135
rect 1215 17 1249 85
rect 1315 119 1349 421
rect 1415 455 1449 527
rect 1415 405 1449 421
rect 1515 455 1549 471
rect 1315 69 1349 85
rect 1415 119 1449 135
rect 1415 17 1449 85
rect 1515 119 1549 421
rect 1615 455 1649 527
rect 1615 405 1649 421
rect 1599 188 1615 222
rect 1649 188 1665 222
rect 1515 69 1549 85
rect 1615 119 1649 135
rect 1615 17 1649 85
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
rect 1719 -17 1748 17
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
rect 39 455 73 462
rect 39 428 73 455
rect 231 455 265 462
rect 231 428 265 455
rect 423 455 457 462
rect 423 428 457 455
rect 627 455 661 462
rect 627 428 661 455
rect 1115 455 1149 462
rect 1115 428 1149 455
rect 1015 298 1049 332
rect 39 85 73 116
rect 39 82 73 85
rect 1215 188 1249 203
rect 231 85 265 116
rect 231 82 265 85
rect 423 85 457 116
rect 423 82 457 85
rect 811 85 845 116
rect 811 82 845 85
rect 1215 169 1249 188
rect 1115 85 1149 116
rect 1115 82 1149 85
rect 1615 188 1649 203
rect 1615 169 1649 188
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
<< metal1 >>
rect 0 561 1748 592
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
rect 1719 527 1748 561
rect 0 496 1748 527
rect 27 462 85 468
rect 27 428 39 462
rect 73 459 85 462
rect 219 462 277 468
rect 219 459 231 462
rect 73 431 231 459
rect 73 428 85 431
rect 27 422 85 428
rect 219 428 231 431
rect 265 459 277 462
rect 411 462 469 468
rect 411 459 423 462
rect 265 431 423 459
rect 265 428 277 431
rect 219 422 277 428
rect 411 428 423 431
rect 457 459 469 462
rect 615 462 673 468
rect 457 431 530 459
rect 457 428 469 431
rect 411 422 469 428
rect 502 320 530 431
rect 615 428 627 462
rect 661 459 673 462
rect 1103 462 1161 468
rect 1103 459 1115 462
rect 661 431 1115 459
rect 661 428 673 431
rect 615 422 673 428
rect 1103 428 1115 431
rect 1149 428 1161 462
rect 1103 422 1161 428
rect 1003 332 1061 338
rect 1003 320 1015 332
rect 502 298 1015 320
rect 1049 298 1061 332
rect 502 292 1061 298
rect 1203 203 1261 209
rect 1203 184 1215 203
rect 502 169 1215 184
rect 1249 169 1261 203
rect 502 163 1261 169
rect 1603 203 1661 209
rect 1603 169 1615 203
rect 1649 169 1661 203
rect 1603 163 1661 169
rect 502 156 1232 163
rect 27 116 85 122
rect 27 82 39 116
rect 73 113 85 116
rect 219 116 277 122
rect 219 113 231 116
rect 73 85 231 113
rect 73 82 85 85
rect 27 76 85 82
rect 219 82 231 85
rect 265 113 277 116
rect 411 116 469 122
rect 411 113 423 116
rect 265 85 423 113
rect 265 82 277 85
rect 219 76 277 82
rect 411 82 423 85
rect 457 113 469 116
rect 502 113 530 156
rect 457 85 530 113
rect 799 116 857 122
rect 457 82 469 85
rect 411 76 469 82
rect 799 82 811 116
rect 845 113 857 116
rect 1103 116 1161 122
rect 1103 113 1115 116
rect 845 85 1115 113
rect 845 82 857 85
rect 799 76 857 82
rect 1103 82 1115 85
rect 1149 113 1161 116
rect 1618 113 1646 163
rect 1149 85 1646 113
rect 1149 82 1161 85
rect 1103 76 1161 82
rect 0 17 1748 48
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
rect 1719 -17 1748 17
rect 0 -48 1748 -17
<< labels >>
rlabel locali 318 302 326 310 0 A
port 1 nsew signal input
rlabel locali 134 234 142 242 0 B
port 2 nsew signal input
rlabel metal1 0 -48 1748 48 0 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 0 496 1748 592 0 VPWR
port 6 nsew power bidirectional abutment
rlabel pwell 4 132 24 152 0 VNB
port 4 nsew ground bidirectional
rlabel nwell 4 280 24 300 0 VPB
port 5 nsew power bidirectional
rlabel locali 1330 302 1338 310 0 X
port 7 nsew signal output
rlabel locali 1515 302 1522 310 0 X_N
port 8 nsew signal output
<< properties >>
string GENERATOR make build/mag/sulk_xxn2_1.mag
string FIXED_BBOX 0 0 1748 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1748 203
string MASKHINTS_PSDM 0 271 1748 582
string MASKHINTS_HVTP 0 250 1748 544
string MASKHINTS_NPC 0 195 1748 269 163 168 335 326 791 195 865 317 995 195 1069 352 1195 168 1269 269 1595 168 1669 269
<< end >>
