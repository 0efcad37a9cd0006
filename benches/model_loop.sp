* model_loop: open-loop gain and clamp offset of the integrator core, and the noise of vref
.include cells/bias_gen.spice
.include cells/ota_fc.spice
.include cells/tswitch.spice
.include cells/range_switch.spice
.include cells/integrator_core.spice

* core in the integration phase, with the post-amplifier's input on vint
xbias vdd 0 ibfc ibpa ibsi ibsf vref vdd bias_gen
xcore in vint vint vcmd rst 0 ibfc vdd 0 integrator_core
xpostload vint 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ C1, 1 pF

* Close the loop at DC only
* vint returns to in through a 1 GH choke and 1 F grounds in, so above about 1e-5 Hz the
* amplifier is open loop. At DC the loop is the reset state's follower, which sets the offset.
lfeedback vint in 1g
cground in 0 1

* Load the unused bias outputs with their amplifiers' reference diodes
xloadpa ibpa ibpa vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xloadsi ibsi ibsi vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xloadsf ibsf ibsf vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xdvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* supply, vcmd carrying the stimulus, reset released through 1 kohm
.param vcmd_dc=0.7
vsup vdd 0 {vdd}
vcmdsrc vcmd 0 dc {vcmd_dc} ac 1
vrst rsts 0 0
rrst rsts rst 1k

* Steer .op to the conducting bias state
.nodeset v(xbias.core)=0.6

.control
set num_threads=1

* Operating point and clamp offset
op
let offset = v(in) - v(vcmd)
echo "clamp_offset = $&offset"
let level = v(vref)
echo "vref = $&level"

* Open-loop gain
ac dec 20 0.1 1g
let gain = v(vint)/(v(vcmd) - v(in))
wrdata model_loop_gain.txt gain

* Noise of vref
noise v(vref) vcmdsrc dec 20 1 100meg
setplot previous
wrdata model_vref_noise.txt onoise_spectrum
.endc
.end
