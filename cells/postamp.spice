* Post-amplifier, gain 1 or 10

.subckt postamp vint vpost amp_out sum vref rst gain ib vdd vss

* Amplifier
* The output is a port of its own, joined to vpost at the top level, so that a bench can break
* the loop there.
xamp vref sum amp_out ib vdd vss ota_post

* Input capacitor C1, 10 units
xc1a sum vint sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cu = 100 fF, bottom plate (c1, metal 3) on vint
xc1b sum vint sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1c sum vint sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1d sum vint sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1e sum vint sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1f sum vint sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1g sum vint sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1h sum vint sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1i sum vint sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1j sum vint sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Feedback unit, always in
xc2 sum vpost sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cu, bottom plate on vpost

* Switched feedback, 9 units
xc2a top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2b top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2c top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2d top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2e top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2f top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2g top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2h top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2i top bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Invert the gain bit
xgainn gainb gain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two switches
xgainp gainb gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* Join the 9 units at gain 1
xjoinsum sum top gainb vdd vss tgate
xjoinout bottom vpost gainb vdd vss tgate

* Park both plates at vref at gain 10
* Parking only the summing-node side would leave the units on vpost and tie vpost to vref, whose
* source is a filter below 1 kHz, and the net feedback would turn positive.
xparktop top vref gain vdd vss tgate
xparkbottom bottom vref gain vdd vss tgate

* Reset across the feedback capacitors
xreset sum vpost rst vdd vss tgate

* Add estimated parasitics
cc1_bottom vint vss 120f $ bottom plates of C1
cc2_bottom vpost vss 12f $ bottom plate of the fixed unit
cc2_switched bottom vss 108f $ bottom plates of the 9 units
cwire_sum sum vss 10f
cwire_vpost vpost vss 20f
cwire_top top vss 5f

.ends postamp
