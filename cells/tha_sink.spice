* Follower sinks and their switches

.subckt tha_sink vss follow pulldown bias_sink load_p load_n held_p held_n

* follower sinks
xsink_p sink_p bias_sink vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=83 mult=83 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 83 bias units, 2.07 mA at tt
xsink_n sink_n bias_sink vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=83 mult=83 ad=4.64 as=4.64 pd=32.58 ps=32.58

* sink switches
xfollow_sw_p held_p follow sink_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 20/0.15 drops under 0.1 V at 2 mA
xfollow_sw_n held_n follow sink_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpull_sw_p load_p pulldown sink_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matched to the follow switch
xpull_sw_n load_n pulldown sink_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends tha_sink
