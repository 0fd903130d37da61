Bias start-up bench
* 1 us supply ramp, read 2 us after the ramp; the bias drives its real loads as devices

* supply ramp and the rails the loads see
vsupply vdd 0 pwl(0 0 1u {vdd})
vload_supply load_supply 0 pwl(0 0 1u {vdd})
vsink_drain sink_drain 0 0.5
vfollower_drain follower_drain 0 pwl(0 0 1u {vdd-0.6})
vbleed_drain bleed_drain 0 pwl(0 0 1u {vdd-0.85})

xbias vdd 0 bias_n bias_sink bias_p bias_bleed tha_bias

* tails, 140 units
xtail sink_drain bias_n 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 m=140 mult=140 ad=4.64 as=4.64 pd=32.58 ps=32.58

* follower sinks, 166 units
xsink sink_drain bias_sink 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 m=166 mult=166 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output follower sources, 32 units a side
xfollower follower_drain bias_p load_supply load_supply sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=64 mult=64 ad=2.9 as=2.9 pd=20.58 ps=20.58

* drain bleeds, ten units a side
xbleed bleed_drain bias_bleed load_supply load_supply sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=20 mult=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimates
cwire_n bias_n 0 100f
cwire_sink bias_sink 0 100f
cwire_p bias_p 0 50f
cwire_bleed bias_bleed 0 50f

.control
set num_threads=1
save vdd bias_n bias_p bias_bleed xbias.reference xbias.common xbias.xloop.replica_load vsupply#branch
save @m.xbias.xreference.xbeta_diode.msky130_fd_pr__nfet_01v8[id]
tran 1n 3u

* read the levels 2 us after the ramp
let final = length(time) - 1
let bias_ua = 1e6*@m.xbias.xreference.xbeta_diode.msky130_fd_pr__nfet_01v8[id][final]
let bias_n_v = v(bias_n)[final]
let bias_p_v = v(bias_p)[final]
let bleed_v = v(bias_bleed)[final]
let reference_v = v(vdd)[final] - v(xbias.reference)[final]
let drop_v = v(vdd)[final] - v(xbias.xloop.replica_load)[final]
let common_v = v(xbias.common)[final]
let supply_a = 1
meas tran supply_a avg vsupply#branch from=2.5u to=3u

* time the last exit from a 1% band around the final bias_n
let settle_ns = -1
if bias_n_v > 0.1
  let band_error = abs(v(bias_n)/bias_n_v - 1)
  let settle_s = -1
  meas tran settle_s when band_error=0.01 cross=last
  if settle_s > 1e-6
    let settle_ns = 1e9*settle_s - 1000
  else
    if settle_s > 0
      let settle_ns = 0
    end
  end
end

* report a bias that never started as settling at the end of the run
if settle_ns < 0
  echo bias_n never settled inside the run
  let settle_ns = 2000
end

print bias_ua settle_ns drop_v reference_v common_v bias_n_v bias_p_v bleed_v

* print the supply current only if its average was found
if supply_a < 0
  let supply_ua = -1e6*supply_a
  print supply_ua
else
  echo supply current average not found
end

* analysis time for the run record
rusage time
.endc
.end
