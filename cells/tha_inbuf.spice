* Input buffer with steering loads

.subckt tha_inbuf vdd vss in_p in_n bias_n bias_bleed drain_p drain_n load_p load_n dummy_p dummy_n

* input pair, drains crossed so that out_p follows in_p
xpair_p drain_n in_p source_p vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 m=16 mult=16 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; 224/0.35 lvt, wide for tail compliance, long so its gds does not shunt the cascode
xpair_n drain_p in_n source_n vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 m=16 mult=16 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; matched to xpair_p, own instance for mismatch

* degeneration
xdeg_a source_p source_n vss sky130_fd_pr__res_high_po w=1.41 l=5.9 ; two 1.63k units in parallel give 815 ohm, gain near 1.1 to make up the followers
xdeg_b source_p source_n vss sky130_fd_pr__res_high_po w=1.41 l=5.9

* tails
xtail_p source_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=70 mult=70 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 70 bias units, 1.74 mA at tt, L=1 for compliance near 0.14 V
xtail_n source_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=70 mult=70 ad=4.64 as=4.64 pd=32.58 ps=32.58

* drain bleeds
xbleed_p drain_p bias_bleed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=20 mult=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt because a standard pfet needs over 1.2 V of Vsg at ss_cold, 160/0.5 so the 2.5 mA at ff_hot leaves it saturated, ten replica bleeds
xbleed_n drain_n bias_bleed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=20 mult=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* real loads
xload_p_a load_p vdd vss sky130_fd_pr__res_high_po w=1.41 l=8.33 ; four 2.2k units in parallel give RL = 550 ohm, the replica has five in series
xload_p_b load_p vdd vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xload_p_c load_p vdd vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xload_p_d load_p vdd vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xload_n_a load_n vdd vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xload_n_b load_n vdd vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xload_n_c load_n vdd vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xload_n_d load_n vdd vss sky130_fd_pr__res_high_po w=1.41 l=8.33

* dummy loads
xdummy_p_a dummy_p vdd vss sky130_fd_pr__res_high_po w=1.41 l=8.33 ; same as RL so the pair drain sees one load in both phases
xdummy_p_b dummy_p vdd vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xdummy_p_c dummy_p vdd vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xdummy_p_d dummy_p vdd vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xdummy_n_a dummy_n vdd vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xdummy_n_b dummy_n vdd vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xdummy_n_c dummy_n vdd vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xdummy_n_d dummy_n vdd vss sky130_fd_pr__res_high_po w=1.41 l=8.33

* dummy node capacitors
* They hold each dummy node up while its side's pair current surges behind a fast input step,
* so that its dummy cascode stays out of triode. Nothing reads a dummy node in track.
xdummy_hold_p dummy_p vdd sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 ; 0.5 pF, 1 pF held acquisition no better and cost sfdr at ss_hot
xdummy_hold_n dummy_n vdd sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.ends tha_inbuf
