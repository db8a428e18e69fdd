magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -989 1398 2021 1757
rect -1173 -881 2021 1398
rect -1173 -1206 1837 -881
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 0 0 920 200
<< scnmos >>
rect 87 54 117 138
rect 179 54 209 138
rect 271 54 301 138
rect 363 54 393 138
rect 455 54 485 138
rect 547 54 577 138
<< scpmoshvt >>
rect 271 379 301 497
rect 363 379 393 497
rect 455 379 485 497
rect 547 379 577 497
rect 639 379 669 497
rect 731 379 761 497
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
rect 393 113 455 138
rect 393 79 407 113
rect 441 79 455 113
rect 393 54 455 79
rect 485 113 547 138
rect 485 79 499 113
rect 533 79 547 113
rect 485 54 547 79
rect 577 113 637 138
rect 577 79 591 113
rect 625 79 637 113
rect 577 54 637 79
<< pdiff >>
rect 211 455 271 497
rect 211 421 223 455
rect 257 421 271 455
rect 211 379 271 421
rect 301 455 363 497
rect 301 421 315 455
rect 349 421 363 455
rect 301 379 363 421
rect 393 455 455 497
rect 393 421 407 455
rect 441 421 455 455
rect 393 379 455 421
rect 485 455 547 497
rect 485 421 499 455
rect 533 421 547 455
rect 485 379 547 421
rect 577 455 639 497
rect 577 421 591 455
rect 625 421 639 455
rect 577 379 639 421
rect 669 455 731 497
rect 669 421 683 455
rect 717 421 731 455
rect 669 379 731 421
rect 761 455 821 497
rect 761 421 775 455
rect 809 421 821 455
rect 761 379 821 421
<< ndiffc >>
rect 39 79 73 113
rect 131 79 165 113
rect 223 79 257 113
rect 315 79 349 113
rect 407 79 441 113
rect 499 79 533 113
rect 591 79 625 113
<< pdiffc >>
rect 223 421 257 455
rect 315 421 349 455
rect 407 421 441 455
rect 499 421 533 455
rect 591 421 625 455
rect 683 421 717 455
rect 775 421 809 455
<< poly >>
rect 271 497 301 523
rect 363 497 393 523
rect 455 497 485 523
rect 547 497 577 523
rect 639 497 669 523
rect 731 497 761 523
rect 271 333 301 379
rect 363 333 393 379
rect 455 333 485 379
rect 547 333 577 379
rect 271 323 577 333
rect 271 289 315 323
rect 349 289 577 323
rect 271 279 577 289
rect 87 217 223 233
rect 87 183 179 217
rect 213 183 223 217
rect 87 167 223 183
rect 87 138 117 167
rect 179 138 209 167
rect 271 138 301 279
rect 363 138 393 279
rect 455 138 485 279
rect 547 138 577 279
rect 639 265 669 379
rect 731 265 761 379
rect 621 249 761 265
rect 621 215 631 249
rect 665 215 761 249
rect 621 199 761 215
rect 87 28 117 54
rect 179 28 209 54
rect 271 28 301 54
rect 363 28 393 54
rect 455 28 485 54
rect 547 28 577 54
<< polycont >>
rect 315 289 349 323
rect 179 183 213 217
rect 631 215 665 249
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
rect 111 129 145 527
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
rect 683 455 737 471
rect 717 421 737 455
rect 683 405 737 421
rect 775 462 809 471
rect 775 405 809 421
rect 631 249 665 265
rect 179 217 213 233
rect 499 217 631 249
rect 213 215 631 217
rect 213 183 533 215
rect 631 199 665 215
rect 179 167 213 183
rect 39 116 73 129
rect 39 63 73 79
rect 111 113 165 129
rect 111 79 131 113
rect 111 63 165 79
rect 223 116 257 129
rect 223 63 257 79
rect 315 113 349 129
rect 315 17 349 79
rect 407 116 441 129
rect 407 63 441 79
rect 499 113 533 183
rect 499 63 533 79
rect 591 116 625 129
rect 591 63 625 79
rect 703 17 737 405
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
rect 775 455 809 462
rect 775 428 809 455
rect 39 113 73 116
rect 39 82 73 113
rect 223 113 257 116
rect 223 82 257 113
rect 407 113 441 116
rect 407 82 441 113
rect 591 113 625 116
rect 591 82 625 113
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
rect 763 462 821 468
rect 763 459 775 462
rect 625 431 775 459
rect 625 428 637 431
rect 579 422 637 428
rect 763 428 775 431
rect 809 428 821 462
rect 763 422 821 428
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
string MASKHINTS_NPC 0 195 920 269 159 163 233 269 295 195 369 343
<< end >>
