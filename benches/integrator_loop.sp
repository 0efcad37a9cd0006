* integrator_loop: reset-loop margin of the integrator core by Tian's probe
.include cells/bias_gen.spice
.include cells/ota_fc.spice
.include cells/tswitch.spice
.include cells/range_switch.spice
.include cells/tgate.spice
.include cells/ota_miller.spice
.include cells/ota_post.spice
.include cells/integrator_core.spice
.include cells/postamp.spice
.include benches/sensor.spice

* gain and range levels as fractions of vdd, set for each case
.param gain_level=0
.param range_level=0

* core and post-amplifier as at the top level, loop opened at ota_out
xbias vdd 0 ibfc ibpa ibsi ibsf vref vdd bias_gen
xcore in vint ota_out vcmd rst range ibfc vdd 0 integrator_core
xpost vint vpost vpost sum vref rstpost gain ibpa vdd 0 postamp
xdvcmd vcmd 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xdvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* Load the unused bias outputs with their amplifiers' reference diodes
xloadsi ibsi ibsi vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xloadsf ibsf ibsf vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

* Tian's probe: 0 V source from ota_out to vint, current injected at vint
* The probe is the only link from the OTA output to the rest of the loop, so it cuts every
* path back to the input, the input pair's gate capacitance included.
vprobe vint ota_out dc 0 ac 0
iprobe 0 vint dc 0 ac 0

* supply and command voltage
.param vcmd_dc=0.7
vsup vdd 0 {vdd}
vcmdsrc vcmds 0 {vcmd_dc}
rcmd vcmds vcmd 1k

* both stages in reset, gain and range set per case, through 1 kohm
vrst rsts 0 {vdd}
rrst rsts rst 1k
vrstpost rstposts 0 {vdd}
rrstpost rstposts rstpost 1k
vgain gains 0 {gain_level*vdd}
rgain gains gain 1k
vrange ranges 0 {range_level*vdd}
rrange ranges range 1k

* sensor with no cell current, bath at the command voltage
xsensor in cell vcmds sensor
is 0 cell dc 0

* Steer .op to the conducting bias state
.nodeset v(xbias.core)=0.6

.control
set num_threads=1
compose gain_of values 0 1 0 1
compose range_of values 0 0 1 1
let index = 0

* Both gains in the 200 fF range, then in the 1 pF range
foreach setting n1 n10 n1_1p n10_1p
  let level = gain_of[index]
  alterparam gain_level = $&level
  let level = range_of[index]
  alterparam range_level = $&level
  reset

  * Check the operating point
  op
  let supply = v(vdd)
  let closed = v(xcore.xreset.series_n)
  let clamp = v(in) - v(vcmd)
  let settle = v(vint) - v(vcmd)
  echo "$setting: in - vcmd $&clamp V, vint - vcmd $&settle V, series gate $&closed V"
  if closed < 0.9*supply or abs(clamp) > 0.02 or abs(settle) > 0.02
    echo "integrator_loop: operating point out of range, no figure"
    quit 1
  end

  * Inject voltage, then current
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 1 1g
  set voltage_run = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 1 1g

  * Keep both runs for the margin
  let v1 = {$voltage_run}.v(vint)
  let i1 = {$voltage_run}.i(vprobe)
  wrdata loop_{$setting}.txt v1 i1 v(vint) i(vprobe)
  let index = index + 1
end

.endc
.end
