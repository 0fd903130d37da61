Track-and-hold sample bench
* 250 MS/s, fin = 3/32 fs, 32 held samples after two settling periods

.include cells/tha.spice
.param rate=250e6 period={1/rate} fin={3*rate/32} amplitude=0.2 common=1.1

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

* copy of a switched follower at its hold bias, for its threshold
* The copy sits outside the macro, so the probe also works with the core extracted.
vprobe_source probe_source 0 0.6
vprobe_gate probe_gate probe_source 0.3
xprobe vdd probe_gate probe_source probe_source sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
save v(vdd) v(in_p) v(in_n) v(out_p) v(out_n) v(clk) i(vsupply)
+ v(xdut.track) v(xdut.hold) v(xdut.follow) v(xdut.pulldown) v(xdut.equalize)
+ v(xdut.xinput.source_p) v(xdut.xinput.source_n) v(xdut.drain_p) v(xdut.drain_n)
+ v(xdut.load_p) v(xdut.load_n) v(xdut.held_p) v(xdut.held_n)
+ v(xdut.bias_n) v(xdut.bias_sink) v(xdut.bias_bleed)
* saturation voltages at the start, in track at the common mode
op
let tail_vdsat_v = @m.xdut.xinput.xtail_p.msky130_fd_pr__nfet_01v8[vdsat]
let sink_vdsat_v = @m.xdut.xsink.xsink_p.msky130_fd_pr__nfet_01v8[vdsat]
let bleed_vdsat_v = @m.xdut.xinput.xbleed_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let follower_vth_v = @m.xprobe.msky130_fd_pr__nfet_01v8_lvt[vth]
print tail_vdsat_v sink_vdsat_v bleed_vdsat_v follower_vth_v
set tail_vdsat = $&tail_vdsat_v
set sink_vdsat = $&sink_vdsat_v
set bleed_vdsat = $&bleed_vdsat_v
set follower_vth = $&follower_vth_v

tran 10p 138n
let supply_v = mean(v(vdd))
let half = supply_v / 2

* power over 32 whole periods
meas tran supply_a avg i(vsupply) from=8n to=136n
let power_mw = -supply_a * supply_v * 1000
print power_mw

* operating levels over the last 32 periods
let source_v = min(v(xdut.xinput.source_p), v(xdut.xinput.source_n))
let drain_v = min(v(xdut.drain_p), v(xdut.drain_n))
let held_low = min(v(xdut.held_p), v(xdut.held_n))
let held_high = max(v(xdut.held_p), v(xdut.held_n))
let load_high = max(v(xdut.load_p), v(xdut.load_n))
let out_high = max(v(out_p), v(out_n))
meas tran source_min_v min source_v from=8n to=136n
meas tran drain_min_v min drain_v from=8n to=136n
meas tran held_min_v min held_low from=8n to=136n
meas tran held_max_v max held_high from=8n to=136n
meas tran load_max_v max load_high from=8n to=136n
meas tran out_max_v max out_high from=8n to=136n

* ripple of each bias line over the last eight periods
meas tran bias_n_ripple_v pp v(xdut.bias_n) from=104n to=136n
meas tran bias_sink_ripple_v pp v(xdut.bias_sink) from=104n to=136n
meas tran bias_bleed_ripple_v pp v(xdut.bias_bleed) from=104n to=136n
let bias_n_ripple_mv = 1000*bias_n_ripple_v
let bias_sink_ripple_mv = 1000*bias_sink_ripple_v
let bias_bleed_ripple_mv = 1000*bias_bleed_ripple_v
print bias_n_ripple_mv bias_sink_ripple_mv bias_bleed_ripple_mv

* largest follower Vgs over each hold, from 0.5 ns after the clock falls
let vgs_p = v(xdut.load_p) - v(xdut.held_p)
let vgs_n = v(xdut.load_n) - v(xdut.held_n)
let drop_p = supply_v - v(xdut.load_p)
let drop_n = supply_v - v(xdut.load_n)
let drain_high = max(v(xdut.drain_p), v(xdut.drain_n))
let drain_max_v = -10
let hold_vgs_max_v = -1
let drop_min_v = 10
let drop_sum_v = 0
let windows = 0
let unmeasured = 0
let index = 2
while index < 34
  let hold_start = (index + 0.5)*4n + 0.5n
  let hold_stop = (index + 1)*4n - 0.05n
  let vgs_p_max = -10
  let vgs_n_max = -10
  meas tran vgs_p_max max vgs_p from=$&hold_start to=$&hold_stop
  meas tran vgs_n_max max vgs_n from=$&hold_start to=$&hold_stop
  if vgs_p_max < -5 | vgs_n_max < -5
    echo hold window $&index not measured
    let unmeasured = 1
  end
  if vgs_p_max > hold_vgs_max_v
    let hold_vgs_max_v = vgs_p_max
  end
  if vgs_n_max > hold_vgs_max_v
    let hold_vgs_max_v = vgs_n_max
  end

* lowest load drop over the track phase that follows, from 1 ns after the clock rises
  let track_start = (index + 1)*4n + 1n
  let track_stop = (index + 1.5)*4n
  let low_p = 10
  let low_n = 10
  let mean_p = -10
  let mean_n = -10
  meas tran low_p min drop_p from=$&track_start to=$&track_stop
  meas tran low_n min drop_n from=$&track_start to=$&track_stop
  meas tran mean_p avg drop_p from=$&track_start to=$&track_stop
  meas tran mean_n avg drop_n from=$&track_start to=$&track_stop
  let high = -10
  meas tran high max drain_high from=$&track_start to=$&track_stop
  if low_p > 5 | low_n > 5 | mean_p < -5 | mean_n < -5 | high < -5
    echo track window $&index not measured
    let unmeasured = 1
  end
  if low_p < drop_min_v
    let drop_min_v = low_p
  end
  if low_n < drop_min_v
    let drop_min_v = low_n
  end
  if high > drain_max_v
    let drain_max_v = high
  end
  let drop_sum_v = drop_sum_v + mean_p + mean_n
  let windows = windows + 2
  let index = index + 1
end
let drop_mean_v = drop_sum_v / windows

* make every row on these figures fail when a window went unmeasured
if unmeasured > 0
  let hold_vgs_max_v = 100
  let drop_min_v = 1
  let drop_mean_v = -1
  let drain_max_v = 10
end
let cascode_min_pct = 100*drop_min_v/drop_mean_v
let hold_margin_v = $follower_vth - hold_vgs_max_v
print drop_min_v drop_mean_v cascode_min_pct

* margins against the levels each node must clear
let source_margin_v = source_min_v - $tail_vdsat
let bleed_margin_v = supply_v - drain_max_v - $bleed_vdsat
let held_margin_v = held_min_v - $sink_vdsat
let out_margin_v = supply_v - 0.1 - out_max_v
print source_margin_v bleed_margin_v held_margin_v out_margin_v hold_vgs_max_v hold_margin_v

* phase skews at the last clock edges
meas tran clock_fall when v(clk)=$&half fall=33
meas tran track_fall when v(xdut.track)=$&half fall=33
meas tran follow_fall when v(xdut.follow)=$&half fall=33
meas tran clock_rise when v(clk)=$&half rise=33
meas tran track_rise when v(xdut.track)=$&half rise=33
meas tran follow_rise when v(xdut.follow)=$&half rise=33
meas tran equalize_rise when v(xdut.equalize)=$&half rise=33
let skew_fall_ps = (track_fall - follow_fall) * 1e12
let skew_rise_ps = (follow_rise - track_rise) * 1e12
let delay_sample_ps = (follow_fall - clock_fall) * 1e12
let equalize_after_track_ps = (equalize_rise - track_fall) * 1e12
print skew_fall_ps skew_rise_ps delay_sample_ps equalize_after_track_ps

* waveforms for the held-sample measurement
let vin = v(in_p) - v(in_n)
let outp = v(out_p)
let outn = v(out_n)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata sample.txt vin outp outn clk

* analysis time for the run record
rusage time
.endc

.end
