* Bias generator start-up on a supply ramp
.include cells/bias_gen.spice
.include cells/ota_fc.spice
.include cells/tswitch.spice
.include cells/integrator_core.spice
.include cells/ota_miller.spice
.include cells/ota_post.spice

* Ramp the supply, full value at .op
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xbias vdd 0 ibfc ibpa ibsi ibsf vref bias_gen

* Load each output with its amplifier: the integrator core in reset, the others as followers
* The 0 V sources measure the current that each amplifier's reference diode sends into its sink.
xcore in vint vint vcmd vdd loadfc vdd 0 integrator_core
vsensefc loadfc ibfc 0
.param vcmd_dc=0.7
vcmd vcmd 0 dc {vcmd_dc}
cin in 0 300f
xotapa vref outpa outpa loadpa vdd 0 ota_post
vsensepa loadpa ibpa 0
xotasi vref outsi outsi loadsi vdd 0 ota_miller
vsensesi loadsi ibsi 0
xotasf vref outsf outsf loadsf vdd 0 ota_miller
vsensesf loadsf ibsf 0
cwirefc ibfc 0 20f
cwirepa ibpa 0 20f
cwiresi ibsi 0 20f
cwiresf ibsf 0 20f

* Load vref with the top-level decoupling
xdecouple vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* Steer .op to the conducting state
.nodeset v(xbias.core)=0.6

.control
set num_threads=1

* Take the reference currents from the conducting operating point
op
let reffc = i(vsensefc)
let refpa = i(vsensepa)
let refsi = i(vsensesi)
let refsf = i(vsensesf)
echo "reference currents in A: $&reffc $&refpa $&refsi $&refsf"
* A beta multiplier also rests near zero current. Reject a reference from that state,
* because the ramp would then be judged against a generator that never started.
if abs(reffc) < 2e-6 or abs(refpa) < 1e-6 or abs(refsi) < 1e-6 or abs(refsf) < 1e-6
  echo "startup: .op did not reach the conducting state, no figure"
  quit 1
end
set reffc = "$&reffc"
set refpa = "$&refpa"
set refsi = "$&refsi"
set refsf = "$&refsf"

* Ramp from zero supply
save i(vsensefc) i(vsensepa) i(vsensesi) i(vsensesf)
tran 20n 60u 0 50n

* Compare each output with its reference
let errfc = abs(i(vsensefc) / $reffc - 1)
let errpa = abs(i(vsensepa) / $refpa - 1)
let errsi = abs(i(vsensesi) / $refsi - 1)
let errsf = abs(i(vsensesf) / $refsf - 1)
let last = length(time) - 1
let endfc = errfc[last]
let endpa = errpa[last]
let endsi = errsi[last]
let endsf = errsf[last]
echo "final errors: $&endfc $&endpa $&endsi $&endsf"
* A current that never comes within 5% is given the whole window, a lower bound of its settling time
if endfc > 0.05 or endpa > 0.05 or endsi > 0.05 or endsf > 0.05
  echo "startup: a bias current ends more than 5% from the conducting state"
  let settle_us = 1e6 * time[last]
else
  * Find the last exit from the 5% band
  meas tran leavefc when errfc=0.05 cross=last
  meas tran leavepa when errpa=0.05 cross=last
  meas tran leavesi when errsi=0.05 cross=last
  meas tran leavesf when errsf=0.05 cross=last
  let settle = leavefc
  if leavepa > settle
    let settle = leavepa
  end
  if leavesi > settle
    let settle = leavesi
  end
  if leavesf > settle
    let settle = leavesf
  end
  let settle_us = 1e6 * settle
end
print settle_us
.endc
.end
