* The cells of bench probe
.subckt alpha a b
r1 a b 1k
.ends
