* recovery: five frames with a gain change and an overload through the whole channel
.include benches/channel.spice

* frame start, from the sequencer's release after rst_n
.param t0=10u
.param frame=100u

* gain 10 in the third frame, changed in the reset cycles
vgain gains 0 pwl(0 0 {t0+2*frame+2.5u} 0 {t0+2*frame+2.51u} {vdd} {t0+3*frame+2.5u} {vdd} {t0+3*frame+2.51u} 0)
rgain gains gain10 1k

* 200 fF range
vrange ranges 0 0
rrange ranges range1p 1k

* cell current: 0, 100 pA, 30 pA, 5 nA and 100 pA, stepped in each frame's reset cycle
is 0 cell pwl(0 0 {t0+frame+2.5u} 0 {t0+frame+2.51u} 100p {t0+2*frame+2.5u} 100p {t0+2*frame+2.51u} 30p
+ {t0+3*frame+2.5u} 30p {t0+3*frame+2.51u} 5n {t0+4*frame+2.5u} 5n {t0+4*frame+2.51u} 100p)

.control
set num_threads=1
save v(vi) v(vf) v(valid) v(xdut.trk_i) v(xdut.trk_f) v(xdut.vint) v(xdut.gain)
tran 20n 522u
wrdata frames.txt v(vi) v(vf) v(valid) v(xdut.trk_i) v(xdut.trk_f)
wrdata recovery_plot.txt v(xdut.vint) v(xdut.gain) v(vi) v(vf)
.endc
.end
