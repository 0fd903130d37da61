clock generator phases and supply current

* supplies
vsupply vdd 0 {vdd}
vmid mid 0 0.9

* clock from 50 ohm, 125 ps ramps give 100 ps from 10% to 90%
vclock source 0 pulse(0 {vdd} 0.5n 125p 125p 1.875n 4n)
rclock source clk 50

xclkgen vdd 0 clk track hold follow pulldown equalize tha_clkgen

* loads, two cascode gates on each phase and the equalizer's gate on equalize
xtrack1 mid track mid 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtrack2 mid track mid 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xhold1 mid hold mid 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xhold2 mid hold mid 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfollow1 mid follow mid 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfollow2 mid follow mid 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpulldown1 mid pulldown mid 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpulldown2 mid pulldown mid 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xequalize mid equalize mid 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire estimates
ctrack track 0 20f
chold hold 0 20f
cfollow follow 0 20f
cpulldown pulldown 0 20f
cequalize equalize 0 10f

.control
set num_threads=1
save vdd clk track hold follow pulldown equalize vsupply#branch
tran 1p 12.5n

* set levels from the supply
let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let tracksplit = v(track) - v(hold)
let followsplit = v(follow) - v(pulldown)

* mark every measure as missing
* A failed measure leaves its vector unchanged, so the mark shows the failure.
let missing = 1e30
foreach name clock_rise clock_fall track_rise track_fall follow_rise follow_fall hold_fall equalize_fall track_cross_rise track_cross_fall follow_cross_rise follow_cross_fall edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 current
  let $name = missing
end

* time the third rising and falling clock edges
meas tran clock_rise when v(clk)=$&half rise=1 td=8n
meas tran clock_fall when v(clk)=$&half fall=1 td=10n

* time the phases
meas tran track_rise when v(track)=$&half rise=1 td=8n
meas tran track_fall when v(track)=$&half fall=1 td=10n
meas tran follow_rise when v(follow)=$&half rise=1 td=8n
meas tran follow_fall when v(follow)=$&half fall=1 td=10n
meas tran hold_fall when v(hold)=$&half fall=1 td=8n
meas tran equalize_fall when v(equalize)=$&half fall=1 td=8n

* find the crossing voltage of each pair at both edges
meas tran track_cross_rise find v(track) when tracksplit=0 rise=1 td=8n
meas tran track_cross_fall find v(track) when tracksplit=0 fall=1 td=10n
meas tran follow_cross_rise find v(follow) when followsplit=0 rise=1 td=8n
meas tran follow_cross_fall find v(follow) when followsplit=0 fall=1 td=10n

* time every 10-90% edge
meas tran edge0 trig v(track) val=$&low rise=1 td=8n targ v(track) val=$&high rise=1 td=8n
meas tran edge1 trig v(track) val=$&high fall=1 td=10n targ v(track) val=$&low fall=1 td=10n
meas tran edge2 trig v(hold) val=$&low rise=1 td=10n targ v(hold) val=$&high rise=1 td=10n
meas tran edge3 trig v(hold) val=$&high fall=1 td=8n targ v(hold) val=$&low fall=1 td=8n
meas tran edge4 trig v(follow) val=$&low rise=1 td=8n targ v(follow) val=$&high rise=1 td=8n
meas tran edge5 trig v(follow) val=$&high fall=1 td=10n targ v(follow) val=$&low fall=1 td=10n
meas tran edge6 trig v(pulldown) val=$&low rise=1 td=10n targ v(pulldown) val=$&high rise=1 td=10n
meas tran edge7 trig v(pulldown) val=$&high fall=1 td=8n targ v(pulldown) val=$&low fall=1 td=8n

* average the supply current over the last two whole periods
meas tran current avg vsupply#branch from=4.5n to=12.5n

* check every measure before use
let complete = 1
foreach name clock_rise clock_fall track_rise track_fall follow_rise follow_fall hold_fall equalize_fall track_cross_rise track_cross_fall follow_cross_rise follow_cross_fall edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 current
  if $name = missing
    echo "error: measure $name failed"
    let complete = 0
  end
end

* take the worst crossing and the slowest edge
if complete = 1
  let skew_fall = (track_fall - follow_fall)*1e12
  let skew_rise = (follow_rise - track_rise)*1e12
  let cross_track = track_cross_rise
  if track_cross_fall < cross_track
    let cross_track = track_cross_fall
  end
  let cross_follow = follow_cross_rise
  if follow_cross_fall < cross_follow
    let cross_follow = follow_cross_fall
  end
  let edge = edge0
  foreach name edge1 edge2 edge3 edge4 edge5 edge6 edge7
    if $name > edge
      let edge = $name
    end
  end
  let edge = edge*1e12
  let delay_track = (track_rise - clock_rise)*1e12
  let delay_sample = (follow_fall - clock_fall)*1e12
  let supply_current = -current*1e3
  echo "skew_fall_ps = $&skew_fall"
  echo "skew_rise_ps = $&skew_rise"
  echo "cross_track_v = $&cross_track"
  echo "cross_follow_v = $&cross_follow"
  echo "delay_track_ps = $&delay_track"
  echo "delay_sample_ps = $&delay_sample"
  let equalize_lag = (equalize_fall - hold_fall)*1e12
  echo "edge_ps = $&edge"
  echo "equalize_lag_ps = $&equalize_lag"
  echo "supply_ma = $&supply_current"
end

* analysis time for the run record
rusage time
.endc

.end
