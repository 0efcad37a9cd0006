* deck: a bench for the composer
.include fixture.spice

xbeta top 0 beta

.control
op
.endc
.end
