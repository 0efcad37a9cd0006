* power: one frame of the whole channel with the sequencer running
.include benches/channel.spice

* gain 1 at 100 pA
vgain gains 0 0
rgain gains gain10 1k

* 200 fF range
vrange ranges 0 0
rrange ranges range1p 1k
is 0 cell 100p

.control
set num_threads=1
set numdgt=17
save v(vdd) i(vsup) v(xdut.rst_int)
tran 20n 130u
wrdata power.txt v(vdd) i(vsup) v(xdut.rst_int)
.endc
.end
