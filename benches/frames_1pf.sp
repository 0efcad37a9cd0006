* frames_1pf: the range change at n = 1 through the whole channel
.include benches/channel.spice

* frame start, from the sequencer's release after rst_n
.param t0=10u
.param frame=100u

* gain 1
vgain gains 0 0
rgain gains gain10 1k

* 1 pF range in frames 2 to 6
* range1p changes 1 us into cycle 0, ahead of the falling clock edge on which the sequencer loads it.
vrange ranges 0 pwl(0 0 {t0+2*frame+1u} 0 {t0+2*frame+1.01u} {vdd} {t0+7*frame+1u} {vdd} {t0+7*frame+1.01u} 0)
rrange ranges range1p 1k

* cell current: 0 and 100 pA; 0, 1.25 nA, -1.25 nA, 2.5 nA and -2.5 nA; 100 pA
is 0 cell pwl(0 0 {t0+frame+2.5u} 0 {t0+frame+2.51u} 100p {t0+2*frame+2.5u} 100p {t0+2*frame+2.51u} 0
+ {t0+3*frame+2.5u} 0 {t0+3*frame+2.51u} 1.25n {t0+4*frame+2.5u} 1.25n {t0+4*frame+2.51u} -1.25n
+ {t0+5*frame+2.5u} -1.25n {t0+5*frame+2.51u} 2.5n {t0+6*frame+2.5u} 2.5n {t0+6*frame+2.51u} -2.5n
+ {t0+7*frame+2.5u} -2.5n {t0+7*frame+2.51u} 100p)

.control
set num_threads=1
save v(vi) v(vf) v(valid) v(xdut.trk_i) v(xdut.trk_f) v(xdut.vint) v(xdut.range)
tran 20n 822u
wrdata frames.txt v(vi) v(vf) v(valid) v(xdut.trk_i) v(xdut.trk_f)
wrdata frames_1pf_plot.txt v(xdut.vint) v(xdut.range) v(vi) v(vf)
.endc
.end
