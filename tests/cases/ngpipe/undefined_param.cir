* a deck whose source uses a parameter it never defines
v1 a 0 dc {vmissing}
r1 a 0 1k
.end
