* model_hold: held sample against its input level
.include cells/bias_gen.spice
.include cells/tgate.spice
.include cells/ota_miller.spice
.include cells/sample_hold.spice

.param level=0.5
.option gmin=1e-15

* bias and one sample-and-hold into its 2 pF load
xbias vdd 0 ibfc ibpa ibsi ibsf vref vdd bias_gen
xdvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xsh vpost vi vi trk ibsi vdd 0 sample_hold
cvi vi 0 2p

* Load the unused bias outputs with their amplifiers' reference diodes
xloadfc ibfc ibfc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xloadpa ibpa ibpa vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xloadsf ibsf ibsf vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

* post-amplifier output standing still at the level
vpostsrc vposts 0 {level}
rpost vposts vpost 1k
cwvpost vpost 0 30f

* supply, and one track and hold through 1 kohm
vsup vdd 0 {vdd}
vtrk trks 0 pwl(0 0 1u 0 1.002u {vdd} 6u {vdd} 6.002u 0)
rtrk trks trk 1k

* Steer .op to the conducting bias state
.nodeset v(xbias.core)=0.6

.control
set num_threads=1

* Hold each level and read the output 4 us later
foreach value 0.2 0.275 0.35 0.425 0.5 0.575 0.65 0.725 0.8
  alterparam level = $value
  reset
  tran 10n 10u
  let last = length(v(vi)) - 1
  let pedestal = v(vi)[last] - v(vpost)[last]
  echo "pedestal_at_$value = $&pedestal"
end
.endc
.end
