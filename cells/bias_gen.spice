* Beta-multiplier bias and reference

.subckt bias_gen vdd vss ibfc ibpa ibsi ibsf vref rst_n

* Core, unit branch
xunit core core vss vss sky130_fd_pr__nfet_01v8 w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ gm/ID 18 at L 4, ID/W 0.23 uA/um for 5 uA

* Core, eight-unit branch over the resistor
xwidea mirror core degen vss sky130_fd_pr__nfet_01v8 w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ same unit as xunit, K = 8
xwideb mirror core degen vss sky130_fd_pr__nfet_01v8 w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
xwidec mirror core degen vss sky130_fd_pr__nfet_01v8 w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
xwided mirror core degen vss sky130_fd_pr__nfet_01v8 w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
xwidee mirror core degen vss sky130_fd_pr__nfet_01v8 w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
xwidef mirror core degen vss sky130_fd_pr__nfet_01v8 w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
xwideg mirror core degen vss sky130_fd_pr__nfet_01v8 w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
xwideh mirror core degen vss sky130_fd_pr__nfet_01v8 w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
xdegen degen vss vss sky130_fd_pr__res_high_po w=1.41 l=67.5 $ about 16 kohm, sets 5 uA at tt

* PMOS mirror
xtop core mirror vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gm/ID 12 at L 4, ID/W 0.17 uA/um for 5 uA
xdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matched to xtop

* Start-up
xbleeda kick vss bleedb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three in series, L 24 for a sub-microampere pull-up
xbleedb bleedb vss bleedc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbleedc bleedc vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense kick core vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 8, holds kick near vss once the core runs
* The kick pulls the PMOS gate, because a kick into the core node held a false state.
xkick mirror kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so it cannot hold a false state

* Reference branch at half current
xhalf vtap mirror vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ half of xtop, 2.5 uA
xvgs vtap vtap vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ID/W 1.15 uA/um, where VGS on the PTAT current is nearly flat over the corners

* Divide to 0.5 V
xdivtop vtap vdiv vss sky130_fd_pr__res_high_po w=0.35 l=960 $ about 0.96 Mohm
xdivbottom vdiv vss vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ about 2 Mohm, 0.25 uA in the divider

* Filter below 1 kHz
xfilter vdiv vref vss sky130_fd_pr__res_high_po w=0.35 l=12000 $ about 12 Mohm
xhold vref vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, corner near 660 Hz at tt, bottom plate on vss
cwire_vref vref vss 20f $ wire, estimate

* Bypass the filter while rst_n is low
* Through the filter vref would take about 2 ms to settle after power-up; the divider alone,
* 0.65 Mohm into 22 pF with the decoupling, settles it in under 200 us.
xbypass_invn bypass rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xbypass_invp bypass rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
xbypass vdiv bypass vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size: 9.9 kohm at ss_cold against 0.65 Mohm, 0.2 to 0.45 fC onto 22 pF at release

* Outputs, NMOS sinks
xpa ibpa core vss vss sky130_fd_pr__nfet_01v8 w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ one unit, 5 uA
xsi ibsi core vss vss sky130_fd_pr__nfet_01v8 w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
xsf ibsf core vss vss sky130_fd_pr__nfet_01v8 w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
xfca ibfc core vss vss sky130_fd_pr__nfet_01v8 w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ two units, 10 uA
xfcb ibfc core vss vss sky130_fd_pr__nfet_01v8 w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58
cwire_core core vss 10f $ wire, estimate

.ends bias_gen
