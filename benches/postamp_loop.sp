* postamp_loop: post-amplifier loop gain by Tian's probe
.include cells/bias_gen.spice
.include cells/tgate.spice
.include cells/ota_miller.spice
.include cells/ota_post.spice
.include cells/postamp.spice
.include cells/sample_hold.spice

* control levels as fractions of vdd, set for each case
.param reset_level=0 gain_level=0 track_level=0
.option gmin=1e-15

* bias, post-amplifier and both sample-and-holds as at the top level
xbias vdd 0 ibfc ibpa ibsi ibsf vref vdd bias_gen
xpost vint vpost ampout sum vref rstpost gain ibpa vdd 0 postamp
xshi vpost vi vi trki ibsi vdd 0 sample_hold
xshf vpost vf vf trkf ibsf vdd 0 sample_hold
xdvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
cvi vi 0 2p
cvf vf 0 2p

* integrator output at vcmd, with the core's 3 pF load
.param vcmd_dc=0.7
vintsrc vints 0 {vcmd_dc}
rint vints vint 2k
xintload vint 0 sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58

* operating-point fixture, silent
rfixpost sum vpost 10g noisy=0

* supply and frozen controls through 1 kohm
vsup vdd 0 {vdd}
vrst rsts 0 {reset_level*vdd}
rrst rsts rstpost 1k
vgain gains 0 {gain_level*vdd}
rgain gains gain 1k
vtrki trkis 0 {track_level*vdd}
rtrki trkis trki 1k
vtrkf trkfs 0 0
rtrkf trkfs trkf 1k

* Tian's probe between the amplifier output and vpost
vprobe vpost ampout dc 0 ac 0
iprobe 0 vpost dc 0 ac 0

* Steer .op to the conducting bias state
.nodeset v(xbias.core)=0.6

.control
set num_threads=1
let reset_of = vector(6)
let gain_of = vector(6)
let track_of = vector(6)
compose reset_of values 0 0 0 0 1 1
compose gain_of values 0 0 1 1 0 1
compose track_of values 0 1 0 1 0 0
let index = 0

foreach setting int_n1_hold int_n1_trk int_n10_hold int_n10_trk rst_n1 rst_n10
  * Set the phase of this case
  let level = reset_of[index]
  alterparam reset_level = $&level
  let level = gain_of[index]
  alterparam gain_level = $&level
  let level = track_of[index]
  alterparam track_level = $&level
  reset

  * Check the operating point
  op
  let vref_v = v(vref)
  let vpost_dev = v(vpost) - v(vref)
  echo "$setting: vref = $&vref_v V, vpost - vref = $&vpost_dev V"
  if abs(vref_v - 0.5) > 0.05 or abs(vpost_dev) > 0.02
    echo "postamp_loop: operating point out of range, no figure"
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
  let v1 = {$voltage_run}.v(vpost)
  let i1 = {$voltage_run}.i(vprobe)
  wrdata loop_{$setting}.txt v1 i1 v(vpost) i(vprobe)
  let index = index + 1
end

.endc
.end
