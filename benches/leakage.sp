* leakage: integration-node leakage with vint 0.2 V either side of vcmd and in at the clamp offset's 3 sigma
.include cells/bias_gen.spice
.include cells/ota_fc.spice
.include cells/tswitch.spice
.include cells/range_switch.spice
.include cells/integrator_core.spice

* core in the integration phase, ota_out left on its own wire load
xbias vdd 0 ibfc ibpa ibsi ibsf vref vdd bias_gen
xcore in vint ota_out vcmd rst 0 ibfc vdd 0 integrator_core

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

* Hold in at vcmd, or 4 mV either side of it, and measure the current the core puts into it
vhold in vcmd dc 0

* Force vint from vcmd, 0.2 V above it to start
vforce vint vcmd dc 0.2

* Steer .op to the conducting bias state
.nodeset v(xbias.core)=0.6

.control
set num_threads=1
set numdgt=17
save v(vdd) v(vcmd) v(in) v(vint) i(vhold) v(xcore.xreset.series_n) v(xcore.xreset.hold_n) v(xcore.xreset.mid)

* List the devices with a junction on in from the netlist that is simulated
shell rm -f junctions.ngs
shell PYTHONPATH=$ROOT python3 -m deltacharge.junctions cells.spice --cell integrator_core --net in --prefix xcore --out junctions.ngs

* Solve at both vint levels and three in levels, gmin 1e-15 and then 1e-16, one row each
foreach conductance 1e-15 1e-16
  option gmin=$conductance abstol=1e-16
  foreach offset 0.2 -0.2
    alter vforce dc = $offset
    foreach clamp 0 4e-3 -4e-3
      alter vhold dc = $clamp
      op
      source junctions.ngs
      let gmin = $conductance
      wrdata leakage.txt gmin v(vdd) v(vcmd) v(in) v(vint) i(vhold) v(xcore.xreset.series_n) v(xcore.xreset.hold_n) v(xcore.xreset.mid) junction_n junction_p
      * Append only after the first row, so that a rerun in the same folder starts a new file.
      set appendwrite
    end
  end
end
.endc
.end
