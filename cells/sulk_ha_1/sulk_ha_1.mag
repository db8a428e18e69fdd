magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1173 -1206 3389 1757
<< nwell >>
rect -38 261 2338 582
<< pwell >>
rect 0 0 2300 200
<< scnmos >>
rect 87 54 117 138
rect 179 54 209 138
rect 383 54 413 138
rect 475 54 505 138
rect 567 54 597 138
rect 659 54 689 138
rect 863 54 893 138
rect 955 54 985 138
rect 1047 54 1077 138
rect 1139 54 1169 138
rect 1343 54 1373 138
rect 1435 54 1465 138
rect 1527 54 1557 138
rect 1619 54 1649 138
rect 1823 54 1853 138
rect 1915 54 1945 138
rect 2007 54 2037 138
rect 2099 54 2129 138
<< scpmoshvt >>
rect 87 379 117 497
rect 179 379 209 497
rect 383 379 413 497
rect 475 379 505 497
rect 567 379 597 497
rect 659 379 689 497
rect 863 379 893 497
rect 955 379 985 497
rect 1047 379 1077 497
rect 1139 379 1169 497
rect 1343 379 1373 497
rect 1435 379 1465 497
rect 1527 379 1557 497
rect 1619 379 1649 497
rect 1823 379 1853 497
rect 1915 379 1945 497
rect 2007 379 2037 497
rect 2099 379 2129 497
<< ndiff >>
rect 27 113 87 138
rect 27 79 39 113
rect 73 79 87 113
rect 27 54 87 79
rect 117 113 179 138
rect 117 79 131 113
rect 165 79 179 113
rect 117 54 179 79
rect 209 113 269 138
rect 209 79 223 113
rect 257 79 269 113
rect 209 54 269 79
rect 323 113 383 138
rect 323 79 335 113
rect 369 79 383 113
rect 323 54 383 79
rect 413 113 475 138
rect 413 79 427 113
rect 461 79 475 113
rect 413 54 475 79
rect 505 113 567 138
rect 505 79 519 113
rect 553 79 567 113
rect 505 54 567 79
rect 597 113 659 138
rect 597 79 611 113
rect 645 79 659 113
rect 597 54 659 79
rect 689 113 749 138
rect 689 79 703 113
rect 737 79 749 113
rect 689 54 749 79
rect 803 113 863 138
rect 803 79 815 113
rect 849 79 863 113
rect 803 54 863 79
rect 893 113 955 138
rect 893 79 907 113
rect 941 79 955 113
rect 893 54 955 79
rect 985 113 1047 138
rect 985 79 999 113
rect 1033 79 1047 113
rect 985 54 1047 79
rect 1077 113 1139 138
rect 1077 79 1091 113
rect 1125 79 1139 113
rect 1077 54 1139 79
rect 1169 113 1229 138
rect 1169 79 1183 113
rect 1217 79 1229 113
rect 1169 54 1229 79
rect 1283 113 1343 138
rect 1283 79 1295 113
rect 1329 79 1343 113
rect 1283 54 1343 79
rect 1373 113 1435 138
rect 1373 79 1387 113
rect 1421 79 1435 113
rect 1373 54 1435 79
rect 1465 113 1527 138
rect 1465 79 1479 113
rect 1513 79 1527 113
rect 1465 54 1527 79
rect 1557 113 1619 138
rect 1557 79 1571 113
rect 1605 79 1619 113
rect 1557 54 1619 79
rect 1649 113 1709 138
rect 1649 79 1663 113
rect 1697 79 1709 113
rect 1649 54 1709 79
rect 1763 113 1823 138
rect 1763 79 1775 113
rect 1809 79 1823 113
rect 1763 54 1823 79
rect 1853 113 1915 138
rect 1853 79 1867 113
rect 1901 79 1915 113
rect 1853 54 1915 79
rect 1945 113 2007 138
rect 1945 79 1959 113
rect 1993 79 2007 113
rect 1945 54 2007 79
rect 2037 113 2099 138
rect 2037 79 2051 113
rect 2085 79 2099 113
rect 2037 54 2099 79
rect 2129 113 2189 138
rect 2129 79 2143 113
rect 2177 79 2189 113
rect 2129 54 2189 79
<< pdiff >>
rect 27 455 87 497
rect 27 421 39 455
rect 73 421 87 455
rect 27 379 87 421
rect 117 455 179 497
rect 117 421 131 455
rect 165 421 179 455
rect 117 379 179 421
rect 209 455 269 497
rect 209 421 223 455
rect 257 421 269 455
rect 209 379 269 421
rect 323 455 383 497
rect 323 421 335 455
rect 369 421 383 455
rect 323 379 383 421
rect 413 455 475 497
rect 413 421 427 455
rect 461 421 475 455
rect 413 379 475 421
rect 505 455 567 497
rect 505 421 519 455
rect 553 421 567 455
rect 505 379 567 421
rect 597 455 659 497
rect 597 421 611 455
rect 645 421 659 455
rect 597 379 659 421
rect 689 455 749 497
rect 689 421 703 455
rect 737 421 749 455
rect 689 379 749 421
rect 803 455 863 497
rect 803 421 815 455
rect 849 421 863 455
rect 803 379 863 421
rect 893 455 955 497
rect 893 421 907 455
rect 941 421 955 455
rect 893 379 955 421
rect 985 455 1047 497
rect 985 421 999 455
rect 1033 421 1047 455
rect 985 379 1047 421
rect 1077 455 1139 497
rect 1077 421 1091 455
rect 1125 421 1139 455
rect 1077 379 1139 421
rect 1169 455 1229 497
rect 1169 421 1183 455
rect 1217 421 1229 455
rect 1169 379 1229 421
rect 1283 455 1343 497
rect 1283 421 1295 455
rect 1329 421 1343 455
rect 1283 379 1343 421
rect 1373 455 1435 497
rect 1373 421 1387 455
rect 1421 421 1435 455
rect 1373 379 1435 421
rect 1465 455 1527 497
rect 1465 421 1479 455
rect 1513 421 1527 455
rect 1465 379 1527 421
rect 1557 455 1619 497
rect 1557 421 1571 455
rect 1605 421 1619 455
rect 1557 379 1619 421
rect 1649 455 1709 497
rect 1649 421 1663 455
rect 1697 421 1709 455
rect 1649 379 1709 421
rect 1763 455 1823 497
rect 1763 421 1775 455
rect 1809 421 1823 455
rect 1763 379 1823 421
rect 1853 455 1915 497
rect 1853 421 1867 455
rect 1901 421 1915 455
rect 1853 379 1915 421
rect 1945 455 2007 497
rect 1945 421 1959 455
rect 1993 421 2007 455
rect 1945 379 2007 421
rect 2037 455 2099 497
rect 2037 421 2051 455
rect 2085 421 2099 455
rect 2037 379 2099 421
rect 2129 455 2189 497
rect 2129 421 2143 455
rect 2177 421 2189 455
rect 2129 379 2189 421
<< ndiffc >>
rect 39 79 73 113
rect 131 79 165 113
rect 223 79 257 113
rect 335 79 369 113
rect 427 79 461 113
rect 519 79 553 113
rect 611 79 645 113
rect 703 79 737 113
rect 815 79 849 113
rect 907 79 941 113
rect 999 79 1033 113
rect 1091 79 1125 113
rect 1183 79 1217 113
rect 1295 79 1329 113
rect 1387 79 1421 113
rect 1479 79 1513 113
rect 1571 79 1605 113
rect 1663 79 1697 113
rect 1775 79 1809 113
rect 1867 79 1901 113
rect 1959 79 1993 113
rect 2051 79 2085 113
rect 2143 79 2177 113
<< pdiffc >>
rect 39 421 73 455
rect 131 421 165 455
rect 223 421 257 455
rect 335 421 369 455
rect 427 421 461 455
rect 519 421 553 455
rect 611 421 645 455
rect 703 421 737 455
rect 815 421 849 455
rect 907 421 941 455
rect 999 421 1033 455
rect 1091 421 1125 455
rect 1183 421 1217 455
rect 1295 421 1329 455
rect 1387 421 1421 455
rect 1479 421 1513 455
rect 1571 421 1605 455
rect 1663 421 1697 455
rect 1775 421 1809 455
rect 1867 421 1901 455
rect 1959 421 1993 455
rect 2051 421 2085 455
rect 2143 421 2177 455
<< poly >>
rect 87 497 117 523
rect 179 497 209 523
rect 383 497 413 523
rect 475 497 505 523
rect 567 497 597 523
rect 659 497 689 523
rect 863 497 893 523
rect 955 497 985 523
rect 1047 497 1077 523
rect 1139 497 1169 523
rect 1343 497 1373 523
rect 1435 497 1465 523
rect 1527 497 1557 523
rect 1619 497 1649 523
rect 1823 497 1853 523
rect 1915 497 1945 523
rect 2007 497 2037 523
rect 2099 497 2129 523
rect 87 342 117 379
rect 179 342 209 379
rect 87 332 273 342
rect 87 298 223 332
rect 257 298 273 332
rect 87 288 273 298
rect 87 138 117 288
rect 179 138 209 288
rect 383 275 413 379
rect 475 275 505 379
rect 383 265 505 275
rect 383 231 427 265
rect 461 231 505 265
rect 383 221 505 231
rect 383 138 413 221
rect 475 138 505 221
rect 567 307 597 379
rect 659 307 689 379
rect 863 307 893 379
rect 955 313 985 379
rect 943 307 997 313
rect 567 297 997 307
rect 567 263 953 297
rect 987 263 997 297
rect 567 253 997 263
rect 567 138 597 253
rect 659 138 689 253
rect 863 138 893 253
rect 943 247 997 253
rect 955 138 985 247
rect 1047 229 1077 379
rect 1037 223 1091 229
rect 1139 223 1169 379
rect 1343 223 1373 379
rect 1435 223 1465 379
rect 1037 213 1465 223
rect 1037 179 1047 213
rect 1081 179 1465 213
rect 1037 169 1465 179
rect 1037 163 1091 169
rect 1047 138 1077 163
rect 1139 138 1169 169
rect 1343 138 1373 169
rect 1435 138 1465 169
rect 1527 307 1557 379
rect 1619 307 1649 379
rect 1823 342 1853 379
rect 1915 342 1945 379
rect 1527 297 1649 307
rect 1527 263 1571 297
rect 1605 263 1649 297
rect 1759 332 1945 342
rect 1759 298 1775 332
rect 1809 298 1945 332
rect 1759 288 1945 298
rect 1527 253 1649 263
rect 1527 138 1557 253
rect 1619 138 1649 253
rect 2007 223 2037 379
rect 2099 223 2129 379
rect 1823 213 2129 223
rect 1823 179 1959 213
rect 1993 179 2129 213
rect 1823 169 2129 179
rect 1823 138 1853 169
rect 1915 138 1945 169
rect 2007 138 2037 169
rect 2099 138 2129 169
rect 87 28 117 54
rect 179 28 209 54
rect 383 28 413 54
rect 475 28 505 54
rect 567 28 597 54
rect 659 28 689 54
rect 863 28 893 54
rect 955 28 985 54
rect 1047 28 1077 54
rect 1139 28 1169 54
rect 1343 28 1373 54
rect 1435 28 1465 54
rect 1527 28 1557 54
rect 1619 28 1649 54
rect 1823 28 1853 54
rect 1915 28 1945 54
rect 2007 28 2037 54
rect 2099 28 2129 54
<< polycont >>
rect 223 298 257 332
rect 427 231 461 265
rect 953 263 987 297
rect 1047 179 1081 213
rect 1571 263 1605 297
rect 1775 298 1809 332
rect 1959 179 1993 213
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
rect 2271 527 2300 561
rect 39 455 73 527
rect 39 405 73 421
rect 131 455 165 471
rect 39 113 73 129
rect 39 17 73 79
rect 131 113 165 421
rect 223 455 257 527
rect 223 405 257 421
rect 335 455 369 471
rect 335 371 369 421
rect 427 455 461 527
rect 427 405 461 421
rect 519 455 553 471
rect 519 371 553 421
rect 611 455 645 527
rect 611 405 645 421
rect 703 455 737 471
rect 703 371 737 421
rect 815 462 849 471
rect 815 405 849 421
rect 907 455 941 471
rect 907 381 941 421
rect 999 462 1033 471
rect 999 405 1033 421
rect 1091 455 1125 471
rect 223 354 737 371
rect 207 337 737 354
rect 885 347 941 381
rect 207 332 273 337
rect 207 298 223 332
rect 257 298 273 332
rect 885 323 919 347
rect 1091 323 1125 421
rect 1183 462 1217 471
rect 1183 405 1217 421
rect 1295 455 1329 471
rect 1295 371 1329 421
rect 1387 462 1421 471
rect 1387 405 1421 421
rect 1479 455 1513 471
rect 1479 371 1513 421
rect 1571 455 1605 527
rect 1571 405 1605 421
rect 1663 455 1697 471
rect 1663 371 1697 421
rect 1775 455 1809 527
rect 1775 405 1809 421
rect 1867 462 1901 471
rect 1295 337 1697 371
rect 1867 332 1901 421
rect 1959 455 1993 527
rect 1959 405 1993 421
rect 2051 455 2085 471
rect 223 197 257 298
rect 857 265 919 323
rect 411 231 427 265
rect 461 231 919 265
rect 953 297 987 313
rect 1041 297 1167 323
rect 1759 298 1775 332
rect 1809 298 1825 332
rect 1867 298 1993 332
rect 987 263 1571 297
rect 1605 263 1621 297
rect 953 247 987 263
rect 857 221 919 231
rect 885 213 919 221
rect 1047 213 1081 229
rect 335 163 737 197
rect 885 179 1047 213
rect 131 63 165 79
rect 223 113 257 129
rect 223 17 257 79
rect 335 113 369 163
rect 335 63 369 79
rect 427 113 461 129
rect 427 17 461 79
rect 519 113 553 163
rect 519 63 553 79
rect 611 116 645 129
rect 611 63 645 79
rect 703 113 737 163
rect 703 63 737 79
rect 815 116 849 129
rect 815 63 849 79
rect 907 113 941 179
rect 1047 163 1081 179
rect 1115 129 1149 263
rect 1775 213 1809 298
rect 1959 213 1993 298
rect 1295 163 1697 197
rect 1775 179 1901 213
rect 1943 179 1959 213
rect 1993 179 2009 213
rect 907 63 941 79
rect 999 116 1033 129
rect 999 63 1033 79
rect 1091 113 1149 129
rect 1125 79 1149 113
rect 1091 63 1149 79
rect 1183 116 1217 129
rect 1183 63 1217 79
rect 1295 113 1329 163
rect 1295 63 1329 79
rect 1387 113 1421 129
rect 1387 17 1421 79
rect 1479 113 1513 163
rect 1479 63 1513 79
rect 1571 116 1605 129
rect 1571 63 1605 79
rect 1663 113 1697 163
rect 1663 63 1697 79
rect 1775 113 1809 129
rect 1775 17 1809 79
rect 1867 116 1901 179
rect 1867 63 1901 79
rect 1959 113 1993 129
rect 1959 17 1993 79
rect 2051 113 2085 421
rect 2143 455 2177 527
rect 2143 405 2177 421
rect 2051 63 2085 79
rect 2143 113 2177 129
rect 2143 17 2177 79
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
rect 2271 -17 2300 17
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
rect 815 455 849 462
rect 815 428 849 455
rect 999 455 1033 462
rect 999 428 1033 455
rect 1183 455 1217 462
rect 1183 428 1217 455
rect 1387 455 1421 462
rect 1387 428 1421 455
rect 1867 455 1901 462
rect 1867 428 1901 455
rect 1775 298 1809 332
rect 223 163 257 197
rect 611 113 645 116
rect 611 82 645 113
rect 815 113 849 116
rect 815 82 849 113
rect 1959 179 1993 197
rect 999 113 1033 116
rect 999 82 1033 113
rect 1183 113 1217 116
rect 1183 82 1217 113
rect 1571 113 1605 116
rect 1571 82 1605 113
rect 1959 163 1993 179
rect 1867 113 1901 116
rect 1867 82 1901 113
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
<< metal1 >>
rect 0 561 2300 592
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
rect 2271 527 2300 561
rect 0 496 2300 527
rect 803 462 861 468
rect 803 428 815 462
rect 849 459 861 462
rect 987 462 1045 468
rect 987 459 999 462
rect 849 431 999 459
rect 849 428 861 431
rect 803 422 861 428
rect 987 428 999 431
rect 1033 459 1045 462
rect 1171 462 1229 468
rect 1171 459 1183 462
rect 1033 431 1183 459
rect 1033 428 1045 431
rect 987 422 1045 428
rect 1171 428 1183 431
rect 1217 459 1229 462
rect 1375 462 1433 468
rect 1217 431 1290 459
rect 1217 428 1229 431
rect 1171 422 1229 428
rect 1262 320 1290 431
rect 1375 428 1387 462
rect 1421 459 1433 462
rect 1855 462 1913 468
rect 1855 459 1867 462
rect 1421 431 1867 459
rect 1421 428 1433 431
rect 1375 422 1433 428
rect 1855 428 1867 431
rect 1901 428 1913 462
rect 1855 422 1913 428
rect 1763 332 1821 338
rect 1763 320 1775 332
rect 1262 298 1775 320
rect 1809 298 1821 332
rect 1262 292 1821 298
rect 211 197 269 203
rect 211 163 223 197
rect 257 163 269 197
rect 1947 197 2005 203
rect 1947 194 1959 197
rect 211 157 269 163
rect 1262 166 1959 194
rect 226 113 254 157
rect 599 116 657 122
rect 599 113 611 116
rect 226 85 611 113
rect 599 82 611 85
rect 645 82 657 116
rect 599 76 657 82
rect 803 116 861 122
rect 803 82 815 116
rect 849 113 861 116
rect 987 116 1045 122
rect 987 113 999 116
rect 849 85 999 113
rect 849 82 861 85
rect 803 76 861 82
rect 987 82 999 85
rect 1033 113 1045 116
rect 1171 116 1229 122
rect 1171 113 1183 116
rect 1033 85 1183 113
rect 1033 82 1045 85
rect 987 76 1045 82
rect 1171 82 1183 85
rect 1217 113 1229 116
rect 1262 113 1290 166
rect 1947 163 1959 166
rect 1993 163 2005 197
rect 1947 157 2005 163
rect 1217 85 1290 113
rect 1559 116 1617 122
rect 1217 82 1229 85
rect 1171 76 1229 82
rect 1559 82 1571 116
rect 1605 113 1617 116
rect 1855 116 1913 122
rect 1855 113 1867 116
rect 1605 85 1867 113
rect 1605 82 1617 85
rect 1559 76 1617 82
rect 1855 82 1867 85
rect 1901 82 1913 116
rect 1855 76 1913 82
rect 0 17 2300 48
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
rect 2271 -17 2300 17
rect 0 -48 2300 -17
<< labels >>
rlabel locali 1054 302 1062 310 0 A
port 1 nsew signal input
rlabel locali 870 234 878 242 0 B
port 2 nsew signal input
rlabel metal1 0 -48 2300 48 0 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 0 496 2300 592 0 VPWR
port 6 nsew power bidirectional abutment
rlabel pwell 4 132 24 152 0 VNB
port 4 nsew ground bidirectional
rlabel nwell 4 280 24 300 0 VPB
port 5 nsew power bidirectional
rlabel locali 134 302 142 310 0 COUT
port 7 nsew signal output
rlabel locali 2066 302 2074 310 0 SUM
port 8 nsew signal output
<< properties >>
string GENERATOR make build/mag/sulk_ha_1.mag
string FIXED_BBOX 0 0 2300 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 2300 203
string MASKHINTS_PSDM 0 271 2300 582
string MASKHINTS_HVTP 0 250 2300 544
string MASKHINTS_NPC 0 195 2300 269 203 195 277 352 407 195 481 285 933 159 1101 317 1551 195 1625 317 1755 195 1829 352 1939 159 2013 269
<< end >>
