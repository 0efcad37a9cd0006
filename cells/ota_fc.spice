* Folded-cascode integrator OTA

.subckt ota_fc inp inn out ib vdd vss

* Mirror the bias current, lvt unit finger 7/2 at 2.5 uA
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ gm/ID 10 at L 2, ID/W 0.36 uA/um, 10 uA
xtail tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=98 l=2 nf=14 ad=14.21 as=16.24 pd=102.1 ps=116.6 $ 14 fingers, 35 uA
xmirror_n bias_n ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 2 fingers, 5 uA to the sink reference
xmirror_c cascode_n ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 1 finger, 2.5 uA to the cascode bias

* Input pair, ABBA over BAAB units, body on the common source
xpair_a1 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.5 nf=5 ad=13.05 as=13.05 pd=91.74 ps=91.74 $ gm/ID 18 at L 0.5, 4 units for 150 um2
xpair_a2 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.5 nf=5 ad=13.05 as=13.05 pd=91.74 ps=91.74
xpair_a3 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.5 nf=5 ad=13.05 as=13.05 pd=91.74 ps=91.74
xpair_a4 drain_a inp tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.5 nf=5 ad=13.05 as=13.05 pd=91.74 ps=91.74
xpair_b1 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.5 nf=5 ad=13.05 as=13.05 pd=91.74 ps=91.74 $ matched to the a units
xpair_b2 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.5 nf=5 ad=13.05 as=13.05 pd=91.74 ps=91.74
xpair_b3 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.5 nf=5 ad=13.05 as=13.05 pd=91.74 ps=91.74
xpair_b4 drain_b inn tail tail sky130_fd_pr__pfet_01v8_lvt w=75 l=0.5 nf=5 ad=13.05 as=13.05 pd=91.74 ps=91.74
xpair_dummy1 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ row ends, off
xpair_dummy2 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpair_dummy3 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpair_dummy4 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Cascode the pair drains
* The cascode gate follows the common source through a replica, to keep A0 above 75 dB.
xcascode_in_a fold_a cascode_in drain_a tail sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ gm/ID 13.5 at L 0.5, ID/W 0.54 uA/um
xcascode_in_b fold_b cascode_in drain_b tail sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ matched to xcascode_in_a
xreplica replica replica tail tail sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ gm/ID 12 at L 0.5, ID/W 0.7 uA/um, VSG of the cascodes
xdrop_1 replica drop_mid vss sky130_fd_pr__res_high_po w=0.35 l=17.015 $ two segments, 36 kohm as one of l 35
xdrop_2 drop_mid cascode_in vss sky130_fd_pr__res_high_po w=0.35 l=17.015
xreplica_sink cascode_in bias_n replica_source vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ two sink fingers, 5 uA
xreplica_r1 replica_source replica_r1 vss sky130_fd_pr__res_high_po w=1.41 l=18 $ four degeneration units for a quarter current
xreplica_r2 replica_r1 replica_r2 vss sky130_fd_pr__res_high_po w=1.41 l=18
xreplica_r3 replica_r2 replica_r3 vss sky130_fd_pr__res_high_po w=1.41 l=18
xreplica_r4 replica_r3 vss vss sky130_fd_pr__res_high_po w=1.41 l=18

* Folding current sinks, degenerated
xsink_a fold_a bias_n source_a vss sky130_fd_pr__nfet_01v8 w=56 l=4 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 $ gm/ID 16 at L 4, ID/W 0.37 uA/um, 20 uA, 224 um2 for flicker noise
xsink_b fold_b bias_n source_b vss sky130_fd_pr__nfet_01v8 w=56 l=4 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 $ matched to xsink_a
xdegen_a source_a vss vss sky130_fd_pr__res_high_po w=1.41 l=18 $ about 4.4 kohm, gm R near 1.4
xdegen_b source_b vss vss sky130_fd_pr__res_high_po w=1.41 l=18 $ matched to xdegen_a
xdegen_dummy1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=18 $ array ends, both heads on vss
xdegen_dummy2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=18

* Set the sink gate, low-voltage cascode reference
xsink_ref ref_drain bias_n ref_source vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ two sink fingers, a quarter of the sink current
xref_cascode bias_n cascode_n ref_drain vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ same as the folding cascodes, so VDS matches the sinks
xref_r1 ref_source ref_r1 vss sky130_fd_pr__res_high_po w=1.41 l=18 $ four degeneration units for a quarter current
xref_r2 ref_r1 ref_r2 vss sky130_fd_pr__res_high_po w=1.41 l=18
xref_r3 ref_r2 ref_r3 vss sky130_fd_pr__res_high_po w=1.41 l=18
xref_r4 ref_r3 vss vss sky130_fd_pr__res_high_po w=1.41 l=18

* Set the NMOS cascode gate
* The diode sits on a copy of the sinks' degeneration drop, so the folding node tracks the sinks.
xcascode_bias cascode_n cascode_n cbias_source vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gm/ID 9 at L 2, ID/W 3 uA/um, 0.15 V over the cascodes' VGS
xcbias_r1 cbias_source cbias_r1 vss sky130_fd_pr__res_high_po w=1.41 l=18 $ eight degeneration units for an eighth of the sink current
xcbias_r2 cbias_r1 cbias_r2 vss sky130_fd_pr__res_high_po w=1.41 l=18
xcbias_r3 cbias_r2 cbias_r3 vss sky130_fd_pr__res_high_po w=1.41 l=18
xcbias_r4 cbias_r3 cbias_r4 vss sky130_fd_pr__res_high_po w=1.41 l=18
xcbias_r5 cbias_r4 cbias_r5 vss sky130_fd_pr__res_high_po w=1.41 l=18
xcbias_r6 cbias_r5 cbias_r6 vss sky130_fd_pr__res_high_po w=1.41 l=18
xcbias_r7 cbias_r6 cbias_r7 vss sky130_fd_pr__res_high_po w=1.41 l=18
xcbias_r8 cbias_r7 vss vss sky130_fd_pr__res_high_po w=1.41 l=18

* Folding cascodes
xcascode_a pcascode_gate cascode_n fold_a vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ gm/ID 21 at L 2, ID/W 0.2 uA/um, low VDS at the output floor
xcascode_b out cascode_n fold_b vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ matched to xcascode_a

* Self-biased cascode mirror
xpcascode_a load_gate pcascode_gate load_a vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 14 at L 1, ID/W 0.27 uA/um
xpcascode_b out pcascode_gate load_b vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matched to xpcascode_a
xselfbias_1 load_gate selfbias_mid vss sky130_fd_pr__res_high_po w=0.35 l=22.015 $ two segments, 46 kohm as one of l 45
xselfbias_2 selfbias_mid pcascode_gate vss sky130_fd_pr__res_high_po w=0.35 l=22.015
xload_a load_a load_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 7 at L 2, ID/W 0.9 uA/um, low gm for noise
xload_b load_b load_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xload_a

.ends ota_fc
