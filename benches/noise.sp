Track-and-hold noise bench
* track-path .noise with the clock held high, plus kT/C of the hold capacitors

.include cells/tha.spice
.param common=1.1

* supply
vsupply vdd 0 {vdd}

* input from 50 ohm a side at the common mode
vsource_p source_p 0 dc {common} ac 1
vsource_n source_n 0 dc {common}
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* clock held high from 50 ohm
vclock clock_source 0 dc {vdd}
rclock clock_source clk 50

xdut vdd 0 clk in_p in_n out_p out_n tha

* sampler load
xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.control
set num_threads=1
op

* every capacitance as simulated
* The hold capacitors are picked out of this list by their nodes in the netlist,
* because the extracted core renumbers its devices.
show c : capacitance > noise_capacitors.txt

* track path, device totals for the budget
noise v(out_p,out_n) vsource_p dec 20 10k 10G 1
setplot noise2
print all > noise_totals.txt

* analysis time for the run record
rusage time
.endc

.end
