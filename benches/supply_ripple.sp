* supply_ripple: one frame at n = 10 with 10 mV at 6.25 kHz on vdd, against the same frame without it
.include benches/channel.spice

* frame start, from the sequencer's release after rst_n
.param t0=10u
.param frame=100u
.csparam supply_level={vdd}

* gain 10
vgain gains 0 {vdd}
rgain gains gain10 1k

* 200 fF range
vrange ranges 0 0
rrange ranges range1p 1k

* cell current, stepped in the second frame's reset cycle
is 0 cell pwl(0 0 {t0+frame+2.5u} 0 {t0+frame+2.51u} 25p)

.control
set num_threads=1
save v(vi) v(vf) v(valid) v(xdut.trk_i) v(xdut.trk_f)
tran 20n 222u
wrdata supply_clean.txt v(vi) v(vf) v(valid) v(xdut.trk_i) v(xdut.trk_f)

* Put the ripple's peak on the second frame's V_i hold at 125 us and its trough on V_f at 205 us,
* where the CDS weight is 2. The zero frame is not subtracted.
alter @vsup[sin] = [ $&supply_level 0.01 6250 0 0 168.75 ]
tran 20n 222u
wrdata supply_ripple.txt v(vi) v(vf) v(valid) v(xdut.trk_i) v(xdut.trk_f)
.endc
.end
