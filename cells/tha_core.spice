* Steering cascodes, switched followers and hold capacitors

.subckt tha_core vdd vss track hold equalize drain_p drain_n load_p load_n dummy_p dummy_n held_p held_n

* track cascodes
xtrack_p load_p track drain_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 40/0.15, low input impedance against little pair-drain capacitance, small enough for the Vgs that keeps the pair saturated at ss_cold
xtrack_n load_n track drain_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* dummy cascodes
xdummy_p dummy_p hold drain_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=3 mult=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one finger short of the track cascode, whose share of the pair drain the equalizer takes
xdummy_n dummy_n hold drain_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=3 mult=3 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair-drain equalizer
* Pull the pair drains together in hold and until equalize falls, about 0.1 ns after hold. A
* full-scale step late in hold throws them apart while the pair sources slew, and without it they
* are still recovering at the track edge.
xequal drain_p equalize drain_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one finger on the axis between the two sides' inner drain strips, which it shares, so the drains gain no junction

* switched followers, own deep n-well
xfollow_p vdd load_p held_p held_p sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; body on source, L=0.3 cuts gds for gain, 80 um sets about 0.8 V of Vgs at 2 mA
xfollow_n vdd load_n held_n held_n sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* hold capacitors
xhold_p_a held_p vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4 ; four 0.22 pF units, 0.89 pF, for the common-centroid array
xhold_p_b held_p vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xhold_p_c held_p vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xhold_p_d held_p vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xhold_n_a held_n vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xhold_n_b held_n vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xhold_n_c held_n vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4
xhold_n_d held_n vss sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4

.ends tha_core
