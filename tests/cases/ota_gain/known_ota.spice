* Stand-ins of known gain for the ota_gain bench

* Transconductance 1 mS, output conductance 1 uS below 0.7 V and 0.1 uS above it,
* so the gain is 60 dB at the low end of the swing and 80 dB at the high end
.param stand_in_gm=1e-3
.subckt ota_fc inp inn out ib vdd vss
gpair vss out inp inn {stand_in_gm}
bload out vss i = v(out) * (v(out) < 0.7 ? 1e-6 : 1e-7)
rbias ib vss 100k
.ends ota_fc

* Resistors in place of the bias generator, with the core node that the bench steers
.subckt bias_gen vdd vss ibfc ibpa ibsi ibsf vref rst_n
rcore vdd core 1meg
rcore_low core vss 1meg
rfc ibfc vss 1meg
rpa ibpa vss 1meg
rsi ibsi vss 1meg
rsf ibsf vss 1meg
rref vref vss 1meg
.ends bias_gen

* Resistor in place of the kit's PMOS
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rchannel d s 1meg
.ends sky130_fd_pr__pfet_01v8
