* Integrator core

.subckt integrator_core in vint ota_out vcmd rst range ib vdd vss

* Clamp in at vcmd
xota vcmd in ota_out ib vdd vss ota_fc

* Feedback capacitor C_F, top plate on in
xcf in vint sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF at tt

* Range capacitor C_X, four units of C_F's size, top plates on y
* The units are drawn round C_F, so that the 5 to 1 ratio is common-centroid.
xcx_a y x sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 800 fF in all, 1 pF range with C_F
xcx_b y x sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcx_c y x sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcx_d y x sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* Switch C_X across C_F, or park both plates at vcmd
xrange in vint y x vcmd range vdd vss range_switch

* Reset switch across C_F and C_X
xreset in vint vcmd rst vdd vss tswitch

* Load vint, four 750 fF units
* The load holds the reset-loop crossover under the pole of R_on with the input capacitance.
xload_a vint vss sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ bottom plate on vss
xload_b vint vss sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21
xload_c vint vss sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21
xload_d vint vss sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21

.ends integrator_core
