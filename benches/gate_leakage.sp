* gate_leakage: open post-amplifier and sample gates with the far terminal 0.26 V either side of the protected node
.include cells/tgate.spice

* reset gate, sum protected, vpost far
xreset sum vpost en vdd 0 tgate

* sample gate, vpost far, hold protected
xsample vfar hold en vdd 0 tgate

* supply, both gates open
vsup vdd 0 {vdd}
ven en 0 0

* Hold each protected node at vref and measure the current the gate puts into it
vsum sum 0 0.5
vhold hold 0 0.5
vpostsrc vpost 0 0.76
vfarsrc vfar 0 0.76

.control
set num_threads=1
set numdgt=17
save v(vdd) v(en) v(sum) v(vpost) v(hold) v(vfar) i(vsum) i(vhold)

* List the devices with a junction on each protected node
shell rm -f reset.ngs sample.ngs
shell PYTHONPATH=$ROOT python3 -m deltacharge.junctions cells.spice --cell tgate --net a --prefix xreset --suffix _reset --out reset.ngs
shell PYTHONPATH=$ROOT python3 -m deltacharge.junctions cells.spice --cell tgate --net b --prefix xsample --suffix _sample --out sample.ngs

* Solve with the far terminals 0.26 V either side, gmin 1e-15 and then 1e-16, one row each
foreach conductance 1e-15 1e-16
  option gmin=$conductance abstol=1e-16
  foreach far 0.76 0.24
    alter vpostsrc dc = $far
    alter vfarsrc dc = $far
    op
    source reset.ngs
    source sample.ngs
    let gmin = $conductance
    wrdata gate_leakage.txt gmin v(vdd) v(en) v(sum) v(vpost) v(hold) v(vfar) i(vsum) i(vhold) junction_n_reset junction_p_reset junction_n_sample junction_p_sample
    * Append only after the first row, so that a rerun in the same folder starts a new file.
    set appendwrite
  end
end
.endc
.end
