* model_post_ac: post-amplifier response and noise at n = 10, and the noise of a held sample
.include cells/bias_gen.spice
.include cells/tgate.spice
.include cells/ota_post.spice
.include cells/ota_miller.spice
.include cells/postamp.spice
.include cells/sample_hold.spice

.option gmin=1e-15

* bias, post-amplifier and both sample-and-holds as at the top level, S/H i holding, S/H f tracking
xbias vdd 0 ibfc ibpa ibsi ibsf vref vdd bias_gen
xpost vint vpost vpost sum vrefin rstpost gain ibpa vdd 0 postamp
xshi vpost vi vi trki ibsi vdd 0 sample_hold
xshf vpost vf vf trkf ibsf vdd 0 sample_hold
cvi vi 0 2p
cvf vf 0 2p
cwvint vint 0 15f
cwvpost vpost 0 30f

* Load the unused bias output with the integrator's reference diode
xloadfc ibfc ibfc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xdvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* operating-point fixture, silent
rfixpost sum vpost 10g noisy=0

* Feed vint and the post-amplifier's reference from quiet sources
* vref's own noise is measured on its own, so a source at its level stands in for it here.
.param vcmd_dc=0.7 vref_dc=0.5
vintsrc vints 0 dc {vcmd_dc} ac 0
rint vints vint 2k noisy=0
xintload vint 0 sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58
vrefsrc vrefin 0 dc {vref_dc} ac 0

* supply and frozen controls through 1 kohm: released, n = 10, S/H f tracking
vsup vdd 0 {vdd}
vrst rsts 0 0
rrst rsts rstpost 1k
vgain gains 0 {vdd}
rgain gains gain 1k
vtrki trkis 0 0
rtrki trkis trki 1k
vtrkf trkfs 0 {vdd}
rtrkf trkfs trkf 1k

* Steer .op to the conducting bias state
.nodeset v(xbias.core)=0.6

.control
set num_threads=1

* Operating point
op
let deviation = v(vpost) - v(vrefin)
echo "post_deviation = $&deviation"

* Gain from vint, then from the reference
alter vintsrc acmag = 1
ac dec 20 10 100meg
let gain = v(vpost)/v(vint)
wrdata model_post_gain.txt gain
alter vintsrc acmag = 0
alter vrefsrc acmag = 1
ac dec 20 10 100meg
let gain = v(vpost)/v(vrefin)
wrdata model_post_noise_gain.txt gain

* Noise of the post-amplifier, then of the held sample
noise v(vpost) vrefsrc dec 20 10 100meg
setplot previous
wrdata model_post_noise.txt onoise_spectrum
noise v(vi) vrefsrc dec 20 1 1g
setplot previous
wrdata model_hold_noise.txt onoise_spectrum
.endc
.end
