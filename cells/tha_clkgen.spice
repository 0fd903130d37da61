* Track and hold clock generator
.subckt tha_clkgen vdd vss clk bias_sink track hold follow pulldown

* Each output rises early and falls late, so each pair makes before it breaks.
* Every chain starts at clk, so each first stage sets part of its skew by its
* threshold on the clock ramp. Hold and pulldown need a third stage, so their
* first two stages run at low fanout to keep pace with track and follow.

* track
xtrack_gate_n track_gate clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; strong, low threshold, early track rise
xtrack_gate_p track_gate clk vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; weak against the driver gate, late track fall
xtrack_n track track_gate vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; 50 ps fall into 110 fF at ss_cold
xtrack_p track track_gate vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58 ; 55 ps rise at ss_cold, the load gates turn on near the top

* follow
xfollow_gate_n follow_gate clk vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; weak, follow rises 30 to 50 ps after track
xfollow_gate_p follow_gate clk vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; high threshold, follow falls 30 to 50 ps before track
xfollow_lift_n follow_lift follow_gate vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; low threshold, the lift lets go as the pull-down starts
xfollow_lift_p follow_lift follow_gate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xfollow_n follow follow_gate vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; same edges as track
xfollow_up switch_rail follow_lift follow vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; lifts the bulk of the swing
xfollow_p follow follow_gate switch_rail switch_rail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; finishes the swing at ss_cold, where the lift stops near 0.8 V

* hold
xhold_first_n hold_first clk vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; fast, hold falls soon after track rises
xhold_first_p hold_first clk vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; fast, hold rises before track falls
xhold_gate_n hold_gate hold_first vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 ; light load on hold_first
xhold_gate_p hold_gate hold_first vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; fast hold fall, short overlap with track
xhold_n hold hold_gate vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; same edges as track
xhold_p hold hold_gate vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58 ; same edges as track

* pulldown
xpulldown_first_n pulldown_first clk vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; high threshold, pulldown falls after follow rises
xpulldown_first_p pulldown_first clk vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; high threshold and fast, pulldown rises before follow falls
xpulldown_gate_n pulldown_gate pulldown_first vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; fast pulldown rise
xpulldown_gate_p pulldown_gate pulldown_first vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6 ; slow pulldown fall, after follow rises
xpulldown_n pulldown pulldown_gate vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; same edges as track
xpulldown_up switch_rail pulldown_first pulldown vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; lifts the bulk of the swing early
xpulldown_p pulldown pulldown_gate switch_rail switch_rail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6 ; finishes the swing at ss_cold

* switch rail level
xlevel_mirror level_mirror bias_sink vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=8 mult=8 ad=2.32 as=2.9 pd=16.29 ps=20.36
xlevel_mirror_diode level_mirror level_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xlevel_feed level_drain level_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xlevel_drop level_drain level_top vss sky130_fd_pr__res_high_po w=0.35 l=20
xlevel_drop_sink level_top bias_sink vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlevel_shift level_drain level_top level_switch vss sky130_fd_pr__nfet_03v3_nvt w=17.5 l=0.5 ad=5.075 as=5.075 pd=35.58 ps=35.58
xlevel_switch level_switch level_switch vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xlevel_hold level_top vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrail_follow vdd level_top switch_rail vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
xrail_sink switch_rail bias_sink vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=24 mult=24 ad=2.32 as=2.513 pd=16.29 ps=17.65
xrail_hold switch_rail vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

.ends
