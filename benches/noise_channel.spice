* Noise fixture: the channel's blocks in a frozen phase at n = 10
.include cells/bias_gen.spice
.include cells/ota_fc.spice
.include cells/tswitch.spice
.include cells/range_switch.spice
.include cells/tgate.spice
.include cells/ota_miller.spice
.include cells/integrator_core.spice
.include cells/postamp.spice
.include cells/sample_hold.spice
.include benches/sensor.spice

* control levels as fractions of vdd, frozen per phase
.param reset_level=0
.option gmin=1e-15

* channel blocks wired as at the top level
xbias vdd 0 ibfc ibpa ibsi ibsf vref vdd bias_gen
xcore in vint vint vcmd rst range ibfc vdd 0 integrator_core
xpost vint vpost vpost sum vref rstpost gain ibpa vdd 0 postamp
xshi vpost vi vi trki ibsi vdd 0 sample_hold
xshf vpost vf vf trkf ibsf vdd 0 sample_hold
xdvcmd vcmd 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xdvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
cvi vi 0 2p
cvf vf 0 2p

* operating-point fixtures, silent
rfixin in vint 10g noisy=0
rfixpost sum vpost 10g noisy=0

* supply
vsup vdd 0 {vdd}

* Command source: 20 nV/rtHz white, 1/f corner at 1 kHz, 1 kohm output
* The noise is the shot and flicker noise of a fixed 1 uA in a bench diode, read through a
* current-controlled source, so that it does not follow the corner's temperature as a
* resistor's would. The 1 F capacitor passes the diode's noise current and blocks its bias.
.param vcmd_dc=0.7
.param cmd_white=20n
.param cmd_corner=1k
.param cmd_bias=1u
.param charge=1.602176634e-19
.model dcmdnoise d (is=1e-15 kf={2*charge*cmd_corner} af=1)
icmdbias 0 cmdn dc {cmd_bias}
dcmdnoise cmdn 0 dcmdnoise
ccmdblock cmdn cmdsense 1
vcmdsense cmdsense 0 0
vcmdsrc cmddc 0 {vcmd_dc}
hcmd vcmds cmddc vcmdsense {cmd_white/sqrt(2*charge*cmd_bias)}
rcmd vcmds vcmd 1k noisy=0

* frozen controls: n = 10, post-amplifier released, S/H f tracking, range from the deck
vrange range 0 {range_level*vdd}
vrst rsts 0 {reset_level*vdd}
rrst rsts rst 1k
vrstpost rstposts 0 0
rrstpost rstposts rstpost 1k
vgain gains 0 {vdd}
rgain gains gain 1k
vtrki trkis 0 0
rtrki trkis trki 1k
vtrkf trkfs 0 {vdd}
rtrkf trkfs trkf 1k

.include benches/range_well.spice

* sensor with its bath on ground, apart from vcmd
xsensor in cell 0 sensor
is 0 cell dc 0 ac 1

.control
set num_threads=1

* integration phase
op
let vint_dev = v(vint) - v(vcmd)
let vpost_dev = v(vpost) - v(vref)
wrdata noise_op_int.txt vint_dev vpost_dev

* transfer from the cell current to vpost, well inside the CDS band
ac lin 1 2k 2k
wrdata noise_transfer.txt v(vpost)

* Keep each source's spectrum, for the command source's share
noise v(vpost) is dec 40 1 1g 1
setplot noise1
wrdata noise_int.txt onoise_spectrum
wrdata noise_int_cmd.txt onoise_dcmdnoise

* held sample, S/H i holding
noise v(vi) is dec 40 1 1g
setplot noise3
wrdata noise_hold.txt onoise_spectrum

* reset phase
alterparam reset_level=1
reset
op
let vint_dev = v(vint) - v(vcmd)
let vpost_dev = v(vpost) - v(vref)
wrdata noise_op_reset.txt vint_dev vpost_dev
noise v(vpost) is dec 40 1 1g
setplot noise5
wrdata noise_reset.txt onoise_spectrum
.endc
