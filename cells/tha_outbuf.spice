* Output level shifters

.subckt tha_outbuf vdd vss bias_p held_p held_n out_p out_n

* followers, own n-well
xshift_p vss held_p out_p out_p sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=40 mult=40 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 400/0.5 for gm over gds, gain near 0.95 with small overdrive
xshift_n vss held_n out_n out_n sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=40 mult=40 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdwell_p vss out_p sky130_fd_pr__model__parasitic__diode_pd2nw area=300 perim=70 ; n-well of the follower to substrate, 15 x 20 um estimate
xdwell_n vss out_n sky130_fd_pr__model__parasitic__diode_pd2nw area=300 perim=70

* current sources
xsource_p out_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=32 mult=32 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 32 bias units, 0.8 mA at tt, low density to saturate near 0.1 V
xsource_n out_n bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=32 mult=32 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends tha_outbuf
