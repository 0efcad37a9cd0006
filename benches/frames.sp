* frames: three frames at n = 1 through the whole channel
.include benches/channel.spice

* frame start, from the sequencer's release after rst_n
.param t0=10u
.param frame=100u

* gain 1
vgain gains 0 0
rgain gains gain10 1k

* 200 fF range
vrange ranges 0 0
rrange ranges range1p 1k

* cell current, stepped in each frame's reset cycle
is 0 cell pwl(0 0 {t0+frame+2.5u} 0 {t0+frame+2.51u} 100p {t0+2*frame+2.5u} 100p {t0+2*frame+2.51u} -300p)

.control
set num_threads=1
save v(vi) v(vf) v(valid) v(xdut.trk_i) v(xdut.trk_f) v(xdut.vint) v(xdut.vpost)
tran 20n 322u
wrdata frames.txt v(vi) v(vf) v(valid) v(xdut.trk_i) v(xdut.trk_f)
wrdata frames_plot.txt v(xdut.vint) v(xdut.vpost) v(vi) v(vf)
.endc
.end
