* ota_gain: open-loop gain of the integrator amplifier at the ends of the vint swing
.include cells/bias_gen.spice
.include cells/ota_fc.spice

* output level from vcmd, set for each case
.param vcmd_dc=0.7 swing=0

* amplifier with its bias, output on the core's load
xbias vdd 0 ibfc ibpa ibsi ibsf vref vdd bias_gen
xota vcmd inn out ibfc vdd 0 ota_fc
cload out 0 4p

* Load the unused bias outputs with their amplifiers' reference diodes
xloadpa ibpa ibpa vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xloadsi ibsi ibsi vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xloadsf ibsf ibsf vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

* supply, and vcmd carrying the stimulus
vsup vdd 0 {vdd}
vcmd vcmd 0 dc {vcmd_dc} ac 1

* Hold the output at vcmd + swing
* The shift source and the choke close the loop at DC only. Above about 1e-9 Hz the
* 1 F capacitor grounds inn, so the amplifier is open loop at the analysis frequencies.
vshift out feedback dc {swing}
lfeedback feedback inn 1g
cground inn 0 1

* Steer .op to the conducting bias state
.nodeset v(xbias.core)=0.6

.control
set num_threads=1
let swing_of = vector(2)
compose swing_of values -0.26 0.26
let index = 0

foreach end low high
  let level = swing_of[index]
  alterparam swing = $&level
  reset

  * Check the output level
  op
  let target = v(vcmd) + swing_of[index]
  let output = v(out)
  let miss = v(out) - target
  echo "$end end: output $&output V, $&miss V from its target"
  if abs(miss) > 0.01
    echo "ota_gain: output not held at its level, no figure"
    quit 1
  end

  * Gain at the lowest frequency
  ac dec 10 0.1 10
  let gain = db(v(out)/(v(vcmd) - v(inn)))
  let gain_db = gain[0]
  echo "gain_{$end}_db = $&gain_db"
  let index = index + 1
end
.endc
.end
