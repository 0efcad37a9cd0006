* core_loop: reset-loop margin of the integrator core alone by Tian's probe
.include cells/bias_gen.spice
.include cells/ota_fc.spice
.include cells/tswitch.spice
.include cells/range_switch.spice
.include cells/integrator_core.spice
.include benches/sensor.spice

* core in reset, loop opened at ota_out
xcore in vint ota_out vcmd rst range ib vdd 0 integrator_core

* Load vint with the post-amplifier's input, 1 pF of MIM
xpostin vint 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Tian's probe between ota_out and vint
vprobe vint ota_out dc 0 ac 0
iprobe 0 vint dc 0 ac 0

* bias as in the channel, unused outputs on their amplifiers' reference diodes
xbias vdd 0 ib ibpa ibsi ibsf vref vdd bias_gen
xloadpa ibpa ibpa vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xloadsi ibsi ibsi vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xloadsf ibsf ibsf vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

* supply and command voltage
.param vcmd_dc=0.7
vsup vdd 0 {vdd}
vcmdsrc vcmds 0 {vcmd_dc}
rcmd vcmds vcmd 1k
xdvcmd vcmd 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* reset asserted and range set per case, through 1 kohm
.param range_level=0
vrst rsts 0 {vdd}
rrst rsts rst 1k
vrange ranges 0 {range_level*vdd}
rrange ranges range 1k

* Steer .op to the conducting bias state
.nodeset v(xbias.core)=0.6

* sensor with no cell current, bath at the command voltage
xsensor in cell vcmds sensor
is 0 cell dc 0

.control
set num_threads=1

* Both ranges, 200 fF first
compose range_of values 0 1
let index = 0
foreach setting reset reset_1p
  let level = range_of[index]
  alterparam range_level = $&level
  reset

  * Check the operating point
  op
  let clamp = v(in) - v(vcmd)
  let settle = v(vint) - v(vcmd)
  echo "$setting: in - vcmd $&clamp V, vint - vcmd $&settle V"
  if abs(clamp) > 0.02 or abs(settle) > 0.02
    echo "core_loop: operating point out of range, no figure"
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
