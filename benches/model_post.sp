* model_post: post-amplifier gain over one frame at n = 1
.include cells/bias_gen.spice
.include cells/tgate.spice
.include cells/ota_post.spice
.include cells/ota_miller.spice
.include cells/postamp.spice
.include cells/sample_hold.spice

* Tighten gmin and reltol as in the frame
* The default gmin across the summing node's junctions takes 0.65% off the gain, and the default
* reltol another 0.06%.
.option gmin=1e-15 reltol=1e-4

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

* wire loads as at the top level
cwvint vint 0 15f
cwvpost vpost 0 30f
cwvref vref 0 20f

* integrator output: at vcmd in reset, then the ramp of the cell current, with the core's 3 pF
.param vcmd_dc=0.7
vintsrc vints 0 pwl(0 {vcmd_dc} 5u {vcmd_dc} 105u {vcmd_dc + vint_slope*100u})
rint vints vint 2k
xintload vint 0 sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58

* supply and phases through 1 kohm, as the sequencer gives them in one frame
vsup vdd 0 {vdd}
vrst rsts 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
rrst rsts rstpost 1k
vgain gains 0 0
rgain gains gain 1k
vtrki trkis 0 pwl(0 0 10u 0 10.002u {vdd} 15u {vdd} 15.002u 0)
rtrki trkis trki 1k
vtrkf trkfs 0 pwl(0 0 90u 0 90.002u {vdd} 95u {vdd} 95.002u 0)
rtrkf trkfs trkf 1k

* Steer .op to the conducting bias state
.nodeset v(xbias.core)=0.6

.control
set num_threads=1
save v(vint) v(vpost) v(trki) v(trkf)
tran 20n 100u
wrdata model_post.txt v(vint) v(vpost) v(trki) v(trkf)
.endc
.end
