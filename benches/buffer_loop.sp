* buffer_loop: sample-and-hold buffer loop gain by Tian's probe
.include cells/bias_gen.spice
.include cells/tgate.spice
.include cells/ota_miller.spice
.include cells/sample_hold.spice

* level and hold command as a fraction of vdd, set for each case
.param held=0.5 track_level=1
.option gmin=1e-15

* bias and one sample-and-hold into its 2 pF load
xbias vdd 0 ibfc ibpa ibsi ibsf vref vdd bias_gen
xdvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xsh vpost vi ampout trk ibsi vdd 0 sample_hold
cvi vi 0 2p

* post-amplifier output standing still at the held level
vpostsrc vposts 0 {held}
rpost vposts vpost 1k

* supply and hold command through 1 kohm
vsup vdd 0 {vdd}
vtrk trks 0 {track_level*vdd}
rtrk trks trk 1k

* Tian's probe between the buffer output and vi
vprobe vi ampout dc 0 ac 0
iprobe 0 vi dc 0 ac 0

* Steer .op to the conducting bias state
.nodeset v(xbias.core)=0.6

.control
set num_threads=1
let held_of = vector(4)
let track_of = vector(4)
compose held_of values 0.24 0.5 0.76 0.5
compose track_of values 1 1 1 0
let index = 0

* A held node has no DC level of its own. The tracking cases set the level exactly, and the
* holding case takes the level at which the open switch's leakage leaves the hold node.
foreach setting track_low track_mid track_high hold
  * Set the level and the switch
  let level = held_of[index]
  alterparam held = $&level
  let level = track_of[index]
  alterparam track_level = $&level
  reset

  * Check the operating point
  op
  let out_dev = v(vi) - v(xsh.hold)
  let out_level = v(vi)
  let track_dev = v(vi) - v(vpost)
  echo "$setting: vi = $&out_level V, vi - hold = $&out_dev V, vi - vpost = $&track_dev V"
  if abs(out_dev) > 0.002 or out_level < 0.15 or out_level > 1.45
    echo "buffer_loop: operating point out of range, no figure"
    quit 1
  end
  if track_of[index] > 0.5 and abs(track_dev) > 0.002
    echo "buffer_loop: tracking level missed, no figure"
    quit 1
  end

  * Inject voltage, then current
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 20 1 1g
  set voltage_run = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 1 1g

  * Keep both runs for the margin
  let v1 = {$voltage_run}.v(vi)
  let i1 = {$voltage_run}.i(vprobe)
  wrdata loop_{$setting}.txt v1 i1 v(vi) i(vprobe)
  let index = index + 1
end

.endc
.end
