* noise_transient_ac: transfer from the clamp input source to vpost at n = 10
.include cells/bias_gen.spice
.include cells/ota_fc.spice
.include cells/tswitch.spice
.include cells/range_switch.spice
.include cells/tgate.spice
.include cells/ota_miller.spice
.include cells/ota_post.spice
.include cells/integrator_core.spice
.include cells/postamp.spice
.include cells/sample_hold.spice
.include benches/sensor.spice

* control levels as fractions of vdd, frozen per phase
.param reset_level=0
.option gmin=1e-15

* channel blocks wired as in the transient, the clamp input behind the source
xbias vdd 0 ibfc ibpa ibsi ibsf vref vdd bias_gen
xcore in vint vint vclamp rst 0 ibfc vdd 0 integrator_core
xpost vint vpost vpost sum vref rstpost gain ibpa vdd 0 postamp
xshi vpost vi vi trki ibsi vdd 0 sample_hold
xshf vpost vf vf trkf ibsf vdd 0 sample_hold
xdvcmd vcmd 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xdvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
cvi vi 0 2p
cvf vf 0 2p

* operating-point fixtures of the noise bench, silent
rfixin in vint 10g noisy=0
rfixpost sum vpost 10g noisy=0

* supply and command voltage
.param vcmd_dc=0.7
vsup vdd 0 {vdd}
vcmdsrc vcmds 0 {vcmd_dc}
rcmd vcmds vcmd 1k
vnoise vclamp vcmd dc 0 ac 1

* frozen controls: n = 10, post-amplifier released, S/H f tracking
vrst rsts 0 {reset_level*vdd}
rrst rsts rst 1k
vrstpost rstposts 0 0
rrstpost rstposts rstpost 1k
vgain gains 0 {vdd}
rgain gains gain 1k
vtrki trkis 0 0
rtrki trkis trki 1k
vtrkf trkfs 0 {vdd}
rtrkf trkfs trkf 1k

* sensor with no cell current, bath at the command voltage
xsensor in cell vcmd sensor
is 0 cell dc 0

.control
set num_threads=1

* integration phase
op
let vint_dev = v(vint) - v(vcmd)
let vpost_dev = v(vpost) - v(vref)
wrdata ac_op_int.txt vint_dev vpost_dev
ac dec 40 1 100meg
wrdata ac_int.txt v(vpost)

* reset phase
alterparam reset_level=1
reset
op
let vint_dev = v(vint) - v(vcmd)
let vpost_dev = v(vpost) - v(vref)
wrdata ac_op_reset.txt vint_dev vpost_dev
ac dec 40 1 100meg
wrdata ac_reset.txt v(vpost)
.endc
.end
