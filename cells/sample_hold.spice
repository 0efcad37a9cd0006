* Sample-and-hold

.subckt sample_hold vin vout amp_out trk ib vdd vss

* Sample onto the hold capacitor
xsample vin hold trk vdd vss tgate
* The buffer pair's gate-to-body capacitance, about 1 pF, puts vdd onto the hold node, and a
* ripple moving between the two samples stays in V_f - V_i. C_H is sized to hold that share to
* about a fifth.
xhold hold vss sky130_fd_pr__cap_mim_m3_1 w=44.4 l=44.4 $ C_H = 4 pF, bottom plate on vss where its parasitic is shorted

* Buffer in unity gain
* The output is a port of its own, joined to vout at the top level, so that a bench can break
* the loop there.
xbuffer hold vout amp_out ib vdd vss ota_miller

* Add estimated wire loads
cwire_hold hold vss 5f
cwire_vout vout vss 20f

.ends sample_hold
