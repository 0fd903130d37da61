Whole-macro power-up bench
* 1 us supply ramp with the clock running, read 2 us after the ramp

.include cells/tha.spice
.param rate=250e6 period={1/rate} common=1.1

* supply ramp from 0 V
vsupply vdd 0 pwl(0 0 1u {vdd})

* input at its common mode from 50 ohm a side
vsource_p source_p 0 {common}
vsource_n source_n 0 {common}
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* clock from 50 ohm, running through the ramp
* Its driver is taken to be powered already, so the clock is at full level from time zero.
vclock clock_source 0 pulse({vdd} 0 {period/2} 125p 125p {period/2-125p} {period})
rclock clock_source clk 50

xdut vdd 0 clk in_p in_n out_p out_n tha

* sampler load
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.control
set num_threads=1
save v(vdd) i(vsupply) v(out_p) v(out_n)
+ v(xdut.bias_n) v(xdut.bias_p) v(xdut.bias_bleed) v(xdut.xbias.reference) v(xdut.xbias.common)
+ v(xdut.xbias.xloop.replica_load) v(xdut.load_p) v(xdut.load_n) v(xdut.held_p) v(xdut.held_n)
save @m.xdut.xbias.xreference.xbeta_diode.msky130_fd_pr__nfet_01v8[id]
tran 1n 3u

* reference branch current 2 us after the ramp, as in the bias start-up bench
let final = length(time) - 1
let branch = @m.xdut.xbias.xreference.xbeta_diode.msky130_fd_pr__nfet_01v8[id]
let bias_ua = 1e6*branch[final]
let supply_v = v(vdd)[final]
print bias_ua

* time the branch first reaches 90% of its final current
if bias_ua > 0.1
  let start_level = 0.9e-6*bias_ua
  meas tran start_s when branch=$&start_level rise=1
  let bias_start_us = 1e6*start_s
  print bias_start_us
else
  echo bias never started inside the run
end

* bias lines over the last ten clock periods
meas tran bias_n_v avg v(xdut.bias_n) from=2.96u to=3u
meas tran bias_p_v avg v(xdut.bias_p) from=2.96u to=3u
meas tran bleed_v avg v(xdut.bias_bleed) from=2.96u to=3u
meas tran common_v avg v(xdut.xbias.common) from=2.96u to=3u
let reference_level = v(vdd) - v(xdut.xbias.reference)
let replica_level = v(vdd) - v(xdut.xbias.xloop.replica_load)
meas tran reference_v avg reference_level from=2.96u to=3u
meas tran drop_v avg replica_level from=2.96u to=3u

* signal path near the end of the last track phase
let load_level = v(vdd) - (v(xdut.load_p) + v(xdut.load_n))/2
let held_level = (v(xdut.held_p) + v(xdut.held_n))/2
let out_level = (v(out_p) + v(out_n))/2
meas tran load_drop_v find load_level at=2.9975u
meas tran held_v find held_level at=2.9975u
meas tran out_v find out_level at=2.9975u

* supply current over the last ten clock periods
meas tran supply_a avg i(vsupply) from=2.96u to=3u
let supply_ma = -1e3*supply_a

print bias_n_v bias_p_v bleed_v common_v reference_v drop_v
print load_drop_v held_v out_v supply_ma

* analysis time for the run record
rusage time
.endc

.end
