Whole-macro start-up bench
* 1 us supply ramp with the clock stopped high, read 2 us after the ramp

.include cells/tha.spice
.param common=1.1

* supply ramp from 0 V
vsupply vdd 0 pwl(0 0 1u {vdd})

* input at its common mode from 50 ohm a side
vsource_p source_p 0 {common}
vsource_n source_n 0 {common}
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* clock stopped high from 50 ohm, so the macro tracks
vclock clock_source 0 {vdd}
rclock clock_source clk 50

xdut vdd 0 clk in_p in_n out_p out_n tha

* sampler load
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.control
set num_threads=1
save v(vdd) i(vsupply) v(xdut.bias_n) v(xdut.bias_sink) v(xdut.bias_p) v(xdut.bias_bleed)
+ v(xdut.xbias.reference) v(xdut.xbias.common) v(xdut.xbias.xloop.replica_load)
save @m.xdut.xbias.xreference.xbeta_diode.msky130_fd_pr__nfet_01v8[id]
tran 1n 3u

* levels 2 us after the ramp
let final = length(time) - 1
let bias_ua = 1e6*@m.xdut.xbias.xreference.xbeta_diode.msky130_fd_pr__nfet_01v8[id][final]
let bias_n_v = v(xdut.bias_n)[final]
let bias_sink_v = v(xdut.bias_sink)[final]
let bias_p_v = v(xdut.bias_p)[final]
let bleed_v = v(xdut.bias_bleed)[final]
let reference_v = v(vdd)[final] - v(xdut.xbias.reference)[final]
let drop_v = v(vdd)[final] - v(xdut.xbias.xloop.replica_load)[final]
let common_v = v(xdut.xbias.common)[final]
let supply_a = 1
meas tran supply_a avg i(vsupply) from=2.5u to=3u

* time each line's last exit from a 1% band around its final level
let settle_ns = -1
let lines_settle_ns = 0
let line_index = 0
while line_index < 3
  if line_index = 0
    let line = v(xdut.bias_n)
  end
  if line_index = 1
    let line = v(xdut.bias_sink)
  end
  if line_index = 2
    let line = v(xdut.bias_bleed)
  end
  let line_final = line[final]
  let line_ns = -1
  if line_final > 0.1
    let band_error = abs(line/line_final - 1)
    let settle_s = -1
    meas tran settle_s when band_error=0.01 cross=last
    if settle_s > 1e-6
      let line_ns = 1e9*settle_s - 1000
    else
      if settle_s > 0
        let line_ns = 0
      end
    end
  end

* report a line that never started as settling at the end of the run
  if line_ns < 0
    echo bias line $&line_index never settled inside the run
    let line_ns = 2000
  end
  if line_index = 0
    let settle_ns = line_ns
  end
  if line_ns > lines_settle_ns
    let lines_settle_ns = line_ns
  end
  let line_index = line_index + 1
end

print bias_ua settle_ns lines_settle_ns drop_v reference_v common_v bias_n_v bias_sink_v bias_p_v bleed_v

* print the supply current only if its average was found
if supply_a < 0
  let supply_ma = -1e3*supply_a
  print supply_ma
else
  echo supply current average not found
end

* analysis time for the run record
rusage time
.endc
.end
