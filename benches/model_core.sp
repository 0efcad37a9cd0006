* model_core: feedback capacitance, input capacitance and leakage of the integrator core in each range
.include cells/bias_gen.spice
.include cells/ota_fc.spice
.include cells/tswitch.spice
.include cells/range_switch.spice
.include cells/integrator_core.spice

* core in the integration phase, its output on vint as at the top level
xbias vdd 0 ibfc ibpa ibsi ibsf vref vdd bias_gen
xcore in vint vint vcmd rst range ibfc vdd 0 integrator_core

* Load the unused bias outputs with their amplifiers' reference diodes
xloadpa ibpa ibpa vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xloadsi ibsi ibsi vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xloadsf ibsf ibsf vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

* supply and command voltage
.param vcmd_dc=0.7
vsup vdd 0 {vdd}
vcmdsrc vcmd 0 {vcmd_dc}

* reset released and range set per case, through 1 kohm
.param range_level=0
vrst rsts 0 0
rrst rsts rst 1k
vrange ranges 0 {range_level*vdd}
rrange ranges range 1k

.include benches/range_well.spice

* Hold in at vcmd and force vint from vcmd
vhold in vcmd dc 0 ac 0
vforce vint vcmd dc 0 ac 0

* Steer .op to the conducting bias state
.nodeset v(xbias.core)=0.6

.control
set num_threads=1
option gmin=1e-15 abstol=1e-16
save i(vhold)

* Measure the current into in at both vint levels
* A closed switch would pass microamperes from the 0.2 V across it, so more than 1 nA stops the run.
foreach offset 0.2 -0.2
  alter vforce dc = $offset
  op
  let current = i(vhold)
  if abs(current) > 1e-9
    echo "model_core: reset switch not open"
    quit 1
  end
  echo "leak_at_$offset = $&current"
end

* Drive vint, then in, at 10 kHz with vint at vcmd, in each range
* reset undoes every alter, so each range sets its sources again.
foreach level 0 1
  alterparam range_level = $level
  reset
  alter vforce dc = 0
  alter vforce acmag = 1
  alter vhold acmag = 0
  ac lin 1 10k 10k
  let current = imag(i(vhold))
  echo "feedback_current_range$level = $&current"
  alter vforce acmag = 0
  alter vhold acmag = 1
  ac lin 1 10k 10k
  let current = imag(i(vhold))
  echo "input_current_range$level = $&current"
end
echo "frequency = 10000"
.endc
.end
