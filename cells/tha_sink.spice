* Follower sinks and their switches

.subckt tha_sink vss follow pulldown bias_sink load_p load_n held_p held_n

* follower sinks
xsink_p sink_p bias_sink vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=104 mult=104 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 104 units of the five-unit line, 1.6 mA at tt, drain wide enough to damp the held node in track
xsink_n sink_n bias_sink vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=104 mult=104 ad=4.64 as=4.64 pd=32.58 ps=32.58

* sink switches
xfollow_sw_p held_p follow sink_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 20/0.15, at 40/0.15 nesting_fall fell to 22 ps at tt
xfollow_sw_n held_n follow sink_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpull_sw_p load_p pulldown sink_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matched to the follow switch, at 40/0.15 the sampled gain at tt rose to 1.00
xpull_sw_n load_n pulldown sink_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends tha_sink
