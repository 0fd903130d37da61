Track-and-hold model fit, static sweep and track AC response
* clock held high, differential input swept over full scale, then AC at zero input

.include cells/tha.spice
.param common=1.1

* supply
vsupply vdd 0 {vdd}

* differential sweep about the common mode, 50 ohm a side
vcommon common 0 {common}
vdifference difference 0 dc 0 ac 1
ehalf_p source_p common difference 0 0.5
ehalf_n source_n common difference 0 -0.5
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* clock held high from 50 ohm
vclock clock_source 0 dc {vdd}
rclock clock_source clk 50

xdut vdd 0 clk in_p in_n out_p out_n tha

* sampler load
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* Tight DC tolerances, as in the static-transfer bench
.options reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in_p) v(in_n) v(xdut.load_p) v(xdut.load_n) v(xdut.held_p) v(xdut.held_n) v(out_p) v(out_n)

* static transfer in 10 mV steps
dc vdifference -0.44 0.44 10m
let vin = v(in_p) - v(in_n)
let load = v(xdut.load_p) - v(xdut.load_n)
let held = v(xdut.held_p) - v(xdut.held_n)
let out = v(out_p) - v(out_n)
let common_out = (v(out_p) + v(out_n)) / 2
wrdata static.txt vin load held out common_out

* track AC response at zero input
op
ac dec 40 1e6 20e9
let vin = v(in_p) - v(in_n)
let load = v(xdut.load_p) - v(xdut.load_n)
let held = v(xdut.held_p) - v(xdut.held_n)
let out = v(out_p) - v(out_n)
wrdata response.txt vin load held out

* analysis time for the run record
rusage time
.endc

.end
