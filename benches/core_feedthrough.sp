Track-and-hold hold feedthrough bench, drawn core
* 120 MHz full scale, clock stopped in hold after one track phase

.include cells/tha_bias.spice
.include cells/tha_clkgen.spice
.include cells/tha_inbuf.spice
.include cells/tha_sink.spice
.include cells/tha_outbuf.spice
.include cells/tha.spice
.param fin=120e6 amplitude=0.2 common=1.1

* supply
vsupply vdd 0 {vdd}

* input from 50 ohm a side
vsource_p source_p 0 sin({common} {amplitude} {fin})
vsource_n source_n 0 sin({common} {-amplitude} {fin})
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* clock from 50 ohm: track for 4 ns, then hold to the end
vclock clock_source 0 pwl(0 {vdd} 4n {vdd} 4.125n 0)
rclock clock_source clk 50

xdut vdd 0 clk in_p in_n out_p out_n tha

* sampler load
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.control
set num_threads=1
save v(in_p) v(in_n) v(out_p) v(out_n)
tran 20p 122n

* waveforms for the single-bin DFT
let vin = v(in_p) - v(in_n)
let outp = v(out_p)
let outn = v(out_n)
set wr_singlescale
set wr_vecnames
wrdata feedthrough.txt vin outp outn

* analysis time for the run record
rusage time
.endc

.end
