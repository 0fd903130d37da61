* Output level shifters

.subckt tha_outbuf vdd vss bias_p held_p held_n out_p out_n

* followers, own n-well
* Keep L at 0.35. At L = 0.5 the |Vgs| of about 0.71 V at ss_cold put the output within
* 0.15 V of vdd, where the source left saturation and the gain fell from 0.92 to 0.84.
xshift_p vss held_p out_p out_p sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=80 mult=80 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 800/0.35, |Vgs| 0.15 V lower than 400/0.5 at ss_cold, wider costs acquisition through gate and junction area
xshift_n vss held_n out_n out_n sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=80 mult=80 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdwell_p vss out_p sky130_fd_pr__model__parasitic__diode_pd2nw area=500 perim=90 ; n-well of the follower to substrate, 20 x 25 um estimate
xdwell_n vss out_n sky130_fd_pr__model__parasitic__diode_pd2nw area=500 perim=90

* current sources
xsource_p out_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=32 mult=32 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 32 bias units, 0.86 mA at tt, gds/I of 0.6 /V at 0.5 V rising to 1 /V at 0.25 V (ss_cold)
xsource_n out_n bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=32 mult=32 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends tha_outbuf
