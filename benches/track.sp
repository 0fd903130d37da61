Track-and-hold track-mode bench
* clock held high, 121.09 MHz full scale, four whole periods from 33 ns

.include cells/tha.spice
.param rate=250e6 fin={31*rate/64} amplitude=0.2 common=1.1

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
save v(vdd) v(in_p) v(in_n) v(xdut.drain_p) v(xdut.drain_n) v(xdut.load_p) v(xdut.load_n)
+ v(xdut.held_p) v(xdut.held_n)
tran 5p 67n 0 5p

* waveforms for the single-bin DFT
let vin = v(in_p) - v(in_n)
let loadp = v(xdut.load_p)
let loadn = v(xdut.load_n)
let drainp = v(xdut.drain_p)
let drainn = v(xdut.drain_n)
let held = v(xdut.held_p) - v(xdut.held_n)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata track.txt vin loadp loadn drainp drainn held supply

* analysis time for the run record
rusage time
.endc

.end
