* Track and hold clock generator
.subckt tha_clkgen vdd vss clk track hold follow pulldown equalize

* Each output rises early and falls late, so each pair makes before it breaks.
* Every chain but equalize starts at clk, so each first stage sets part of its
* skew by its threshold on the clock ramp. Hold and pulldown need a third stage,
* so their first two stages run at low fanout to keep pace with track and follow.
* Equalize has the polarity of hold and lags it at both edges.

* track
xtrack_gate_n track_gate clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; strong, low threshold, early track rise
xtrack_gate_p track_gate clk vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; weak against the driver gate, late track fall
xtrack_n track track_gate vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; 50 ps fall into 110 fF at ss_cold
xtrack_p track track_gate vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58 ; 55 ps rise at ss_cold, the load gates turn on near the top

* follow
xfollow_gate_n follow_gate clk vss vss sky130_fd_pr__nfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08 ; weak, follow rises 30 to 50 ps after track
xfollow_gate_p follow_gate clk vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; high threshold, follow falls 30 to 50 ps before track
xfollow_n follow follow_gate vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; same edges as track
xfollow_p follow follow_gate vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58 ; same edges as track

* hold
xhold_first_n hold_first clk vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; fast, hold falls soon after track rises
xhold_first_p hold_first clk vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; fast, hold rises before track falls
xhold_gate_n hold_gate hold_first vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 ; light load on hold_first
xhold_gate_p hold_gate hold_first vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; fast hold fall, short overlap with track
xhold_n hold hold_gate vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; same edges as track
xhold_p hold hold_gate vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58 ; same edges as track

* pulldown
xpulldown_first_n pulldown_first clk vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; high threshold, pulldown falls after follow rises
xpulldown_first_p pulldown_first clk vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; high threshold and fast, pulldown rises before follow falls
xpulldown_gate_n pulldown_gate pulldown_first vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; fast pulldown rise
xpulldown_gate_p pulldown_gate pulldown_first vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; fast pulldown fall, short overlap with follow
xpulldown_n pulldown pulldown_gate vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; same edges as track
xpulldown_p pulldown pulldown_gate vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58 ; same edges as track

* equalize
* Hold through two inverters, so clk carries no more load. At the five corners equalize falls 0.09
* to 0.15 ns after hold at the track edge, so the pair drains stay joined until a step that ended
* at the edge has left the pair sources, and it rises 0.12 to 0.23 ns after track falls at the
* sampling edge, so the equalizer never joins the drains while the track cascodes conduct.
xequalize_gate_n equalize_gate hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak and long, late rise of equalize
xequalize_gate_p equalize_gate hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; sets the lag of the fall, longer lags cost acquisition at 1.98 V and 125 C
xequalize_n equalize equalize_gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; one equalizer gate and its wire
xequalize_p equalize equalize_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; matched to the nfet's edge

.ends
