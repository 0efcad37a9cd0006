* Post-amplifier OTA

.subckt ota_post inp inn out ib vdd vss

* Mirror the bias current
xref ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ gm/ID 14 at L 1, 5 uA
xtaila tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ reference unit, 5 uA
xtailb tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ second unit, 10 uA in all

* Input pair
* Tie the pair's body to its common source. With the body on vdd, the pair's gate-to-body
* capacitance put about 0.1 pF from vdd onto sum, which the 100 fF feedback unit turned into
* 0.8 V of vpost per volt of supply ripple at n = 10. The inputs sit at vref, so the pair keeps
* its headroom without the body effect.
xinn mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ gm/ID 17 at L 1, 5 uA, 0.14 pF on sum
xinp first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ matched to xinn

* Load mirror
xload mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ gm/ID 12 at L 8, 112 um2 against flicker noise
xloadout first mirror vss vss sky130_fd_pr__nfet_01v8 w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ matched to xload

* Output stage
xdrive out first vss vss sky130_fd_pr__nfet_01v8 w=6.8 l=2 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ gm/ID 14 at L 2, 7.5 uA, VGS of the load
xsource out ib vdd vdd sky130_fd_pr__pfet_01v8 w=19.5 l=1 ad=5.655 as=5.655 pd=39.58 ps=39.58 $ 1.5 reference units, 7.5 uA

* Compensate with a nulling resistor
* Cc sets the closed-loop bandwidth at n = 10 near 100 kHz (beta near 0.08), which also sets
* the noise bandwidth of the whole channel.
xcca zero out sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 10.2 pF in all
xccb zero out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xccc zero out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xccd zero out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcce zero out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xccf zero out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xccg zero out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcch zero out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrz first zero vss sky130_fd_pr__res_high_po w=0.35 l=23 $ 24 kohm, 2.5/gm2, left-half-plane zero near 1 MHz

* Add estimated parasitics
ccc_bottom out vss 1.27p $ bottom plates of Cc
cwire_out out vss 10f
cwire_first first vss 5f

.ends ota_post
