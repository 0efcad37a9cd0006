* Beta
.subckt beta a b
xalpha a b alpha
.ends
