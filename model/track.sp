Track-and-hold model fit, track mode at two input frequencies
* clock held high, full scale, 64 ns windows of whole periods from 40 ns

.include cells/tha.spice
.param fin=31.25e6 amplitude=0.2 common=1.1

* supply
vsupply vdd 0 {vdd}

* input from 50 ohm a side
vsource_p source_p 0 sin({common} {amplitude} {fin})
vsource_n source_n 0 sin({common} {-amplitude} {fin})
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* clock held high from 50 ohm
vclock clock_source 0 dc {vdd}
rclock clock_source clk 50

xdut vdd 0 clk in_p in_n out_p out_n tha

* sampler load
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in_p) v(in_n) v(xdut.load_p) v(xdut.load_n) v(xdut.held_p) v(xdut.held_n)

* 31.25 MHz, two periods in the window
tran 5p 104n 0 5p
let vin = v(in_p) - v(in_n)
let load = v(xdut.load_p) - v(xdut.load_n)
let held = v(xdut.held_p) - v(xdut.held_n)
wrdata track_31.txt vin load held

* 62.5 MHz, four periods in the window
alterparam fin=62.5e6
reset
tran 5p 104n 0 5p
let vin = v(in_p) - v(in_n)
let load = v(xdut.load_p) - v(xdut.load_n)
let held = v(xdut.held_p) - v(xdut.held_n)
wrdata track_62.txt vin load held

* analysis time for the run record
rusage time
.endc

.end
