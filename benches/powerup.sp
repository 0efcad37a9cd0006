* powerup: first frame after the supply ramp against the same frame from a settled channel
.include cells/bias_gen.spice
.include cells/ota_fc.spice
.include cells/tswitch.spice
.include cells/range_switch.spice
.include cells/tgate.spice
.include cells/ota_miller.spice
.include cells/ota_post.spice
.include build/sequencer/sequencer.spice
.include cells/integrator_core.spice
.include cells/postamp.spice
.include cells/sample_hold.spice
.include cells/headstage.spice
.include benches/sensor.spice

* Tighten the time-step control
* The kit's flip-flops lose or gain clock edges at the default reltol of 1e-3.
.option reltol=1e-4

* first transient: supply from 0 V; second: supply up at the operating point
.param powerup=1
.param ramp=10u

* Release rst_n 202 us after the supply is up, 2 us after a clock edge
* The datasheet asks for at least 200 us. From the operating point rst_n stays low for 57 us,
* because the first clock edge loads gain and kicks vref by about 0.2 mV, which the bypass
* must take out before the reference frame.
.param release={57u + powerup*155u}
.param t0={release + 3u}

* channel and its loads
xdut in vcmd clk rst_n gain10 range1p vi vf valid vdd 0 headstage
cvi vi 0 2p
cvf vf 0 2p
cvalid valid 0 10f

* supply and command voltage
.param vcmd_dc=0.7
vsup vdd 0 pwl(0 {vdd*(1 - powerup)} {ramp} {vdd})
vcmdsrc vcmds 0 {vcmd_dc}
rcmd vcmds vcmd 1k

* clock from the start, reset through 1 kohm
vclk clks 0 pulse(0 {vdd} 0 2n 2n 2.498u 5u)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 {release} 0 {release + 2n} {vdd})
rrst rsts rst_n 1k

* gain 1
vgain gains 0 0
rgain gains gain10 1k

* 200 fF range
vrange ranges 0 0
rrange ranges range1p 1k

* sensor, bath at ground; 100 pA from the first frame's reset cycle
xsensor in cell 0 sensor
is 0 cell pwl(0 0 {t0 + 2.5u} 0 {t0 + 2.51u} 100p)

.control
set num_threads=1
save v(vi) v(vf) v(valid) v(xdut.trk_i) v(xdut.trk_f) v(xdut.vref)

* Ramp the supply and run the first frame that valid marks
tran 20n 319u
wrdata powerup_first.txt v(vi) v(vf) v(valid) v(xdut.trk_i) v(xdut.trk_f)
wrdata powerup_first_vref.txt v(xdut.vref)

* Run the same frame from the settled operating point
alterparam powerup=0
reset
tran 20n 164u
wrdata powerup_settled.txt v(vi) v(vf) v(valid) v(xdut.trk_i) v(xdut.trk_f)
wrdata powerup_settled_vref.txt v(xdut.vref)
.endc
.end
