* header of a test corner
.param vdd=1.8
