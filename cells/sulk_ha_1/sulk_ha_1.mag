magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1174 -1206 3422 1757
<< nwell >>
rect -38 261 2338 582
<< pwell >>
rect 0 0 2300 200
<< scnmos >>
rect 86 54 118 150
rect 178 54 210 150
rect 382 54 414 150
rect 474 54 506 150
rect 566 54 598 150
rect 658 54 690 150
rect 860 54 900 150
rect 956 54 996 150
rect 1052 54 1092 150
rect 1148 54 1188 150
rect 1358 54 1390 150
rect 1450 54 1482 150
rect 1542 54 1574 150
rect 1634 54 1666 150
rect 1842 54 1874 150
rect 1942 54 1974 150
rect 2038 54 2070 150
rect 2130 54 2162 150
<< scpmoshvt >>
rect 86 379 118 497
rect 178 379 210 497
rect 382 379 414 497
rect 474 379 506 497
rect 566 379 598 497
rect 658 379 690 497
rect 864 379 896 497
rect 960 379 992 497
rect 1056 379 1088 497
rect 1152 379 1184 497
rect 1358 379 1390 497
rect 1450 379 1482 497
rect 1542 379 1574 497
rect 1634 379 1666 497
rect 1836 379 1880 497
rect 1936 379 1980 497
rect 2038 379 2070 497
rect 2130 379 2162 497
<< ndiff >>
rect 27 119 86 150
rect 27 85 39 119
rect 73 85 86 119
rect 27 54 86 85
rect 118 119 178 150
rect 118 85 131 119
rect 165 85 178 119
rect 118 54 178 85
rect 210 119 269 150
rect 210 85 223 119
rect 257 85 269 119
rect 210 54 269 85
rect 323 119 382 150
rect 323 85 335 119
rect 369 85 382 119
rect 323 54 382 85
rect 414 119 474 150
rect 414 85 427 119
rect 461 85 474 119
rect 414 54 474 85
rect 506 119 566 150
rect 506 85 519 119
rect 553 85 566 119
rect 506 54 566 85
rect 598 119 658 150
rect 598 85 611 119
rect 645 85 658 119
rect 598 54 658 85
rect 690 119 749 150
rect 690 85 703 119
rect 737 85 749 119
rect 690 54 749 85
rect 803 119 860 150
rect 803 85 815 119
rect 849 85 860 119
rect 803 54 860 85
rect 900 119 956 150
rect 900 85 911 119
rect 945 85 956 119
rect 900 54 956 85
rect 996 119 1052 150
rect 996 85 1007 119
rect 1041 85 1052 119
rect 996 54 1052 85
rect 1092 119 1148 150
rect 1092 85 1103 119
rect 1137 85 1148 119
rect 1092 54 1148 85
rect 1188 119 1245 150
rect 1188 85 1199 119
rect 1233 85 1245 119
rect 1188 54 1245 85
rect 1299 119 1358 150
rect 1299 85 1311 119
rect 1345 85 1358 119
rect 1299 54 1358 85
rect 1390 119 1450 150
rect 1390 85 1403 119
rect 1437 85 1450 119
rect 1390 54 1450 85
rect 1482 119 1542 150
rect 1482 85 1495 119
rect 1529 85 1542 119
rect 1482 54 1542 85
rect 1574 119 1634 150
rect 1574 85 1587 119
rect 1621 85 1634 119
rect 1574 54 1634 85
rect 1666 119 1725 150
rect 1666 85 1679 119
rect 1713 85 1725 119
rect 1666 54 1725 85
rect 1779 119 1842 150
rect 1779 85 1791 119
rect 1825 85 1842 119
rect 1779 54 1842 85
rect 1874 119 1942 150
rect 1874 85 1891 119
rect 1925 85 1942 119
rect 1874 54 1942 85
rect 1974 119 2038 150
rect 1974 85 1991 119
rect 2025 85 2038 119
rect 1974 54 2038 85
rect 2070 119 2130 150
rect 2070 85 2083 119
rect 2117 85 2130 119
rect 2070 54 2130 85
rect 2162 119 2221 150
rect 2162 85 2175 119
rect 2209 85 2221 119
rect 2162 54 2221 85
<< pdiff >>
rect 27 455 86 497
rect 27 421 39 455
rect 73 421 86 455
rect 27 379 86 421
rect 118 455 178 497
rect 118 421 131 455
rect 165 421 178 455
rect 118 379 178 421
rect 210 455 269 497
rect 210 421 223 455
rect 257 421 269 455
rect 210 379 269 421
rect 323 455 382 497
rect 323 421 335 455
rect 369 421 382 455
rect 323 379 382 421
rect 414 455 474 497
rect 414 421 427 455
rect 461 421 474 455
rect 414 379 474 421
rect 506 455 566 497
rect 506 421 519 455
rect 553 421 566 455
rect 506 379 566 421
rect 598 455 658 497
rect 598 421 611 455
rect 645 421 658 455
rect 598 379 658 421
rect 690 455 749 497
rect 690 421 703 455
rect 737 421 749 455
rect 690 379 749 421
rect 803 455 864 497
rect 803 421 815 455
rect 849 421 864 455
rect 803 379 864 421
rect 896 455 960 497
rect 896 421 911 455
rect 945 421 960 455
rect 896 379 960 421
rect 992 455 1056 497
rect 992 421 1007 455
rect 1041 421 1056 455
rect 992 379 1056 421
rect 1088 455 1152 497
rect 1088 421 1103 455
rect 1137 421 1152 455
rect 1088 379 1152 421
rect 1184 455 1245 497
rect 1184 421 1199 455
rect 1233 421 1245 455
rect 1184 379 1245 421
rect 1299 455 1358 497
rect 1299 421 1311 455
rect 1345 421 1358 455
rect 1299 379 1358 421
rect 1390 455 1450 497
rect 1390 421 1403 455
rect 1437 421 1450 455
rect 1390 379 1450 421
rect 1482 455 1542 497
rect 1482 421 1495 455
rect 1529 421 1542 455
rect 1482 379 1542 421
rect 1574 455 1634 497
rect 1574 421 1587 455
rect 1621 421 1634 455
rect 1574 379 1634 421
rect 1666 455 1725 497
rect 1666 421 1679 455
rect 1713 421 1725 455
rect 1666 379 1725 421
rect 1779 455 1836 497
rect 1779 421 1791 455
rect 1825 421 1836 455
rect 1779 379 1836 421
rect 1880 455 1936 497
rect 1880 421 1891 455
rect 1925 421 1936 455
rect 1880 379 1936 421
rect 1980 455 2038 497
rect 1980 421 1991 455
rect 2025 421 2038 455
rect 1980 379 2038 421
rect 2070 455 2130 497
rect 2070 421 2083 455
rect 2117 421 2130 455
rect 2070 379 2130 421
rect 2162 455 2221 497
rect 2162 421 2175 455
rect 2209 421 2221 455
rect 2162 379 2221 421
<< ndiffc >>
rect 39 85 73 119
rect 131 85 165 119
rect 223 85 257 119
rect 335 85 369 119
rect 427 85 461 119
rect 519 85 553 119
rect 611 85 645 119
rect 703 85 737 119
rect 815 85 849 119
rect 911 85 945 119
rect 1007 85 1041 119
rect 1103 85 1137 119
rect 1199 85 1233 119
rect 1311 85 1345 119
rect 1403 85 1437 119
rect 1495 85 1529 119
rect 1587 85 1621 119
rect 1679 85 1713 119
rect 1791 85 1825 119
rect 1891 85 1925 119
rect 1991 85 2025 119
rect 2083 85 2117 119
rect 2175 85 2209 119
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
rect 911 421 945 455
rect 1007 421 1041 455
rect 1103 421 1137 455
rect 1199 421 1233 455
rect 1311 421 1345 455
rect 1403 421 1437 455
rect 1495 421 1529 455
rect 1587 421 1621 455
rect 1679 421 1713 455
rect 1791 421 1825 455
rect 1891 421 1925 455
rect 1991 421 2025 455
rect 2083 421 2117 455
rect 2175 421 2209 455
<< poly >>
rect 86 497 118 523
rect 178 497 210 523
rect 382 497 414 523
rect 474 497 506 523
rect 566 497 598 523
rect 658 497 690 523
rect 864 497 896 523
rect 960 497 992 523
rect 1056 497 1088 523
rect 1152 497 1184 523
rect 1358 497 1390 523
rect 1450 497 1482 523
rect 1542 497 1574 523
rect 1634 497 1666 523
rect 1836 497 1880 523
rect 1936 497 1980 523
rect 2038 497 2070 523
rect 2130 497 2162 523
rect 86 342 118 379
rect 178 342 210 379
rect 86 332 273 342
rect 86 298 223 332
rect 257 298 273 332
rect 86 288 273 298
rect 86 150 118 288
rect 178 150 210 288
rect 382 281 414 379
rect 474 281 506 379
rect 382 271 506 281
rect 382 237 427 271
rect 461 237 506 271
rect 382 227 506 237
rect 382 150 414 227
rect 474 150 506 227
rect 566 316 598 379
rect 658 316 690 379
rect 864 353 896 379
rect 960 353 992 379
rect 1056 353 1088 379
rect 1152 353 1184 379
rect 860 316 900 353
rect 956 322 996 353
rect 949 316 1003 322
rect 566 306 1003 316
rect 566 272 959 306
rect 993 272 1003 306
rect 566 262 1003 272
rect 566 150 598 262
rect 658 150 690 262
rect 860 150 900 262
rect 949 256 1003 262
rect 956 150 996 256
rect 1052 238 1092 353
rect 1047 232 1101 238
rect 1148 232 1188 353
rect 1358 232 1390 379
rect 1450 232 1482 379
rect 1047 222 1482 232
rect 1047 188 1057 222
rect 1091 188 1482 222
rect 1047 178 1482 188
rect 1047 172 1101 178
rect 1052 150 1092 172
rect 1148 150 1188 178
rect 1358 150 1390 178
rect 1450 150 1482 178
rect 1542 307 1574 379
rect 1634 307 1666 379
rect 1836 342 1880 379
rect 1936 342 1980 379
rect 1542 297 1666 307
rect 1542 263 1587 297
rect 1621 263 1666 297
rect 1775 332 1980 342
rect 1775 298 1791 332
rect 1825 298 1980 332
rect 1775 288 1980 298
rect 1542 253 1666 263
rect 1542 150 1574 253
rect 1634 150 1666 253
rect 2038 232 2070 379
rect 2130 232 2162 379
rect 1836 222 2162 232
rect 1836 188 1991 222
rect 2025 188 2162 222
rect 1836 178 2162 188
rect 1836 176 1880 178
rect 1936 176 1980 178
rect 1842 150 1874 176
rect 1942 150 1974 176
rect 2038 150 2070 178
rect 2130 150 2162 178
rect 86 28 118 54
rect 178 28 210 54
rect 382 28 414 54
rect 474 28 506 54
rect 566 28 598 54
rect 658 28 690 54
rect 860 28 900 54
rect 956 28 996 54
rect 1052 28 1092 54
rect 1148 28 1188 54
rect 1358 28 1390 54
rect 1450 28 1482 54
rect 1542 28 1574 54
rect 1634 28 1666 54
rect 1842 28 1874 54
rect 1942 28 1974 54
rect 2038 28 2070 54
rect 2130 28 2162 54
<< polycont >>
rect 223 298 257 332
rect 427 237 461 271
rect 959 272 993 306
rect 1057 188 1091 222
rect 1587 263 1621 297
rect 1791 298 1825 332
rect 1991 188 2025 222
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
rect 39 119 73 135
rect 39 17 73 85
rect 131 119 165 421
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
rect 911 455 945 471
rect 911 390 945 421
rect 1007 462 1041 471
rect 1007 405 1041 421
rect 1103 455 1137 471
rect 223 354 737 371
rect 207 337 737 354
rect 889 356 945 390
rect 207 332 273 337
rect 207 298 223 332
rect 257 298 273 332
rect 889 323 923 356
rect 1103 323 1137 421
rect 1199 462 1233 471
rect 1199 405 1233 421
rect 1311 455 1345 471
rect 1311 371 1345 421
rect 1403 462 1437 471
rect 1403 405 1437 421
rect 1495 455 1529 471
rect 1495 371 1529 421
rect 1587 455 1621 527
rect 1587 405 1621 421
rect 1679 455 1713 471
rect 1679 371 1713 421
rect 1791 455 1825 527
rect 1791 405 1825 421
rect 1891 462 1925 471
rect 1311 337 1713 371
rect 1891 332 1925 421
rect 1991 455 2025 527
rect 1991 405 2025 421
rect 2083 455 2117 471
rect 223 203 257 298
rect 857 271 923 323
rect 411 237 427 271
rect 461 237 923 271
rect 959 306 993 322
rect 1041 306 1167 323
rect 993 297 1167 306
rect 1775 298 1791 332
rect 1825 298 1841 332
rect 1891 298 2025 332
rect 993 272 1587 297
rect 959 256 993 272
rect 1127 263 1587 272
rect 1621 263 1637 297
rect 857 222 923 237
rect 1057 222 1091 238
rect 857 221 1057 222
rect 335 169 737 203
rect 889 188 1057 221
rect 131 69 165 85
rect 223 119 257 135
rect 223 17 257 85
rect 335 119 369 169
rect 335 69 369 85
rect 427 119 461 135
rect 427 17 461 85
rect 519 119 553 169
rect 519 69 553 85
rect 611 119 645 135
rect 611 69 645 82
rect 703 119 737 169
rect 703 69 737 85
rect 815 119 849 135
rect 815 69 849 82
rect 911 119 945 188
rect 1057 172 1091 188
rect 1127 135 1161 263
rect 1791 222 1825 298
rect 1991 222 2025 298
rect 2083 323 2117 421
rect 2175 455 2209 527
rect 2175 405 2209 421
rect 1311 169 1713 203
rect 1791 188 1925 222
rect 1975 188 1991 222
rect 2025 188 2041 222
rect 2083 221 2179 323
rect 911 69 945 85
rect 1007 119 1041 135
rect 1007 69 1041 82
rect 1103 119 1161 135
rect 1137 85 1161 119
rect 1103 69 1161 85
rect 1199 119 1233 135
rect 1199 69 1233 82
rect 1311 119 1345 169
rect 1311 69 1345 85
rect 1403 119 1437 135
rect 1403 17 1437 85
rect 1495 119 1529 169
rect 1495 69 1529 85
rect 1587 119 1621 135
rect 1587 69 1621 82
rect 1679 119 1713 169
rect 1679 69 1713 85
rect 1791 119 1825 135
rect 1791 17 1825 85
rect 1891 119 1925 188
rect 1891 69 1925 82
rect 1991 119 2025 135
rect 1991 17 2025 85
rect 2083 119 2117 221
rect 2083 69 2117 85
rect 2175 119 2209 135
rect 2175 17 2209 85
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
rect 1007 455 1041 462
rect 1007 428 1041 455
rect 1199 455 1233 462
rect 1199 428 1233 455
rect 1403 455 1437 462
rect 1403 428 1437 455
rect 1891 455 1925 462
rect 1891 428 1925 455
rect 1791 298 1825 332
rect 223 169 257 203
rect 611 85 645 116
rect 611 82 645 85
rect 815 85 849 116
rect 815 82 849 85
rect 1991 188 2025 203
rect 1007 85 1041 116
rect 1007 82 1041 85
rect 1199 85 1233 116
rect 1199 82 1233 85
rect 1587 85 1621 116
rect 1587 82 1621 85
rect 1991 169 2025 188
rect 1891 85 1925 116
rect 1891 82 1925 85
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
rect 995 462 1053 468
rect 995 459 1007 462
rect 849 431 1007 459
rect 849 428 861 431
rect 803 422 861 428
rect 995 428 1007 431
rect 1041 459 1053 462
rect 1187 462 1245 468
rect 1187 459 1199 462
rect 1041 431 1199 459
rect 1041 428 1053 431
rect 995 422 1053 428
rect 1187 428 1199 431
rect 1233 459 1245 462
rect 1391 462 1449 468
rect 1233 431 1306 459
rect 1233 428 1245 431
rect 1187 422 1245 428
rect 1278 320 1306 431
rect 1391 428 1403 462
rect 1437 459 1449 462
rect 1879 462 1937 468
rect 1879 459 1891 462
rect 1437 431 1891 459
rect 1437 428 1449 431
rect 1391 422 1449 428
rect 1879 428 1891 431
rect 1925 428 1937 462
rect 1879 422 1937 428
rect 1779 332 1837 338
rect 1779 320 1791 332
rect 1278 298 1791 320
rect 1825 298 1837 332
rect 1278 292 1837 298
rect 211 203 269 209
rect 211 169 223 203
rect 257 169 269 203
rect 1979 203 2037 209
rect 1979 184 1991 203
rect 211 163 269 169
rect 1278 169 1991 184
rect 2025 169 2037 203
rect 1278 163 2037 169
rect 226 113 254 163
rect 1278 156 2008 163
rect 599 116 657 122
rect 599 113 611 116
rect 226 85 611 113
rect 599 82 611 85
rect 645 82 657 116
rect 599 76 657 82
rect 803 116 861 122
rect 803 82 815 116
rect 849 113 861 116
rect 995 116 1053 122
rect 995 113 1007 116
rect 849 85 1007 113
rect 849 82 861 85
rect 803 76 861 82
rect 995 82 1007 85
rect 1041 113 1053 116
rect 1187 116 1245 122
rect 1187 113 1199 116
rect 1041 85 1199 113
rect 1041 82 1053 85
rect 995 76 1053 82
rect 1187 82 1199 85
rect 1233 113 1245 116
rect 1278 113 1306 156
rect 1233 85 1306 113
rect 1575 116 1633 122
rect 1233 82 1245 85
rect 1187 76 1245 82
rect 1575 82 1587 116
rect 1621 113 1633 116
rect 1879 116 1937 122
rect 1879 113 1891 116
rect 1621 85 1891 113
rect 1621 82 1633 85
rect 1575 76 1633 82
rect 1879 82 1891 85
rect 1925 82 1937 116
rect 1879 76 1937 82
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
rlabel locali 2158 302 2166 310 0 SUM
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
string MASKHINTS_NPC 0 195 2300 269 203 195 277 352 407 195 481 291 939 168 1111 326 1567 195 1641 317 1771 195 1845 352 1971 168 2045 269
<< end >>
