Track-and-hold model fit, pedestal staircase
* 250 MS/s, differential input stepped from -0.4 to 0.4 V, three clock periods a level

.include cells/tha.spice
.param rate=250e6 period={1/rate} common=1.1

* supply
vsupply vdd 0 {vdd}

* staircase about the common mode, steps in hold, 50 ohm a side
vcommon common 0 {common}
vdifference difference 0 pwl(0 -0.4 12n -0.4 12.1n -0.3 24n -0.3 24.1n -0.2 36n -0.2 36.1n -0.1
+ 48n -0.1 48.1n 0 60n 0 60.1n 0.1 72n 0.1 72.1n 0.2 84n 0.2 84.1n 0.3 96n 0.3 96.1n 0.4 110n 0.4)
ehalf_p source_p common difference 0 0.5
ehalf_n source_n common difference 0 -0.5
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* clock from 50 ohm, sampling edges at 3 ns and every period after
vclock clock_source 0 pulse({vdd} 0 {period/2+1n} 125p 125p {period/2-125p} {period})
rclock clock_source clk 50

xdut vdd 0 clk in_p in_n out_p out_n tha

* sampler load
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(in_p) v(in_n) v(xdut.held_p) v(xdut.held_n)
tran 10p 110n
let clk = v(clk)
let vin = v(in_p) - v(in_n)
let held = v(xdut.held_p) - v(xdut.held_n)
wrdata pedestal.txt clk vin held

* analysis time for the run record
rusage time
.endc

.end
