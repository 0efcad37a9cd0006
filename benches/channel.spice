* Whole-channel fixture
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

* channel and its loads
xdut in vcmd clk rst_n gain10 range1p vi vf valid vdd 0 headstage
cvi vi 0 2p
cvf vf 0 2p
cvalid valid 0 10f

* supply and command voltage
.param vcmd_dc=0.7
vsup vdd 0 {vdd}
vcmdsrc vcmds 0 {vcmd_dc}
rcmd vcmds vcmd 1k

* clock and reset through 1 kohm
vclk clks 0 pulse(0 {vdd} 0 2n 2n 2.498u 5u)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 7u 0 7.002u {vdd})
rrst rsts rst_n 1k

* sensor, bath at ground; the bench injects the cell current into node cell
xsensor in cell 0 sensor
