* noise_transient: seven frames at n = 10 with a seeded source at the clamp input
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

* Source rms and hold time, set from the .noise of ota_fc at the corner
* The source draws from the simulator's generator, so .option seed sets its sequence.
.param noise_sigma=0 noise_step=50n
.param frame=100u edge=2n

* Tighten the time-step control
* The recovered noise is tens of microvolts on vint, below the default tolerance.
.option reltol=1e-5

* channel blocks wired as at the top level, the clamp input behind the source
xbias vdd 0 ibfc ibpa ibsi ibsf vref vdd bias_gen
xcore in vint vint vclamp rst 0 ibfc vdd 0 integrator_core
xpost vint vpost vpost sum vref rstpost gain ibpa vdd 0 postamp
xshi vpost vi vi trki ibsi vdd 0 sample_hold
xshf vpost vf vf trkf ibsf vdd 0 sample_hold
xdvcmd vcmd 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xdvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
cvi vi 0 2p
cvf vf 0 2p

* supply and command voltage
.param vcmd_dc=0.7
vsup vdd 0 {vdd}
vcmdsrc vcmds 0 {vcmd_dc}
rcmd vcmds vcmd 1k

* Seeded Gaussian steps in series with the clamp input
vnoise vclamp vcmd dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)

* frame phases through 1 kohm, as the sequencer sets them
vrst rsts 0 pulse({vdd} 0 5u {edge} {edge} {frame-5u-edge} {frame})
rrst rsts rst 1k
vrstpost rstposts 0 pulse({vdd} 0 10u {edge} {edge} {frame-10u-edge} {frame})
rrstpost rstposts rstpost 1k
vtrki trkis 0 pulse(0 {vdd} 10u {edge} {edge} {5u-edge} {frame})
rtrki trkis trki 1k
vtrkf trkfs 0 pulse(0 {vdd} 90u {edge} {edge} {5u-edge} {frame})
rtrkf trkfs trkf 1k
vgain gains 0 {vdd}
rgain gains gain 1k

* Mark the read window of each frame, cycles 19 to 1
vvalid valid 0 pulse(0 {vdd} 95u {edge} {edge} {15u-edge} {frame})

* sensor with no cell current, bath at the command voltage
xsensor in cell vcmd sensor
is 0 cell dc 0

* Steer .op to the conducting bias state
.nodeset v(xbias.core)=0.6

.control
set num_threads=1
* Write every digit, because time steps after a source step are under a picosecond.
set numdgt=17

* Run seven frames
save v(vi) v(vf) v(valid) v(trki) v(trkf) v(vclamp) v(vcmd)
tran 20n 711u

* Write the held samples and the source
wrdata noise_transient.txt v(vi) v(vf) v(valid) v(trki) v(trkf)
wrdata noise_source.txt v(vclamp) v(vcmd)
.endc
.end
