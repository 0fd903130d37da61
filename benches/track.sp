Track-and-hold track-mode bench
* clock held high, full scale at 121.09 MHz unless a row sets fin, 51.2 ns from 33 ns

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

* copy of the p-side track cascode at its node voltages, for its threshold and saturation voltage
* The copy sits outside the macro, so the probe also works with the core extracted.
ecopy_gate copy_gate 0 xdut.track 0 1
ecopy_drain copy_drain 0 xdut.load_p 0 1
ecopy_source copy_source 0 xdut.drain_p 0 1
xcopy copy_drain copy_gate copy_source 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
save v(vdd) v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.drain_p) v(xdut.drain_n) v(xdut.load_p) v(xdut.load_n)
+ v(xdut.held_p) v(xdut.held_n) v(xdut.xinput.source_p) v(xdut.xinput.source_n) v(xdut.xsink.sink_p) v(xdut.track)
+ @m.xcopy.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xcopy.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xinput.xpair_n.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xinput.xpair_n.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xdut.xinput.xtail_p.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xinput.xbleed_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xsink.xsink_p.msky130_fd_pr__nfet_01v8[vdsat]
tran 5p 85n 0 5p

* margins of the stack over the window, p side, against each device's saturation voltage
* The pair device on in_p drives drain_n, because the pair drains are crossed.
let cascode_vds = v(xdut.load_p) - v(xdut.drain_p)
let cascode_room = cascode_vds - @m.xcopy.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_room = v(xdut.drain_p) - v(xdut.xinput.source_n) - @m.xdut.xinput.xpair_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail_room = v(xdut.xinput.source_p) - @m.xdut.xinput.xtail_p.msky130_fd_pr__nfet_01v8[vdsat]
let bleed_room = v(vdd) - v(xdut.drain_p) - @m.xdut.xinput.xbleed_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sink_room = v(xdut.xsink.sink_p) - @m.xdut.xsink.xsink_p.msky130_fd_pr__nfet_01v8[vdsat]
meas tran cascode_margin_v min cascode_room from=33n to=84.2n
meas tran cascode_vth_v avg @m.xcopy.msky130_fd_pr__nfet_01v8_lvt[vth] from=33n to=84.2n
let cascode_vov = v(xdut.track) - v(xdut.drain_p) - @m.xcopy.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran cascode_overdrive_v max cascode_vov from=33n to=84.2n
meas tran pair_vth_v max @m.xdut.xinput.xpair_n.msky130_fd_pr__nfet_01v8_lvt[vth] from=33n to=84.2n
meas tran pair_margin_v min pair_room from=33n to=84.2n
meas tran tail_margin_v min tail_room from=33n to=84.2n
meas tran bleed_margin_v min bleed_room from=33n to=84.2n
meas tran sink_margin_v min sink_room from=33n to=84.2n

* waveforms for the single-bin DFT
* The window holds one period at 19.53 MHz and six at 121.09 MHz.
let vin = v(in_p) - v(in_n)
let loadp = v(xdut.load_p)
let loadn = v(xdut.load_n)
let drainp = v(xdut.drain_p)
let drainn = v(xdut.drain_n)
let held = v(xdut.held_p) - v(xdut.held_n)
let out = v(out_p) - v(out_n)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata track.txt vin loadp loadn drainp drainn held out supply

* analysis time for the run record
rusage time
.endc

.end
