clock generator phases and supply current

* supplies
vsupply vdd 0 {vdd}
vmid mid 0 0.9

* clock from 50 ohm, 125 ps ramps give 100 ps from 10% to 90%
vclock source 0 pulse(0 {vdd} 0.5n 125p 125p 1.875n 4n)
rclock source clk 50

* sink line from the bias block, which the switch rail copies
xbias vdd 0 bias_n bias_sink bias_p bias_bleed tha_bias
xclkgen vdd 0 clk bias_sink track hold follow pulldown tha_clkgen

* loads, two cascode gates on track and hold
xtrack1 mid track mid 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtrack2 mid track mid 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xhold1 mid hold mid 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xhold2 mid hold mid 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* loads, two sink switches on follow and pulldown, sources at the sink level
vsink_level sink_level 0 0.15
vswitch_drain switch_drain 0 0.6
xfollow1 switch_drain follow sink_level 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=6 mult=6 ad=1.45 as=1.933 pd=10.29 ps=13.72
xfollow2 switch_drain follow sink_level 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=6 mult=6 ad=1.45 as=1.933 pd=10.29 ps=13.72
xpulldown1 switch_drain pulldown sink_level 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=6 mult=6 ad=1.45 as=1.933 pd=10.29 ps=13.72
xpulldown2 switch_drain pulldown sink_level 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=6 mult=6 ad=1.45 as=1.933 pd=10.29 ps=13.72

* wire estimates
ctrack track 0 20f
chold hold 0 20f
cfollow follow 0 30f
cpulldown pulldown 0 30f

.control
set num_threads=1
save vdd clk track hold follow pulldown vsupply#branch
tran 1p 12.5n

* set the clock level from the supply
let supply = v(vdd)[0]
let half = supply/2
let tracksplit = v(track) - v(hold)
let followsplit = v(follow) - v(pulldown)

* mark every measure as missing
* A failed measure leaves its vector unchanged, so the mark shows the failure.
let missing = 1e30
foreach name track_top track_bottom hold_top hold_bottom follow_top follow_bottom pulldown_top pulldown_bottom clock_rise clock_fall track_rise track_fall follow_rise follow_fall pulldown_rise pulldown_fall track_cross_rise track_cross_fall follow_cross_rise follow_cross_fall edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 current
  let $name = missing
end

* take each phase's own levels late in the third track and hold phases
* Follow and pulldown swing to the switch rail, not to the supply, so every phase is
* timed at the middle of its own swing and its edges from 10 % to 90 % of that swing.
meas tran track_top avg v(track) from=9.6n to=10.4n
meas tran track_bottom avg v(track) from=11.6n to=12.4n
meas tran hold_top avg v(hold) from=11.6n to=12.4n
meas tran hold_bottom avg v(hold) from=9.6n to=10.4n
meas tran follow_top avg v(follow) from=9.6n to=10.4n
meas tran follow_bottom avg v(follow) from=11.6n to=12.4n
meas tran pulldown_top avg v(pulldown) from=11.6n to=12.4n
meas tran pulldown_bottom avg v(pulldown) from=9.6n to=10.4n
let levels = 1
foreach name track_top track_bottom hold_top hold_bottom follow_top follow_bottom pulldown_top pulldown_bottom
  if $name = missing
    echo "error: measure $name failed"
    let levels = 0
  end
end
if levels = 1
  let track_mid = (track_top + track_bottom)/2
  let hold_mid = (hold_top + hold_bottom)/2
  let follow_mid = (follow_top + follow_bottom)/2
  let pulldown_mid = (pulldown_top + pulldown_bottom)/2
  let track_low = track_bottom + 0.1*(track_top - track_bottom)
  let track_high = track_bottom + 0.9*(track_top - track_bottom)
  let hold_low = hold_bottom + 0.1*(hold_top - hold_bottom)
  let hold_high = hold_bottom + 0.9*(hold_top - hold_bottom)
  let follow_low = follow_bottom + 0.1*(follow_top - follow_bottom)
  let follow_high = follow_bottom + 0.9*(follow_top - follow_bottom)
  let pulldown_low = pulldown_bottom + 0.1*(pulldown_top - pulldown_bottom)
  let pulldown_high = pulldown_bottom + 0.9*(pulldown_top - pulldown_bottom)

* time the third rising and falling clock edges
  meas tran clock_rise when v(clk)=$&half rise=1 td=8n
  meas tran clock_fall when v(clk)=$&half fall=1 td=10n

* time the phases
  meas tran track_rise when v(track)=$&track_mid rise=1 td=8n
  meas tran track_fall when v(track)=$&track_mid fall=1 td=10n
  meas tran follow_rise when v(follow)=$&follow_mid rise=1 td=8n
  meas tran follow_fall when v(follow)=$&follow_mid fall=1 td=10n
  meas tran pulldown_rise when v(pulldown)=$&pulldown_mid rise=1 td=10n
  meas tran pulldown_fall when v(pulldown)=$&pulldown_mid fall=1 td=8n

* find the crossing voltage of each pair at both edges
  meas tran track_cross_rise find v(track) when tracksplit=0 rise=1 td=8n
  meas tran track_cross_fall find v(track) when tracksplit=0 fall=1 td=10n
  meas tran follow_cross_rise find v(follow) when followsplit=0 rise=1 td=8n
  meas tran follow_cross_fall find v(follow) when followsplit=0 fall=1 td=10n

* time every 10-90% edge
  meas tran edge0 trig v(track) val=$&track_low rise=1 td=8n targ v(track) val=$&track_high rise=1 td=8n
  meas tran edge1 trig v(track) val=$&track_high fall=1 td=10n targ v(track) val=$&track_low fall=1 td=10n
  meas tran edge2 trig v(hold) val=$&hold_low rise=1 td=10n targ v(hold) val=$&hold_high rise=1 td=10n
  meas tran edge3 trig v(hold) val=$&hold_high fall=1 td=8n targ v(hold) val=$&hold_low fall=1 td=8n
  meas tran edge4 trig v(follow) val=$&follow_low rise=1 td=8n targ v(follow) val=$&follow_high rise=1 td=8n
  meas tran edge5 trig v(follow) val=$&follow_high fall=1 td=10n targ v(follow) val=$&follow_low fall=1 td=10n
  meas tran edge6 trig v(pulldown) val=$&pulldown_low rise=1 td=10n targ v(pulldown) val=$&pulldown_high rise=1 td=10n
  meas tran edge7 trig v(pulldown) val=$&pulldown_high fall=1 td=8n targ v(pulldown) val=$&pulldown_low fall=1 td=8n

* average the supply current over the last two whole periods
  meas tran current avg vsupply#branch from=4.5n to=12.5n
end

* check every measure before use
let complete = levels
foreach name clock_rise clock_fall track_rise track_fall follow_rise follow_fall pulldown_rise pulldown_fall track_cross_rise track_cross_fall follow_cross_rise follow_cross_fall edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 current
  if $name = missing
    echo "error: measure $name failed"
    let complete = 0
  end
end

* take the worst crossing and the slowest edge
if complete = 1
  let skew_fall = (track_fall - follow_fall)*1e12
  let skew_rise = (follow_rise - track_rise)*1e12
  let lead_sample = (follow_fall - pulldown_rise)*1e12
  let lead_track = (pulldown_fall - follow_rise)*1e12
  let cross_track = track_cross_rise
  if track_cross_fall < cross_track
    let cross_track = track_cross_fall
  end
  let cross_follow = follow_cross_rise
  if follow_cross_fall < cross_follow
    let cross_follow = follow_cross_fall
  end
  let cross_follow_pct = 100*(cross_follow - follow_bottom)/(follow_top - follow_bottom)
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
  echo "lead_sample_ps = $&lead_sample"
  echo "lead_track_ps = $&lead_track"
  echo "cross_track_v = $&cross_track"
  echo "cross_follow_v = $&cross_follow"
  echo "cross_follow_pct = $&cross_follow_pct"
  echo "follow_top_v = $&follow_top"
  echo "pulldown_top_v = $&pulldown_top"
  echo "delay_track_ps = $&delay_track"
  echo "delay_sample_ps = $&delay_sample"
  echo "edge_ps = $&edge"
  echo "supply_ma = $&supply_current"
end

* analysis time for the run record
rusage time
.endc

.end
