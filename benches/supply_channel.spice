* Supply fixture: the channel's blocks in the integration phase at n = 10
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

.option gmin=1e-15

* channel blocks wired as at the top level
xbias vdd 0 ibfc ibpa ibsi ibsf vref vdd bias_gen
xcore in vint vint vcmd rst range ibfc vdd 0 integrator_core
xpost vint vpost vpost sum vref rstpost gain ibpa vdd 0 postamp
xshi vpost vi vi trki ibsi vdd 0 sample_hold
xshf vpost vf vf trkf ibsf vdd 0 sample_hold
xdvcmd vcmd 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xdvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
cvi vi 0 2p
cvf vf 0 2p

* Hold both loops at their operating points through 10 Gohm. The pole this puts on the
* integrator sits near 80 Hz and moves the measured gain by under 0.1% at 2 kHz.
rfixin in vint 10g
rfixpost sum vpost 10g

* supply with the ripple source, command voltage from a 1 kohm source
.param vcmd_dc=0.7
vsup vdd 0 dc {vdd} ac 1
vcmdsrc vcmds 0 {vcmd_dc}
rcmd vcmds vcmd 1k

* integration phase at n = 10: S/H i holding V_i, S/H f tracking, range from the deck
vrange range 0 {range_level*vdd}
vrst rsts 0 0
rrst rsts rst 1k
vrstpost rstposts 0 0
rrstpost rstposts rstpost 1k
vgain gains 0 {vdd}
rgain gains gain 1k
vtrki trkis 0 0
rtrki trkis trki 1k
vtrkf trkfs 0 {vdd}
rtrkf trkfs trkf 1k

.include benches/range_well.spice

* sensor with its bath at ground, apart from vcmd
xsensor in cell 0 sensor
is 0 cell dc 0 ac 0

.control
set num_threads=1
save v(vint) v(vcmd) v(vpost) v(vref) v(vi) v(vf)

op
let vint_dev = v(vint) - v(vcmd)
let vpost_dev = v(vpost) - v(vref)
wrdata supply_op.txt vint_dev vpost_dev

* Ripple on vdd to the tracked and held outputs
ac dec 40 10 10meg
wrdata supply_ac.txt v(vf) v(vi)

* Transimpedance from the cell current to the tracked output, for the corner's own gain
alter @vsup[acmag] = 0
alter @is[acmag] = 1
ac lin 1 2k 2k
wrdata supply_gain.txt v(vf)
.endc
