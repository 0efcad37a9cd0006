* frames_n10: five frames at n = 10 over the input range
.include benches/channel.spice

* frame start, from the sequencer's release after rst_n
.param t0=10u
.param frame=100u

* gain 10
vgain gains 0 {vdd}
rgain gains gain10 1k

* 200 fF range
vrange ranges 0 0
rrange ranges range1p 1k

* cell current, stepped in each frame's reset cycle
is 0 cell pwl(0 0 {t0+frame+2.5u} 0 {t0+frame+2.51u} -50p {t0+2*frame+2.5u} -50p {t0+2*frame+2.51u} -25p
+ {t0+3*frame+2.5u} -25p {t0+3*frame+2.51u} 25p {t0+4*frame+2.5u} 25p {t0+4*frame+2.51u} 50p)

.control
set num_threads=1
save v(vi) v(vf) v(valid) v(xdut.trk_i) v(xdut.trk_f)
tran 20n 522u
wrdata frames.txt v(vi) v(vf) v(valid) v(xdut.trk_i) v(xdut.trk_f)
.endc
.end
