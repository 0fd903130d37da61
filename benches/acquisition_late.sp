Track-and-hold acquisition bench, step late in a 250 MS/s hold
* 0.8 V differential steps centred lead before a track edge, both directions

.include cells/tha.spice
.param common=1.1 lead=0.2n edge=100p

* supply
vsupply vdd 0 {vdd}

* input from 50 ohm a side: -0.4 V, +0.4 V before the track edge at 14 ns, -0.4 V before 30 ns
* The edges are the clock source's mid-ramps, 62.5 ps after each ramp starts.
.param rise_at={14n+62.5p-lead} fall_at={30n+62.5p-lead}
vsource_p source_p 0 pwl(0 0.9 {rise_at-edge/2} 0.9 {rise_at+edge/2} 1.3 {fall_at-edge/2} 1.3 {fall_at+edge/2} 0.9)
vsource_n source_n 0 pwl(0 1.3 {rise_at-edge/2} 1.3 {rise_at+edge/2} 0.9 {fall_at-edge/2} 0.9 {fall_at+edge/2} 1.3)
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* clock from 50 ohm: 250 MS/s from 4 ns, long track from 14 ns, 250 MS/s from 24 ns, long track from 30 ns
vclock clock_source 0 pwl(0 {vdd} 4n {vdd} 4.125n 0 6n 0 6.125n {vdd} 8n {vdd} 8.125n 0 10n 0 10.125n {vdd}
+ 12n {vdd} 12.125n 0 14n 0 14.125n {vdd} 24n {vdd} 24.125n 0 26n 0 26.125n {vdd}
+ 28n {vdd} 28.125n 0 30n 0 30.125n {vdd})
rclock clock_source clk 50

xdut vdd 0 clk in_p in_n out_p out_n tha

* sampler load
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.control
set num_threads=1
save v(out_p) v(out_n) v(clk)
tran 5p 40n 0 5p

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
