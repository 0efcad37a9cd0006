* Two-stage Miller OTA

.subckt ota_miller inp inn out ib vdd vss

* Mirror the bias current
xref ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ gm/ID 14 at L 1, 0.39 uA/um for 5 uA
xtail tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ reference unit, 5 uA

* Input pair
* Tie the pair's body to vdd, not to the common source. At ff_hot and an input near 0.24 V the
* body effect lifts |VGS| by about 0.24 V and keeps the pair in saturation above the load mirror.
* At ss_cold near 0.76 V it costs only about 35 mV of tail headroom.
xinn mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ gm/ID 17 at L 6, 2.5 uA, 720 um2 for offset
xinp first inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ matched to xinn

* Load mirror
xload mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=36 l=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ gm/ID 20 at L 8, low VGS for input headroom, 288 um2 for offset
xloadout first mirror vss vss sky130_fd_pr__nfet_01v8 w=36 l=8 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matched to xload

* Output stage
xdrive out first vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ gm/ID 20 at L 1, 7.5 uA
xsource out ib vdd vdd sky130_fd_pr__pfet_01v8 w=19.5 l=1 ad=5.655 as=5.655 pd=39.58 ps=39.58 $ 1.5 reference units, 7.5 uA

* Compensate with a nulling resistor
xcca zero out sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ 1.2 pF unit, 2.4 pF in all, crossover 2.5 MHz at tt
xccb zero out sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3
xrz first zero vss sky130_fd_pr__res_high_po w=0.35 l=23 $ 24 kohm, left-half-plane zero near the output pole into 2 pF

* Add estimated parasitics
ccc_bottom out vss 300f $ bottom plates of Cc
cwire_out out vss 10f
cwire_first first vss 5f

.ends ota_miller
