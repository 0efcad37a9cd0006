* sample_offset: offset between the two sample-and-hold stages
.include cells/bias_gen.spice
.include cells/tgate.spice
.include cells/ota_miller.spice
.include cells/ota_post.spice
.include cells/postamp.spice
.include cells/sample_hold.spice

.option gmin=1e-15

* bias, post-amplifier and both sample-and-holds as at the top level
xbias vdd 0 ibfc ibpa ibsi ibsf vref vdd bias_gen
xpost vint vpost vpost sum vref rstpost gain ibpa vdd 0 postamp
xshi vpost vi vi trki ibsi vdd 0 sample_hold
xshf vpost vf vf trkf ibsf vdd 0 sample_hold
xdvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
cvi vi 0 2p
cvf vf 0 2p

* Load the unused bias output with the integrator's reference diode
xloadfc ibfc ibfc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74

* integrator output at vcmd, with the core's 3 pF load
vintsrc vints 0 0.7
rint vints vint 2k
xintload vint 0 sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58

* supply and frozen controls through 1 kohm
* The post-amplifier is held in reset, so vpost stands at vref behind the amplifier's own
* closed-loop output impedance, and both stages track it.
vsup vdd 0 {vdd}
vrst rsts 0 {vdd}
rrst rsts rstpost 1k
vgain gains 0 0
rgain gains gain 1k
vtrki trkis 0 {vdd}
rtrki trkis trki 1k
vtrkf trkfs 0 {vdd}
rtrkf trkfs trkf 1k

* Steer .op to the conducting bias state
.nodeset v(xbias.core)=0.6

.control
set num_threads=1
* Write every digit, because the offset is a small difference of two node voltages.
set numdgt=17
save v(vref) v(vpost) v(vi) v(vf) v(xshi.hold) v(xshf.hold)
op
wrdata sample_offset.txt v(vref) v(vpost) v(xshi.hold) v(xshf.hold) v(vi) v(vf)
.endc
.end
