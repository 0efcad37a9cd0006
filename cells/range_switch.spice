* Range switch for the 1 pF range

.subckt range_switch in vint y x vcmd range vdd vss

* Buffer range into both polarities
xrange_bn range_b range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xrange_bp range_b range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
xrange_tn range_t range_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, the gates change only in reset
xrange_tp range_t range_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* y gate, in to y
* The y gate and the y hold gate are NMOS alone, in a p-well tied to y and isolated by a deep
* n-well on vcmd, so every junction on in sees only the clamp offset. A PMOS on in would hold
* its gate at vdd in the 200 fF range, and a wide NMOS holds its gate at vdd in the 1 pF range;
* either couples supply ripple into in. The deep n-well is on vcmd, not vdd, because in the 1 pF
* range the p-well is on in.
xy_n in range_t y y sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 6 kohm at ss_cold, 3 fF of gate on in

* y hold gate, y to vcmd
xyhold_n y range_b vcmd y sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries only the y gate's leakage

* x gate, vint to x
xx_n vint range_t x vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.32 as=2.48 pd=8.66 ps=17.24 $ conducts over the lower half of the vint swing
xx_p vint range_b x vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ conducts over the upper half

* x hold gate, x to vcmd
xxhold_n x range_b vcmd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks C_X in the 200 fF range
xxhold_p x range_t vcmd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched width

.ends range_switch
