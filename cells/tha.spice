* Track-and-hold top

.subckt tha vdd vss clk in_p in_n out_p out_n

xbias vdd vss bias_n bias_sink bias_p bias_bleed tha_bias
xclock vdd vss clk track hold follow pulldown equalize tha_clkgen
xinput vdd vss in_p in_n bias_n bias_bleed drain_p drain_n load_p load_n dummy_p dummy_n tha_inbuf
xcore vdd vss track hold equalize drain_p drain_n load_p load_n dummy_p dummy_n held_p held_n tha_core
xsink vss follow pulldown bias_sink load_p load_n held_p held_n tha_sink
xoutput vdd vss bias_p held_p held_n out_p out_n tha_outbuf

* wire loads of the blocks not drawn yet
cwire_out_p out_p vss 10f
cwire_out_n out_n vss 10f
cwire_follow follow vss 30f
cwire_pulldown pulldown vss 30f
cwire_bias_n bias_n vss 100f
cwire_bias_sink bias_sink vss 100f
cwire_bias_p bias_p vss 50f
cwire_bias_bleed bias_bleed vss 50f

* wire loads outside the drawn core
* The extracted core carries its own wiring, so these estimate only the runs between
* blocks, about 50 um a run at 0.1 fF/um. The load and held nets each run to two blocks.
cwire_drain_p drain_p vss 5f
cwire_drain_n drain_n vss 5f
cwire_load_p load_p vss 10f
cwire_load_n load_n vss 10f
cwire_dummy_p dummy_p vss 5f
cwire_dummy_n dummy_n vss 5f
cwire_held_p held_p vss 10f
cwire_held_n held_n vss 10f
cwire_track track vss 5f
cwire_hold hold vss 5f
cwire_equalize equalize vss 5f

* deep n-well junctions of the followers, the part the extraction leaves out
* The extraction gives the p-well pocket (87 um2, 38 um around) only an area capacitance
* of 120 aF/um2 to the deep n-well, 10.5 fF, and no sidewall. The kit's pw2dn junction
* at 1.1 V reverse bias gives 33.9 fF for that pocket at tt, so 23 fF stays here.
* The kit's pw2dn diode itself is left out: on a held node that floats in hold, its
* sub-picoohm series resistance made ngspice move the held level by up to 15 mV.
cwell_held_p held_p vdd 23f
cwell_held_n held_n vdd 23f

.ends tha
