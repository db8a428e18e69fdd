magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -990 1410 2040 1757
rect -1174 -881 2040 1410
rect -1174 -1206 1838 -881
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 0 0 920 200
<< scnmos >>
rect 86 54 118 150
rect 178 54 210 150
rect 270 54 302 150
rect 362 54 394 150
rect 454 54 486 150
rect 546 54 578 150
<< scpmoshvt >>
rect 270 379 302 497
rect 362 379 394 497
rect 454 379 486 497
rect 546 379 578 497
rect 636 379 680 497
rect 736 379 780 497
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
rect 394 119 454 150
rect 394 85 407 119
rect 441 85 454 119
rect 394 54 454 85
rect 486 119 546 150
rect 486 85 499 119
rect 533 85 546 119
rect 486 54 546 85
rect 578 119 637 150
rect 578 85 591 119
rect 625 85 637 119
rect 578 54 637 85
<< pdiff >>
rect 211 455 270 497
rect 211 421 223 455
rect 257 421 270 455
rect 211 379 270 421
rect 302 455 362 497
rect 302 421 315 455
rect 349 421 362 455
rect 302 379 362 421
rect 394 455 454 497
rect 394 421 407 455
rect 441 421 454 455
rect 394 379 454 421
rect 486 455 546 497
rect 486 421 499 455
rect 533 421 546 455
rect 486 379 546 421
rect 578 455 636 497
rect 578 421 591 455
rect 625 421 636 455
rect 578 379 636 421
rect 680 455 736 497
rect 680 421 691 455
rect 725 421 736 455
rect 680 379 736 421
rect 780 455 837 497
rect 780 421 791 455
rect 825 421 837 455
rect 780 379 837 421
<< ndiffc >>
rect 39 85 73 119
rect 131 85 165 119
rect 223 85 257 119
rect 315 85 349 119
rect 407 85 441 119
rect 499 85 533 119
rect 591 85 625 119
<< pdiffc >>
rect 223 421 257 455
rect 315 421 349 455
rect 407 421 441 455
rect 499 421 533 455
rect 591 421 625 455
rect 691 421 725 455
rect 791 421 825 455
<< poly >>
rect 270 497 302 523
rect 362 497 394 523
rect 454 497 486 523
rect 546 497 578 523
rect 636 497 680 523
rect 736 497 780 523
rect 270 333 302 379
rect 362 333 394 379
rect 454 333 486 379
rect 546 333 578 379
rect 270 323 578 333
rect 270 289 315 323
rect 349 289 578 323
rect 270 279 578 289
rect 86 222 223 238
rect 86 188 179 222
rect 213 188 223 222
rect 86 172 223 188
rect 86 150 118 172
rect 178 150 210 172
rect 270 150 302 279
rect 362 150 394 279
rect 454 150 486 279
rect 546 150 578 279
rect 636 265 680 379
rect 736 265 780 379
rect 625 249 780 265
rect 625 215 635 249
rect 669 215 780 249
rect 625 199 780 215
rect 86 28 118 54
rect 178 28 210 54
rect 270 28 302 54
rect 362 28 394 54
rect 454 28 486 54
rect 546 28 578 54
<< polycont >>
rect 315 289 349 323
rect 179 188 213 222
rect 635 215 669 249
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
rect 891 527 920 561
rect 111 135 145 527
rect 223 462 257 471
rect 223 405 257 421
rect 315 455 349 527
rect 315 405 349 421
rect 407 462 441 471
rect 407 405 441 421
rect 499 455 533 471
rect 299 289 315 323
rect 349 289 431 323
rect 499 249 533 421
rect 591 462 625 471
rect 591 405 625 421
rect 691 455 745 471
rect 725 421 745 455
rect 691 405 745 421
rect 791 462 825 471
rect 791 405 825 421
rect 635 249 669 265
rect 179 222 213 238
rect 499 222 635 249
rect 213 215 635 222
rect 213 188 533 215
rect 635 199 669 215
rect 179 172 213 188
rect 39 119 73 135
rect 39 69 73 82
rect 111 119 165 135
rect 111 85 131 119
rect 111 69 165 85
rect 223 119 257 135
rect 223 69 257 82
rect 315 119 349 135
rect 315 17 349 85
rect 407 119 441 135
rect 407 69 441 82
rect 499 119 533 188
rect 499 69 533 85
rect 591 119 625 135
rect 591 69 625 82
rect 711 17 745 405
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
rect 891 -17 920 17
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
rect 223 455 257 462
rect 223 428 257 455
rect 407 455 441 462
rect 407 428 441 455
rect 591 455 625 462
rect 591 428 625 455
rect 791 455 825 462
rect 791 428 825 455
rect 39 85 73 116
rect 39 82 73 85
rect 223 85 257 116
rect 223 82 257 85
rect 407 85 441 116
rect 407 82 441 85
rect 591 85 625 116
rect 591 82 625 85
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
<< metal1 >>
rect 0 561 920 592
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
rect 891 527 920 561
rect 0 496 920 527
rect 211 462 269 468
rect 211 428 223 462
rect 257 459 269 462
rect 395 462 453 468
rect 395 459 407 462
rect 257 431 407 459
rect 257 428 269 431
rect 211 422 269 428
rect 395 428 407 431
rect 441 459 453 462
rect 579 462 637 468
rect 579 459 591 462
rect 441 431 591 459
rect 441 428 453 431
rect 395 422 453 428
rect 579 428 591 431
rect 625 459 637 462
rect 779 462 837 468
rect 779 459 791 462
rect 625 431 791 459
rect 625 428 637 431
rect 579 422 637 428
rect 779 428 791 431
rect 825 428 837 462
rect 779 422 837 428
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
rect 579 116 637 122
rect 579 113 591 116
rect 441 85 591 113
rect 441 82 453 85
rect 395 76 453 82
rect 579 82 591 85
rect 625 82 637 116
rect 579 76 637 82
rect 0 17 920 48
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
rect 891 -17 920 17
rect 0 -48 920 -17
<< labels >>
rlabel locali 318 302 326 310 0 A
port 1 nsew signal input
rlabel metal1 0 -48 920 48 0 VGND
port 2 nsew ground bidirectional abutment
rlabel metal1 0 496 920 592 0 VPWR
port 5 nsew power bidirectional abutment
rlabel pwell 4 132 24 152 0 VNB
port 3 nsew ground bidirectional
rlabel nwell 4 280 24 300 0 VPB
port 4 nsew power bidirectional
rlabel locali 502 302 510 310 0 Y
port 6 nsew signal output
<< properties >>
string GENERATOR make build/mag/sulk_inv_st_1.mag
string FIXED_BBOX 0 0 920 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 920 203
string MASKHINTS_PSDM 0 271 920 582
string MASKHINTS_HVTP 0 250 920 544
string MASKHINTS_NPC 0 195 920 269 159 168 233 269 295 195 369 343
<< end >>
