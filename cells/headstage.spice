* Deltacharge headstage channel
.subckt headstage in vcmd clk rst_n gain10 range1p vi vf valid vdd vss

* bias and reference
xbias vdd vss ibfc ibpa ibsi ibsf vref rst_n bias_gen

* integrator, loop closed here
xcore in vint vint vcmd rst_int range ibfc vdd vss integrator_core

* post-amplifier, summing node left internal, loop closed here
xpost vint vpost vpost sum vref rst_post gain ibpa vdd vss postamp

* sample-and-hold pair, loops closed here
xshi vpost vi vi trk_i ibsi vdd vss sample_hold
xshf vpost vf vf trk_f ibsf vdd vss sample_hold

* phase sequencer
xseq clk rst_n gain10 range1p rst_int rst_post gain range trk_i trk_f valid vdd vss sequencer

* decoupling, 2 pF each, bottom plate on vss
xdvcmd vcmd vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xdvref vref vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* wire loads, estimated from the block spacing
cwvint vint vss 15f
cwvpost vpost vss 30f
cwvref vref vss 20f
cwvcmd vcmd vss 20f
cwin in vss 5f
cwclk clk vss 10f
cwctl1 rst_int vss 15f
cwctl2 rst_post vss 15f
cwctl3 trk_i vss 15f
cwctl4 trk_f vss 15f
cwctl5 gain vss 15f
cwctl6 range vss 15f
.ends
