Track-and-hold SFDR bench
* 250 MS/s, fin = 31/64 fs (121.09 MHz) unless a row sets fin, 64 coherent held samples after 20 ns

.include cells/tha.spice
.param rate=250e6 period={1/rate} fin={31*rate/64} amplitude=0.2 common=1.1

* supply
vsupply vdd 0 {vdd}

* input from 50 ohm a side
vsource_p source_p 0 sin({common} {amplitude} {fin})
vsource_n source_n 0 sin({common} {-amplitude} {fin})
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* clock from 50 ohm, starting in track
vclock clock_source 0 pulse({vdd} 0 {period/2} 125p 125p {period/2-125p} {period})
rclock clock_source clk 50

xdut vdd 0 clk in_p in_n out_p out_n tha

* sampler load
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.control
set num_threads=1
save v(out_p) v(out_n) v(clk) v(xdut.held_p) v(xdut.held_n) v(xdut.follow)
tran 10p 280n

* waveforms for the spectrum and for the split of the held samples
let outp = v(out_p)
let outn = v(out_n)
let clk = v(clk)
let heldp = v(xdut.held_p)
let heldn = v(xdut.held_n)
let follow = v(xdut.follow)
set wr_singlescale
set wr_vecnames
wrdata sfdr.txt outp outn clk heldp heldn follow

* analysis time for the run record
rusage time
.endc

.end
