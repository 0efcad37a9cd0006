* The cells of bench model
* integrator_core, extracted by Magic
.subckt integrator_core in vint ota_out vcmd rst ib vdd vss
.ends
* bias_gen
.subckt bias_gen vdd vss ibfc ibpa ibsi ibsf vref
.ends
* tgate
.subckt tgate a b en vdd vss
.ends
* ota_miller
.subckt ota_miller inp inn out ib vdd vss
.ends
* ota_post
.subckt ota_post inp inn out ib vdd vss
.ends
* sequencer
.subckt sequencer clk rst_n gain10 rst_int rst_post gain trk_i trk_f valid vdd vss
.ends
