magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1173 -1206 2797 1757
<< nwell >>
rect -38 261 1694 582
<< pwell >>
rect 0 0 1656 200
<< scnmos >>
rect 87 54 117 138
rect 179 54 209 138
rect 271 54 301 138
rect 363 54 393 138
rect 567 54 597 138
rect 659 54 689 138
rect 751 54 781 138
rect 843 54 873 138
rect 1047 54 1077 138
rect 1139 54 1169 138
rect 1231 54 1261 138
rect 1323 54 1353 138
rect 1415 54 1445 138
rect 1507 54 1537 138
<< scpmoshvt >>
rect 87 379 117 497
rect 179 379 209 497
rect 271 379 301 497
rect 363 379 393 497
rect 567 379 597 497
rect 659 379 689 497
rect 751 379 781 497
rect 843 379 873 497
rect 1047 379 1077 497
rect 1139 379 1169 497
rect 1231 379 1261 497
rect 1323 379 1353 497
rect 1415 379 1445 497
rect 1507 379 1537 497
<< ndiff >>
rect 27 113 87 138
rect 27 79 39 113
rect 73 79 87 113
rect 27 54 87 79
rect 117 113 179 138
rect 117 79 131 113
rect 165 79 179 113
rect 117 54 179 79
rect 209 113 271 138
rect 209 79 223 113
rect 257 79 271 113
rect 209 54 271 79
rect 301 113 363 138
rect 301 79 315 113
rect 349 79 363 113
rect 301 54 363 79
rect 393 113 453 138
rect 393 79 407 113
rect 441 79 453 113
rect 393 54 453 79
rect 507 113 567 138
rect 507 79 519 113
rect 553 79 567 113
rect 507 54 567 79
rect 597 113 659 138
rect 597 79 611 113
rect 645 79 659 113
rect 597 54 659 79
rect 689 113 751 138
rect 689 79 703 113
rect 737 79 751 113
rect 689 54 751 79
rect 781 113 843 138
rect 781 79 795 113
rect 829 79 843 113
rect 781 54 843 79
rect 873 113 933 138
rect 873 79 887 113
rect 921 79 933 113
rect 873 54 933 79
rect 987 113 1047 138
rect 987 79 999 113
rect 1033 79 1047 113
rect 987 54 1047 79
rect 1077 113 1139 138
rect 1077 79 1091 113
rect 1125 79 1139 113
rect 1077 54 1139 79
rect 1169 113 1231 138
rect 1169 79 1183 113
rect 1217 79 1231 113
rect 1169 54 1231 79
rect 1261 113 1323 138
rect 1261 79 1275 113
rect 1309 79 1323 113
rect 1261 54 1323 79
rect 1353 113 1415 138
rect 1353 79 1367 113
rect 1401 79 1415 113
rect 1353 54 1415 79
rect 1445 113 1507 138
rect 1445 79 1459 113
rect 1493 79 1507 113
rect 1445 54 1507 79
rect 1537 113 1597 138
rect 1537 79 1551 113
rect 1585 79 1597 113
rect 1537 54 1597 79
<< pdiff >>
rect 27 455 87 497
rect 27 421 39 455
rect 73 421 87 455
rect 27 379 87 421
rect 117 455 179 497
rect 117 421 131 455
rect 165 421 179 455
rect 117 379 179 421
rect 209 455 271 497
rect 209 421 223 455
rect 257 421 271 455
rect 209 379 271 421
rect 301 455 363 497
rect 301 421 315 455
rect 349 421 363 455
rect 301 379 363 421
rect 393 455 453 497
rect 393 421 407 455
rect 441 421 453 455
rect 393 379 453 421
rect 507 455 567 497
rect 507 421 519 455
rect 553 421 567 455
rect 507 379 567 421
rect 597 455 659 497
rect 597 421 611 455
rect 645 421 659 455
rect 597 379 659 421
rect 689 455 751 497
rect 689 421 703 455
rect 737 421 751 455
rect 689 379 751 421
rect 781 455 843 497
rect 781 421 795 455
rect 829 421 843 455
rect 781 379 843 421
rect 873 455 933 497
rect 873 421 887 455
rect 921 421 933 455
rect 873 379 933 421
rect 987 455 1047 497
rect 987 421 999 455
rect 1033 421 1047 455
rect 987 379 1047 421
rect 1077 455 1139 497
rect 1077 421 1091 455
rect 1125 421 1139 455
rect 1077 379 1139 421
rect 1169 455 1231 497
rect 1169 421 1183 455
rect 1217 421 1231 455
rect 1169 379 1231 421
rect 1261 455 1323 497
rect 1261 421 1275 455
rect 1309 421 1323 455
rect 1261 379 1323 421
rect 1353 455 1415 497
rect 1353 421 1367 455
rect 1401 421 1415 455
rect 1353 379 1415 421
rect 1445 455 1507 497
rect 1445 421 1459 455
rect 1493 421 1507 455
rect 1445 379 1507 421
rect 1537 455 1597 497
rect 1537 421 1551 455
rect 1585 421 1597 455
rect 1537 379 1597 421
<< ndiffc >>
rect 39 79 73 113
rect 131 79 165 113
rect 223 79 257 113
rect 315 79 349 113
rect 407 79 441 113
rect 519 79 553 113
rect 611 79 645 113
rect 703 79 737 113
rect 795 79 829 113
rect 887 79 921 113
rect 999 79 1033 113
rect 1091 79 1125 113
rect 1183 79 1217 113
rect 1275 79 1309 113
rect 1367 79 1401 113
rect 1459 79 1493 113
rect 1551 79 1585 113
<< pdiffc >>
rect 39 421 73 455
rect 131 421 165 455
rect 223 421 257 455
rect 315 421 349 455
rect 407 421 441 455
rect 519 421 553 455
rect 611 421 645 455
rect 703 421 737 455
rect 795 421 829 455
rect 887 421 921 455
rect 999 421 1033 455
rect 1091 421 1125 455
rect 1183 421 1217 455
rect 1275 421 1309 455
rect 1367 421 1401 455
rect 1459 421 1493 455
rect 1551 421 1585 455
<< poly >>
rect 87 497 117 523
rect 179 497 209 523
rect 271 497 301 523
rect 363 497 393 523
rect 567 497 597 523
rect 659 497 689 523
rect 751 497 781 523
rect 843 497 873 523
rect 1047 497 1077 523
rect 1139 497 1169 523
rect 1231 497 1261 523
rect 1323 497 1353 523
rect 1415 497 1445 523
rect 1507 497 1537 523
rect 87 307 117 379
rect 179 313 209 379
rect 167 307 221 313
rect 87 297 221 307
rect 87 263 177 297
rect 211 263 221 297
rect 87 253 221 263
rect 87 138 117 253
rect 167 247 221 253
rect 179 138 209 247
rect 271 229 301 379
rect 261 223 315 229
rect 363 223 393 379
rect 567 223 597 379
rect 659 223 689 379
rect 261 213 689 223
rect 261 179 271 213
rect 305 179 689 213
rect 261 169 689 179
rect 261 163 315 169
rect 271 138 301 163
rect 363 138 393 169
rect 567 138 597 169
rect 659 138 689 169
rect 751 307 781 379
rect 843 307 873 379
rect 1047 342 1077 379
rect 1139 342 1169 379
rect 751 297 873 307
rect 751 263 795 297
rect 829 263 873 297
rect 983 332 1169 342
rect 983 298 999 332
rect 1033 298 1169 332
rect 983 288 1169 298
rect 751 253 873 263
rect 751 138 781 253
rect 843 138 873 253
rect 1231 223 1261 379
rect 1323 223 1353 379
rect 1047 213 1353 223
rect 1047 179 1183 213
rect 1217 179 1353 213
rect 1047 169 1353 179
rect 1047 138 1077 169
rect 1139 138 1169 169
rect 1231 138 1261 169
rect 1323 138 1353 169
rect 1415 223 1445 379
rect 1507 223 1537 379
rect 1415 213 1601 223
rect 1415 179 1551 213
rect 1585 179 1601 213
rect 1415 169 1601 179
rect 1415 138 1445 169
rect 1507 138 1537 169
rect 87 28 117 54
rect 179 28 209 54
rect 271 28 301 54
rect 363 28 393 54
rect 567 28 597 54
rect 659 28 689 54
rect 751 28 781 54
rect 843 28 873 54
rect 1047 28 1077 54
rect 1139 28 1169 54
rect 1231 28 1261 54
rect 1323 28 1353 54
rect 1415 28 1445 54
rect 1507 28 1537 54
<< polycont >>
rect 177 263 211 297
rect 271 179 305 213
rect 795 263 829 297
rect 999 298 1033 332
rect 1183 179 1217 213
rect 1551 179 1585 213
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
rect 1627 527 1656 561
rect 39 462 73 471
rect 39 405 73 421
rect 131 455 165 471
rect 131 381 165 421
rect 223 462 257 471
rect 223 405 257 421
rect 315 455 349 471
rect 109 347 165 381
rect 109 213 143 347
rect 315 323 349 421
rect 407 462 441 471
rect 407 405 441 421
rect 519 455 553 471
rect 519 371 553 421
rect 611 462 645 471
rect 611 405 645 421
rect 703 455 737 471
rect 703 371 737 421
rect 795 455 829 527
rect 795 405 829 421
rect 887 455 921 471
rect 887 371 921 421
rect 999 455 1033 527
rect 999 405 1033 421
rect 1091 462 1125 471
rect 519 337 921 371
rect 1091 332 1125 421
rect 1183 455 1217 527
rect 1183 405 1217 421
rect 1275 455 1309 471
rect 177 297 211 313
rect 305 297 431 323
rect 983 298 999 332
rect 1033 298 1049 332
rect 1091 298 1217 332
rect 211 263 795 297
rect 829 263 845 297
rect 177 247 211 263
rect 271 213 305 229
rect 109 179 271 213
rect 39 116 73 129
rect 39 63 73 79
rect 131 113 165 179
rect 271 163 305 179
rect 339 129 373 263
rect 999 213 1033 298
rect 1183 213 1217 298
rect 1275 323 1309 421
rect 1367 455 1401 527
rect 1367 405 1401 421
rect 1459 455 1493 471
rect 1459 323 1493 421
rect 1551 455 1585 527
rect 1551 405 1585 421
rect 1275 221 1351 323
rect 1409 221 1493 323
rect 519 163 921 197
rect 999 179 1125 213
rect 1167 179 1183 213
rect 1217 179 1233 213
rect 131 63 165 79
rect 223 116 257 129
rect 223 63 257 79
rect 315 113 373 129
rect 349 79 373 113
rect 315 63 373 79
rect 407 116 441 129
rect 407 63 441 79
rect 519 113 553 163
rect 519 63 553 79
rect 611 113 645 129
rect 611 17 645 79
rect 703 113 737 163
rect 703 63 737 79
rect 795 116 829 129
rect 795 63 829 79
rect 887 113 921 163
rect 887 63 921 79
rect 999 113 1033 129
rect 999 17 1033 79
rect 1091 116 1125 179
rect 1091 63 1125 79
rect 1183 113 1217 129
rect 1183 17 1217 79
rect 1275 113 1309 221
rect 1275 63 1309 79
rect 1367 113 1401 129
rect 1367 17 1401 79
rect 1459 113 1493 221
rect 1535 179 1551 213
rect 1585 179 1601 213
rect 1459 63 1493 79
rect 1551 113 1585 129
rect 1551 17 1585 79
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
rect 1627 -17 1656 17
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
rect 39 455 73 462
rect 39 428 73 455
rect 223 455 257 462
rect 223 428 257 455
rect 407 455 441 462
rect 407 428 441 455
rect 611 455 645 462
rect 611 428 645 455
rect 1091 455 1125 462
rect 1091 428 1125 455
rect 999 298 1033 332
rect 39 113 73 116
rect 39 82 73 113
rect 1183 179 1217 197
rect 223 113 257 116
rect 223 82 257 113
rect 407 113 441 116
rect 407 82 441 113
rect 795 113 829 116
rect 795 82 829 113
rect 1183 163 1217 179
rect 1091 113 1125 116
rect 1091 82 1125 113
rect 1551 179 1585 197
rect 1551 163 1585 179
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
<< metal1 >>
rect 0 561 1656 592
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
rect 1627 527 1656 561
rect 0 496 1656 527
rect 27 462 85 468
rect 27 428 39 462
rect 73 459 85 462
rect 211 462 269 468
rect 211 459 223 462
rect 73 431 223 459
rect 73 428 85 431
rect 27 422 85 428
rect 211 428 223 431
rect 257 459 269 462
rect 395 462 453 468
rect 395 459 407 462
rect 257 431 407 459
rect 257 428 269 431
rect 211 422 269 428
rect 395 428 407 431
rect 441 459 453 462
rect 599 462 657 468
rect 441 431 514 459
rect 441 428 453 431
rect 395 422 453 428
rect 486 320 514 431
rect 599 428 611 462
rect 645 459 657 462
rect 1079 462 1137 468
rect 1079 459 1091 462
rect 645 431 1091 459
rect 645 428 657 431
rect 599 422 657 428
rect 1079 428 1091 431
rect 1125 428 1137 462
rect 1079 422 1137 428
rect 987 332 1045 338
rect 987 320 999 332
rect 486 298 999 320
rect 1033 298 1045 332
rect 486 292 1045 298
rect 1171 197 1229 203
rect 1171 194 1183 197
rect 486 166 1183 194
rect 27 116 85 122
rect 27 82 39 116
rect 73 113 85 116
rect 211 116 269 122
rect 211 113 223 116
rect 73 85 223 113
rect 73 82 85 85
rect 27 76 85 82
rect 211 82 223 85
rect 257 113 269 116
rect 395 116 453 122
rect 395 113 407 116
rect 257 85 407 113
rect 257 82 269 85
rect 211 76 269 82
rect 395 82 407 85
rect 441 113 453 116
rect 486 113 514 166
rect 1171 163 1183 166
rect 1217 163 1229 197
rect 1171 157 1229 163
rect 1539 197 1597 203
rect 1539 163 1551 197
rect 1585 163 1597 197
rect 1539 157 1597 163
rect 441 85 514 113
rect 783 116 841 122
rect 441 82 453 85
rect 395 76 453 82
rect 783 82 795 116
rect 829 113 841 116
rect 1079 116 1137 122
rect 1079 113 1091 116
rect 829 85 1091 113
rect 829 82 841 85
rect 783 76 841 82
rect 1079 82 1091 85
rect 1125 113 1137 116
rect 1554 113 1582 157
rect 1125 85 1582 113
rect 1125 82 1137 85
rect 1079 76 1137 82
rect 0 17 1656 48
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
rect 1627 -17 1656 17
rect 0 -48 1656 -17
<< labels >>
rlabel locali 318 302 326 310 0 A
port 1 nsew signal input
rlabel locali 134 234 142 242 0 B
port 2 nsew signal input
rlabel metal1 0 -48 1656 48 0 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 0 496 1656 592 0 VPWR
port 6 nsew power bidirectional abutment
rlabel pwell 4 132 24 152 0 VNB
port 4 nsew ground bidirectional
rlabel nwell 4 280 24 300 0 VPB
port 5 nsew power bidirectional
rlabel locali 1330 302 1338 310 0 X
port 7 nsew signal output
rlabel locali 1422 302 1430 310 0 X_N
port 8 nsew signal output
<< properties >>
string GENERATOR make build/mag/sulk_xxn2_1.mag
string FIXED_BBOX 0 0 1656 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1656 203
string MASKHINTS_PSDM 0 271 1656 582
string MASKHINTS_HVTP 0 250 1656 544
string MASKHINTS_NPC 0 195 1656 269 157 159 325 317 775 195 849 317 979 195 1053 352 1163 159 1237 269 1531 159 1605 269
<< end >>
