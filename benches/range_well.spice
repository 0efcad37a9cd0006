* Junction of the y gate's isolated p-well on its deep n-well
* The extraction does not carry it. The kit's pw2dn diode leaves ngspice's operating point without
* convergence in the 1 pF range, so its zero-bias capacitance, from the same kit parameters at the
* drawn p-well's area (um2) and perimeter (um), stands in between y and the deep n-well on vcmd.
.param pw2dn_area=25.24 pw2dn_perimeter=20.10
cpw2dn xcore.y vcmd {sw_pw_dnw_cj*1e-12*pw2dn_area + 3.743e-16*sw_func_pw_dnw_cj*pw2dn_perimeter}
