* model_noise: output noise of the integrator core in the integration phase
.include cells/bias_gen.spice
.include cells/ota_fc.spice
.include cells/tswitch.spice
.include cells/range_switch.spice
.include cells/integrator_core.spice
.include benches/sensor.spice

.option gmin=1e-15

* core in the integration phase with the sensor, the post-amplifier's input on vint
xbias vdd 0 ibfc ibpa ibsi ibsf vref vdd bias_gen
xcore in vint vint vcmd rst 0 ibfc vdd 0 integrator_core
xpostload vint 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ C1, 1 pF
cwin in 0 5f

* operating-point fixture, silent, pole near 80 Hz
rfixin in vint 10g noisy=0

* Load the unused bias outputs with their amplifiers' reference diodes
xloadpa ibpa ibpa vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xloadsi ibsi ibsi vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xloadsf ibsf ibsf vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

* supply, quiet vcmd and sensor bath, reset released through 1 kohm
.param vcmd_dc=0.7
vsup vdd 0 {vdd}
vcmdsrc vcmd 0 dc {vcmd_dc}
vbath bath 0 dc {vcmd_dc}
vrst rsts 0 0
rrst rsts rst 1k

* sensor, no cell current
xsensor in cell bath sensor
is 0 cell dc 0 ac 1

* Steer .op to the conducting bias state
.nodeset v(xbias.core)=0.6

.control
set num_threads=1

* Operating point
op
let deviation = v(vint) - v(vcmd)
echo "vint_deviation = $&deviation"

* Noise at vint
noise v(vint) is dec 20 100 100meg
setplot previous
wrdata model_vint_noise.txt onoise_spectrum
.endc
.end
