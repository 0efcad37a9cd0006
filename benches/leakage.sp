* leakage: integration-node leakage with vint 0.2 V either side of vcmd
.include cells/bias_gen.spice
.include cells/ota_fc.spice
.include cells/tswitch.spice
.include cells/integrator_core.spice

* core in the integration phase, ota_out left on its own wire load
xbias vdd 0 ibfc ibpa ibsi ibsf vref vdd bias_gen
xcore in vint ota_out vcmd rst ibfc vdd 0 integrator_core

* Load the unused bias outputs with their amplifiers' reference diodes
xloadpa ibpa ibpa vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xloadsi ibsi ibsi vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xloadsf ibsf ibsf vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

* supply and command voltage
.param vcmd_dc=0.7
vsup vdd 0 {vdd}
vcmdsrc vcmds 0 {vcmd_dc}
rcmd vcmds vcmd 1k

* reset released through 1 kohm
vrst rsts 0 0
rrst rsts rst 1k

* Hold in at vcmd and measure the current the core puts into it
vhold in vcmd dc 0

* Force vint from vcmd, 0.2 V above it to start
vforce vint vcmd dc 0.2

* Steer .op to the conducting bias state
.nodeset v(xbias.core)=0.6

.control
set num_threads=1
set numdgt=17
save v(vdd) v(vcmd) v(vint) i(vhold) v(xcore.xreset.series_n) v(xcore.xreset.hold_n) v(xcore.xreset.mid)

* Solve at both vint levels, gmin 1e-15 and then 1e-16, one row each
foreach conductance 1e-15 1e-16
  option gmin=$conductance abstol=1e-16
  foreach offset 0.2 -0.2
    alter vforce dc = $offset
    op
    let gmin = $conductance
    wrdata leakage.txt gmin v(vdd) v(vcmd) v(vint) i(vhold) v(xcore.xreset.series_n) v(xcore.xreset.hold_n) v(xcore.xreset.mid)
    * Append only after the first row, so that a rerun in the same folder starts a new file.
    set appendwrite
  end
end
.endc
.end
