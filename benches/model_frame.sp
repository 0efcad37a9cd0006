* model_frame: one frame at n = 1 for the channel model
.include benches/channel.spice

* Lower gmin from 1e-12 to 1e-15
* At the default, gmin across the reset switch's junctions puts about 0.4 pA into in at tt, and
* the summing node's junctions take 0.65% off the post-amplifier's gain.
.option gmin=1e-15

* Start the gain bit at n = 1
* The bit has no reset, and the operating point leaves it at n = 10. Its change in the first
* cycle kicks vref by 0.2 mV, and vref's 240 us filter then adds 0.23% to the frame. A nodeset
* is lost in the gmin stepping, so the flip-flop's slave latch is set by .ic.
.ic v(xdut.xseq.xgain__DFFE_PP_.a_1591_413#)={vdd} v(xdut.xseq.xgain__DFFE_PP_.a_791_264#)=0

* Start the range bit in the 200 fF range
* The operating point leaves the bit's latch unresolved as well, and it would first load on the
* falling clock edge 2.5 us in, so it is set by .ic on the same latch nodes.
.ic v(xdut.xseq.xrange__DFFE_NP_.a_1591_413#)={vdd} v(xdut.xseq.xrange__DFFE_NP_.a_791_264#)=0

* gain 1
vgain gains 0 0
rgain gains gain10 1k

* 200 fF range
vrange ranges 0 0
rrange ranges range1p 1k

* cell current, on from the start so that the sensor has settled
is 0 cell dc {cell_current}

.control
set num_threads=1
save v(vi) v(vf) v(valid) v(xdut.trk_i) v(xdut.trk_f) v(xdut.gain) v(xdut.range) v(xdut.vint) v(xdut.vpost)
tran 20n 116u
let start = v(xdut.gain)[0]
echo "gain_bit_at_start = $&start"
let start = v(xdut.range)[0]
echo "range_bit_at_start = $&start"
wrdata model_frame.txt v(vi) v(vf) v(valid) v(xdut.trk_i) v(xdut.trk_f)
wrdata model_frame_nodes.txt v(xdut.vint) v(xdut.vpost)
.endc
.end
