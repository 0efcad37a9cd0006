* Alpha, schematic
.subckt alpha a b
r1 a b 2k
.ends
