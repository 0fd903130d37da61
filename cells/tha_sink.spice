* Follower sinks and their switches

.subckt tha_sink vss hold follow pulldown bias_sink load_p load_n held_p held_n

* follower sinks
xsink_p sink_p bias_sink vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=104 mult=104 ad=2.32 as=2.365 pd=16.29 ps=16.6 ; 104 units of the five-unit line, 1.6 mA at tt, drain wide enough to damp the held node in track
xsink_n sink_n bias_sink vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=104 mult=104 ad=2.32 as=2.365 pd=16.29 ps=16.6

* sink switches
xfollow_sw_p held_p follow sink_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=6 mult=6 ad=1.45 as=1.933 pd=10.29 ps=13.72 ; 20/0.15, at 40/0.15 nesting_fall fell to 22 ps at tt
xfollow_sw_n held_n follow sink_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=6 mult=6 ad=1.45 as=1.933 pd=10.29 ps=13.72
xpull_sw_p load_p pulldown sink_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=6 mult=6 ad=1.45 as=1.933 pd=10.29 ps=13.72 ; matched to the follow switch, at 40/0.15 the sampled gain at tt rose to 1.00
xpull_sw_n load_n pulldown sink_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=6 mult=6 ad=1.45 as=1.933 pd=10.29 ps=13.72

* gain compensation
xcross_p held_p load_n sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xcross_n held_n load_p sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xlift_p held_p pulldown sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xlift_n held_n pulldown sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* load buckets
xkick_p load_p hold bucket_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=2 mult=2 ad=1.45 as=2.9 pd=10.29 ps=20.58
xkick_n load_n hold bucket_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=2 mult=2 ad=1.45 as=2.9 pd=10.29 ps=20.58
xbucket_p bucket_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbucket_n bucket_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreset_p bucket_p follow vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreset_n bucket_n follow vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends tha_sink
