* noise_transient_source: input-referred noise of the integrator's amplifier
.include cells/bias_gen.spice
.include cells/ota_fc.spice
.include cells/tswitch.spice
.include cells/range_switch.spice
.include cells/integrator_core.spice

* bias generator into a replica of the amplifier's reference diode, the other outputs on theirs
xbias vdd 0 ibfc ibpa ibsi ibsf vref vdd bias_gen
vsensefc replica ibfc 0
xreplica replica replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xloadpa ibpa ibpa vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xloadsi ibsi ibsi vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xloadsf ibsf ibsf vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xdvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* Core's amplifier as a follower on in, vint and ota_out together, reset open
* A silent sink carries the generator's current, so the figure holds the amplifier's noise alone.
xcore out out out vclamp rst 0 ib vdd 0 integrator_core
isink ib 0 dc 10u
vrst rst 0 0

* supply, command voltage and the source position of the transient
.param vcmd_dc=0.7
vsup vdd 0 {vdd}
vcmdsrc vcmd 0 {vcmd_dc}
vnoise vclamp vcmd dc 0 ac 1

* Steer .op to the conducting bias state
.nodeset v(xbias.core)=0.6

.control
set num_threads=1

* Copy the generator's current into the sink
op
let bias = i(vsensefc)
alter isink dc = $&bias

* Check the follower and the bias
op
let bias = i(vsensefc)
let follow = v(out) - v(vcmd)
wrdata source_op.txt bias follow

* Refer the output noise to the source
noise v(out) vnoise dec 20 1k 10meg
setplot previous
wrdata source_noise.txt inoise_spectrum
.endc
.end
