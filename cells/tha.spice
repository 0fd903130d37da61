* Track-and-hold top

.subckt tha vdd vss clk in_p in_n out_p out_n

xbias vdd vss bias_n bias_sink bias_p bias_bleed tha_bias
xclock vdd vss clk track hold follow pulldown tha_clkgen
xinput vdd vss in_p in_n bias_n bias_bleed drain_p drain_n load_p load_n dummy_p dummy_n tha_inbuf
xcore vdd vss track hold drain_p drain_n load_p load_n dummy_p dummy_n held_p held_n tha_core
xsink vss follow pulldown bias_sink load_p load_n held_p held_n tha_sink
xoutput vdd vss bias_p held_p held_n out_p out_n tha_outbuf

* wire loads until drawn
cwire_drain_p drain_p vss 15f
cwire_drain_n drain_n vss 15f
cwire_load_p load_p vss 20f
cwire_load_n load_n vss 20f
cwire_dummy_p dummy_p vss 15f
cwire_dummy_n dummy_n vss 15f
cwire_held_p held_p vss 20f
cwire_held_n held_n vss 20f
cwire_out_p out_p vss 10f
cwire_out_n out_n vss 10f
cwire_track track vss 30f
cwire_hold hold vss 30f
cwire_follow follow vss 30f
cwire_pulldown pulldown vss 30f
cwire_bias_n bias_n vss 100f
cwire_bias_sink bias_sink vss 100f
cwire_bias_p bias_p vss 50f
cwire_bias_bleed bias_bleed vss 50f

* deep n-well junctions of the followers, 10 x 15 um at 1.1 V reverse bias
* The kit's pw2dn diode is left out here: on a held node that floats in hold, its
* sub-picoohm series resistance made ngspice move the held level by up to 15 mV.
cwell_held_p held_p vdd 54f
cwell_held_n held_n vdd 54f

.ends tha
