* offset: clamp offset of the integrator core in reset
.include cells/bias_gen.spice
.include cells/ota_fc.spice
.include cells/tswitch.spice
.include cells/range_switch.spice
.include cells/tgate.spice
.include cells/ota_miller.spice
.include cells/ota_post.spice
.include cells/integrator_core.spice
.include cells/postamp.spice
.include benches/sensor.spice

* core in reset, loop closed as at the top level, post-amplifier as its load
xbias vdd 0 ibfc ibpa ibsi ibsf vref vdd bias_gen
xcore in vint vint vcmd rst 0 ibfc vdd 0 integrator_core
xpost vint vpost vpost sum vref rstpost gain ibpa vdd 0 postamp
xdvcmd vcmd 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xdvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* Load the unused bias outputs with their amplifiers' reference diodes
xloadsi ibsi ibsi vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xloadsf ibsf ibsf vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

* supply and command voltage
.param vcmd_dc=0.7
vsup vdd 0 {vdd}
vcmdsrc vcmds 0 {vcmd_dc}
rcmd vcmds vcmd 1k

* both stages held in reset, gain 1, through 1 kohm
vrst rsts 0 {vdd}
rrst rsts rst 1k
vrstpost rstposts 0 {vdd}
rrstpost rstposts rstpost 1k
vgain gains 0 0
rgain gains gain 1k

* sensor with no cell current, bath at the command voltage
xsensor in cell vcmds sensor
is 0 cell dc 0

* Steer .op to the conducting bias state
.nodeset v(xbias.core)=0.6

.control
set num_threads=1
* Write every digit, because the offset is a small difference of two node voltages.
set numdgt=17
save v(in) v(vcmd) v(vint) v(vdd) v(xcore.xreset.series_n) v(xcore.xreset.hold_n)
op
wrdata offset.txt v(vdd) v(xcore.xreset.series_n) v(xcore.xreset.hold_n) v(in) v(vcmd)
.endc
.end
