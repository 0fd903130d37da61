bleed replica loop gain

* supplies and bench rails for the loads
vsupply vdd 0 {vdd}
vload_supply load_supply 0 {vdd}
vsink_drain sink_drain 0 0.5
vfollower_drain follower_drain 0 {vdd-0.6}
vbleed_drain bleed_drain 0 {vdd-0.85}

* loads of the three bias lines
.subckt bias_loads bias_n bias_sink bias_p bias_bleed load_supply sink_drain follower_drain bleed_drain
* tails, 140 units
xtail sink_drain bias_n 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 m=140 mult=140 ad=4.64 as=4.64 pd=32.58 ps=32.58
* follower sinks, 104 units a side
xsink sink_drain bias_sink 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 m=208 mult=208 ad=4.64 as=4.64 pd=32.58 ps=32.58
* output follower sources, 32 units a side
xfollower follower_drain bias_p load_supply load_supply sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=64 mult=64 ad=2.9 as=2.9 pd=20.58 ps=20.58
* drain bleeds, 20 a side
xbleed bleed_drain bias_bleed load_supply load_supply sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=40 mult=40 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wire estimates
cwire_n bias_n 0 100f
cwire_sink bias_sink 0 100f
cwire_p bias_p 0 50f
cwire_bleed bias_bleed 0 50f
.ends bias_loads

* closed-loop bias, the operating point that the opened copy must reproduce
xbias vdd 0 closed_n closed_sink closed_p closed_bleed tha_bias
xclosed_loads closed_n closed_sink closed_p closed_bleed load_supply sink_drain follower_drain bleed_drain bias_loads

* copy of the same bias with its replica loop opened at the amplifier output
xreference vdd 0 bias_n bias_sink bias_p reference common tha_bias_reference
xloop vdd 0 bias_n reference common bias_bleed bleed_gate tha_bias_replica
xopen_loads bias_n bias_sink bias_p bias_bleed load_supply sink_drain follower_drain bleed_drain bias_loads

* give the amplifier the replica bleed gate that the break moved to the other side
xbleed_replica bleed_drain bias_bleed load_supply load_supply sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* close the loop at DC only and inject the test signal behind the break
lbreak bias_bleed bleed_gate 1e9
cinject inject bleed_gate 1e3
vtest inject 0 dc 0 ac 1

.control
set num_threads=1

* check that the break keeps the closed loop's operating point
op
let bleed_v = v(bias_bleed)
let bleed_offset_mv = 1000*(v(bias_bleed) - v(closed_bleed))
let drop_v = v(vdd) - v(xloop.replica_load)
print bleed_v drop_v
if abs(bleed_offset_mv) > 1
  echo the opened loop sits off the closed loop by more than 1 mV at bias_bleed
end

save bias_bleed bleed_gate
ac dec 20 1 10g

* loop gain is minus the return over the injected signal
let loop_gain = -v(bias_bleed)/v(bleed_gate)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
let dc_gain_db = gain_db[0]

* find the crossover and the phase there
let missing = -1
let crossover_hz = missing
let crossover_mhz = missing
let phase_margin_deg = missing
meas ac crossover_hz when gain_db=0 fall=1
if crossover_hz > 0
  let crossover_mhz = crossover_hz/1e6
  let crossover_phase_deg = 1000
  meas ac crossover_phase_deg find phase_deg at=$&crossover_hz
  if crossover_phase_deg < 1000
    let phase_margin_deg = 180 + crossover_phase_deg
  end
else
  echo loop gain never falls through 0 dB
end

* find the gain where the phase reaches -180 degrees
let flip_hz = missing
meas ac flip_hz when phase_deg=-180 fall=1
if flip_hz > 0
  let flip_gain_db = 1000
  meas ac flip_gain_db find gain_db at=$&flip_hz
  let gain_margin_db = -flip_gain_db
else
  echo phase stays above -180 degrees up to 10 GHz, gain margin taken at 10 GHz
  let gain_margin_db = -gain_db[length(gain_db) - 1]
end

print phase_margin_deg gain_margin_db crossover_mhz dc_gain_db

* analysis time for the run record
rusage time
.endc
.end
