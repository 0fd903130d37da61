Track-and-hold acquisition bench
* 0.8 V differential steps applied in hold, both directions

.include cells/tha.spice
.param common=1.1

* supply
vsupply vdd 0 {vdd}

* input from 50 ohm a side: -0.4 V, +0.4 V at 5 ns, -0.4 V at 17 ns
vsource_p source_p 0 pwl(0 0.9 5n 0.9 5.1n 1.3 17n 1.3 17.1n 0.9)
vsource_n source_n 0 pwl(0 1.3 5n 1.3 5.1n 0.9 17n 0.9 17.1n 1.3)
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* clock from 50 ohm: hold at 4 ns, track at 8 ns, hold at 16 ns, track at 20 ns
vclock clock_source 0 pwl(0 {vdd} 4n {vdd} 4.125n 0 8n 0 8.125n {vdd} 16n {vdd} 16.125n 0 20n 0 20.125n {vdd})
rclock clock_source clk 50

xdut vdd 0 clk in_p in_n out_p out_n tha

* sampler load
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.control
set num_threads=1
save v(out_p) v(out_n) v(clk) v(xdut.bias_bleed)
tran 5p 30n

* movement of the bleed gates over the track phase after the step
meas tran bleed_pp_v pp v(xdut.bias_bleed) from=8.5n to=14n
let bleed_movement_mv = 1000*bleed_pp_v
print bleed_movement_mv

* waveforms for the settling measurement
let outp = v(out_p)
let outn = v(out_n)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata acquisition.txt outp outn clk

* analysis time for the run record
rusage time
.endc

.end
