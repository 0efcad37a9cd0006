* Reset T-switch with break-before-make drivers

.subckt tswitch in vint vcmd rst vdd vss

* Invert rst
xrst_n rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xrst_p rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* Series phase, NOR of rst_b and the late hold phase
xseries_na series_on rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xseries_nb series_on hold_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xseries_pa series_stack rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, twice the inverter PMOS
xseries_pb series_on hold_late series_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, twice the inverter PMOS

* Hold phase, NOR of rst and the late series phase
xhold_na hold_on rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhold_nb hold_on series_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhold_pa hold_stack rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, twice the inverter PMOS
xhold_pb hold_on series_late hold_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, twice the inverter PMOS

* Delay each phase by RC
xseries_r1 series_on series_r1 vss sky130_fd_pr__res_high_po w=0.35 l=24.275 $ four segments, 100 kohm as one of l 100
xseries_r2 series_r1 series_r2 vss sky130_fd_pr__res_high_po w=0.35 l=24.275
xseries_r3 series_r2 series_r3 vss sky130_fd_pr__res_high_po w=0.35 l=24.275
xseries_r4 series_r3 series_rc vss sky130_fd_pr__res_high_po w=0.35 l=24.275
xseries_c series_rc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF, bottom plate on vss
xseries_d1n series_x series_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xseries_d1p series_x series_rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
xseries_d2n series_late series_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xseries_d2p series_late series_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
xhold_r1 hold_on hold_r1 vss sky130_fd_pr__res_high_po w=0.35 l=24.275 $ four segments, 100 kohm as one of l 100
xhold_r2 hold_r1 hold_r2 vss sky130_fd_pr__res_high_po w=0.35 l=24.275
xhold_r3 hold_r2 hold_r3 vss sky130_fd_pr__res_high_po w=0.35 l=24.275
xhold_r4 hold_r3 hold_rc vss sky130_fd_pr__res_high_po w=0.35 l=24.275
xhold_c hold_rc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF, bottom plate on vss
xhold_d1n hold_x hold_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhold_d1p hold_x hold_rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
xhold_d2n hold_late hold_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xhold_d2p hold_late hold_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* Drive the gates
xseries_bn series_p series_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four gates
xseries_bp series_p series_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS
xseries_tn series_n series_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four gates
xseries_tp series_n series_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS
xhold_bn hold_p hold_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same driver as the series phase
xhold_bp hold_p hold_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS
xhold_tn hold_n hold_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same driver as the series phase
xhold_tp hold_n hold_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS

* Inner gate, in to mid
* Both devices sit in wells of their own tied to mid (the PMOS in an n-well, the NMOS in a p-well
* isolated by a deep n-well at vdd), so every junction on in sees only in - mid, the clamp offset.
xinner_n in series_n mid mid sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt, no body effect with the well on mid, R_on under 4 kohm at ss_cold
xinner_p in series_p mid mid sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ conducts at the top of the vcmd range

* Outer gate, mid to vint
xouter_n mid series_n vint vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for VGS of 0.9 V at ss_cold, about 1.5 kohm
xouter_p mid series_p vint vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts above vcmd at tt and ff_hot

* Hold gate, mid to vcmd
xhold_gn mid hold_n vcmd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only the outer gate's leakage
xhold_gp mid hold_p vcmd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched width

.ends tswitch
