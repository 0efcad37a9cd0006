* Bias generator start-up on a supply ramp
.include cells/bias_gen.spice
.include cells/ota_fc.spice
.include cells/tswitch.spice
.include cells/range_switch.spice
.include cells/integrator_core.spice
.include cells/ota_miller.spice
.include cells/ota_post.spice

* Ramp the supply, full value at .op
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xbias vdd 0 ibfc ibpa ibsi ibsf vref vdd bias_gen

* Load each output with its amplifier: the integrator core in reset, the others as followers
* The 0 V sources measure the current that each amplifier's reference diode sends into its sink.
xcore in vint vint vcmd vdd 0 loadfc vdd 0 integrator_core
vsensefc loadfc ibfc 0
.param vcmd_dc=0.7
vcmd vcmd 0 dc {vcmd_dc}
cin in 0 300f
xotapa vref outpa outpa loadpa vdd 0 ota_post
vsensepa loadpa ibpa 0
xotasi vref outsi outsi loadsi vdd 0 ota_miller
vsensesi loadsi ibsi 0
xotasf vref outsf outsf loadsf vdd 0 ota_miller
vsensesf loadsf ibsf 0
cwirefc ibfc 0 20f
cwirepa ibpa 0 20f
cwiresi ibsi 0 20f
cwiresf ibsf 0 20f

* Load vref with the top-level decoupling
xdecouple vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* Steer .op to the conducting state
.nodeset v(xbias.core)=0.6

.control
set num_threads=1
set numdgt=17

* Take the reference currents from the conducting operating point
op
wrdata startup_op.txt i(vsensefc) i(vsensepa) i(vsensesi) i(vsensesf)

* Ramp from zero supply
save i(vsensefc) i(vsensepa) i(vsensesi) i(vsensesf)
tran 20n 60u 0 50n
wrdata startup.txt i(vsensefc) i(vsensepa) i(vsensesi) i(vsensesf)
.endc
.end
