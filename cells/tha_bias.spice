* Constant-gm bias with bleed replica loop

.subckt tha_bias vdd vss bias_n bias_sink bias_p bias_bleed
xreference vdd vss bias_n bias_sink bias_p reference common tha_bias_reference
xloop vdd vss bias_n reference common bias_bleed bias_bleed tha_bias_replica
.ends tha_bias

.subckt tha_bias_reference vdd vss bias_n bias_sink bias_p reference common

* beta multiplier
xbeta_diode_cascode beta_gate beta_gate diode_drain vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wide lvt, gate on the diode node holds both drains below it
xbeta_diode diode_drain beta_gate vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; W/L=3 keeps it in strong inversion, so the current goes as 1/(mu R^2)
xbeta_wide_cascode beta_mirror beta_gate wide_drain vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matched to xbeta_diode_cascode
xbeta_wide wide_drain beta_gate beta_source vss sky130_fd_pr__nfet_01v8 w=6 l=2 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; K=4
* two RL units set 25 uA at tt
xbeta_res_1 beta_source beta_res_1 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xbeta_res_2 beta_res_1 vss vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xbeta_top_diode beta_mirror beta_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6 ; lvt and wide for headroom at 1.62 V and -40 C, L=4 for supply rejection
xbeta_top_copy beta_gate beta_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6 ; matched to xbeta_top_diode

* start-up
xstart_pull start vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L, 0.7 to 1.7 uA once started
xstart_inject beta_mirror start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the mirror gates down
* Release the start-up only near the operating point. A sense device that
* outruns the pull-up at 1 uA leaves the wide mirror crawling up for a microsecond.
xstart_sense start beta_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; a quarter of xbeta_diode

* unit outputs
xunit_n_feed bias_n beta_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6 ; one unit
xunit_n_diode bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; the unit that every tail mirrors
* Give the switched sinks a line of their own. Their drains jump at every clock
* edge, and on the shared line the kicks reached the tails as clock-rate ripple.
* The line mixes the unit with a base-emitter current (below). No gain depends on the
* sinks, and a constant-gm sink pulled the load 1.2 to 1.6 V deep in hold at 125 C
* against 0.83 V at ss_cold, which cost acquisition and sink headroom.
xunit_sink_feed bias_sink beta_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=62 l=4 m=2 mult=2 ad=17.98 as=17.98 pd=124.6 ps=124.6 ; 1.55 units, the rising part of the sink current
xunit_sink_diode bias_sink bias_sink vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=5 mult=5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; five units, so each sink copies the line 20.8 times
xunit_sink_hold bias_sink vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF beside the 19 pF of sink gates
* Hold the tail line still. Near triode at the source trough, the tails' gate-drain
* capacitance grows and kicks their own gates with the signal's even part.
xunit_tail_hold vss bias_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 m=70 mult=70 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 30 pF of gate, inverted at the diode's own Vgs at every corner
xunit_p_feed bias_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; one unit
xunit_p_diode bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; the unit that the output follower sources mirror

* base-emitter level
xvbe_feed pnp_gate beta_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; half a unit, saturated with 0.25 V at 1.62 V and -40 C
xvbe_shift pnp_gate pnp_gate emitter emitter sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; lvt, body on source, low Vgs for the feed headroom
xvbe_pnp vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40 ; the kit substrate pnp, base and collector on vss

* reference drop below vdd
* The drop is R_ref (I_vbe + I_sink) with I_vbe about VBE/(23 RL units) and I_sink about a
* twentieth of a unit, so only current ratios count against RL. The VBE part dominates on
* purpose, so the drop falls with temperature, 0.34 V at tt against 0.32 V at ff_hot and
* 0.36 V at ss_cold. Sfdr at tt keeps rising with the drop up to 0.40 V, while ff_hot peaks
* sharply near 0.32 V, where the cascode nears triode at the load trough. The bleed
* amplifier adds a sigma of 2.3 mV, and -5 to 0 mV while its output stays between 0.7
* and 1.1 V. At ff_hot its output reaches 1.20 V. The loads follow the replica to within
* -16 to +9 mV over the five corners, which the load drop rows judge.
xvbe_follow reference pnp_gate vbe_copy vbe_copy sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matched to xvbe_shift, puts VBE across the string below
* 23 RL units
xvbe_res_1 vbe_copy vbe_res_1 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_2 vbe_res_1 vbe_res_2 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_3 vbe_res_2 vbe_res_3 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_4 vbe_res_3 vbe_res_4 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_5 vbe_res_4 vbe_res_5 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_6 vbe_res_5 vbe_res_6 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_7 vbe_res_6 vbe_res_7 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_8 vbe_res_7 vbe_res_8 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_9 vbe_res_8 vbe_res_9 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_10 vbe_res_9 vbe_res_10 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_11 vbe_res_10 vbe_res_11 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_12 vbe_res_11 vbe_res_12 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_13 vbe_res_12 vbe_res_13 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_14 vbe_res_13 vbe_res_14 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_15 vbe_res_14 vbe_res_15 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_16 vbe_res_15 vbe_res_16 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_17 vbe_res_16 vbe_res_17 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_18 vbe_res_17 vbe_res_18 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_19 vbe_res_18 vbe_res_19 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_20 vbe_res_19 vbe_res_20 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_21 vbe_res_20 vbe_res_21 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_22 vbe_res_21 vbe_res_22 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xvbe_res_23 vbe_res_22 vss vss sky130_fd_pr__res_high_po w=1.41 l=8.33
* 10 RL units to vdd
xreference_res_1 vdd reference_res_1 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xreference_res_2 reference_res_1 reference_res_2 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xreference_res_3 reference_res_2 reference_res_3 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xreference_res_4 reference_res_3 reference_res_4 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xreference_res_5 reference_res_4 reference_res_5 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xreference_res_6 reference_res_5 reference_res_6 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xreference_res_7 reference_res_6 reference_res_7 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xreference_res_8 reference_res_7 reference_res_8 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xreference_res_9 reference_res_8 reference_res_9 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xreference_res_10 reference_res_9 reference vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xreference_sink reference bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sized with the VBE string, the rising part of the drop

* replica input common mode
xcommon_upper pnp_gate common vss sky130_fd_pr__res_high_po w=1.41 l=327.7 ; with xcommon_lower takes 0.70 of the falling gate level
xcommon_lower common vss vss sky130_fd_pr__res_high_po w=1.41 l=757.3
xcommon_unit common beta_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.2 l=4 ad=3.828 as=3.828 pd=26.98 ps=26.98 ; adds the rising part, 1.09 to 1.11 V at 27 C and -40 C, but the sum falls to 1.00 V at ss_hot
xcommon_hold common vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pF against the replica pair kick-back

* sink line, base-emitter part
* The constant-gm part rises and the base-emitter part falls with temperature, so the
* hold pull-down depth stays between 0.84 and 1.12 V at every corner. The copy has its
* own string, so it leaves the reference drop alone.
xsink_vbe_follow sink_vbe_mirror pnp_gate sink_vbe sink_vbe sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; body on source, narrow so that its source sits low and it keeps 0.17 V of Vds under the mirror at ss_cold (Vdsat 0.10 V)
xsink_vbe_diode sink_vbe_mirror sink_vbe_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6 ; wide, for headroom at 1.62 V and -40 C
xsink_vbe_copy bias_sink sink_vbe_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 m=4 mult=4 ad=23.2 as=23.2 pd=160.6 ps=160.6 ; four copies, the falling part of the sink current
* 31 RL units
xsink_vbe_res_1 sink_vbe sink_vbe_res_1 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_2 sink_vbe_res_1 sink_vbe_res_2 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_3 sink_vbe_res_2 sink_vbe_res_3 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_4 sink_vbe_res_3 sink_vbe_res_4 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_5 sink_vbe_res_4 sink_vbe_res_5 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_6 sink_vbe_res_5 sink_vbe_res_6 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_7 sink_vbe_res_6 sink_vbe_res_7 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_8 sink_vbe_res_7 sink_vbe_res_8 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_9 sink_vbe_res_8 sink_vbe_res_9 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_10 sink_vbe_res_9 sink_vbe_res_10 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_11 sink_vbe_res_10 sink_vbe_res_11 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_12 sink_vbe_res_11 sink_vbe_res_12 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_13 sink_vbe_res_12 sink_vbe_res_13 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_14 sink_vbe_res_13 sink_vbe_res_14 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_15 sink_vbe_res_14 sink_vbe_res_15 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_16 sink_vbe_res_15 sink_vbe_res_16 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_17 sink_vbe_res_16 sink_vbe_res_17 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_18 sink_vbe_res_17 sink_vbe_res_18 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_19 sink_vbe_res_18 sink_vbe_res_19 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_20 sink_vbe_res_19 sink_vbe_res_20 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_21 sink_vbe_res_20 sink_vbe_res_21 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_22 sink_vbe_res_21 sink_vbe_res_22 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_23 sink_vbe_res_22 sink_vbe_res_23 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_24 sink_vbe_res_23 sink_vbe_res_24 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_25 sink_vbe_res_24 sink_vbe_res_25 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_26 sink_vbe_res_25 sink_vbe_res_26 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_27 sink_vbe_res_26 sink_vbe_res_27 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_28 sink_vbe_res_27 sink_vbe_res_28 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_29 sink_vbe_res_28 sink_vbe_res_29 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_30 sink_vbe_res_29 sink_vbe_res_30 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xsink_vbe_res_31 sink_vbe_res_30 vss vss sky130_fd_pr__res_high_po w=1.41 l=8.33

.ends tha_bias_reference

.subckt tha_bias_replica vdd vss bias_n reference common amplifier_out bleed_gate

* replica of one input side
xreplica_tail replica_source bias_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 m=7 mult=7 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; a tenth of the 70-unit tail
xreplica_pair replica_drain common replica_source vss sky130_fd_pr__nfet_01v8_lvt w=22.4 l=0.35 ad=6.496 as=6.496 pd=45.38 ps=45.38 ; a tenth of the 224/0.35 pair
xreplica_cascode replica_load vdd replica_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a tenth of the 40/0.15 track cascode, gate at vdd as in track
xreplica_bleed replica_drain bleed_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; a tenth of the 160/0.5 bleed of a side
* two strings of five RL units, ten times RL
xreplica_load_a_1 vdd replica_load_a_1 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xreplica_load_a_2 replica_load_a_1 replica_load_a_2 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xreplica_load_a_3 replica_load_a_2 replica_load_a_3 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xreplica_load_a_4 replica_load_a_3 replica_load_a_4 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xreplica_load_a_5 replica_load_a_4 replica_load vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xreplica_load_b_1 vdd replica_load_b_1 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xreplica_load_b_2 replica_load_b_1 replica_load_b_2 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xreplica_load_b_3 replica_load_b_2 replica_load_b_3 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xreplica_load_b_4 replica_load_b_3 replica_load_b_4 vss sky130_fd_pr__res_high_po w=1.41 l=8.33
xreplica_load_b_5 replica_load_b_4 replica_load vss sky130_fd_pr__res_high_po w=1.41 l=8.33

* bleed amplifier
xamplifier_tail amplifier_tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; one unit
xamplifier_reference amplifier_left reference amplifier_tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; regular VT stays saturated with its gate 0.3 V below vdd
xamplifier_sense amplifier_right replica_load amplifier_tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to xamplifier_reference
xamplifier_left_diode amplifier_left amplifier_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt keeps the pair drains above the pair gates less VT
xamplifier_right_diode amplifier_right amplifier_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to xamplifier_left_diode
xamplifier_left_copy amplifier_sink amplifier_left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1:1
xamplifier_right_copy amplifier_out amplifier_right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1:1
xamplifier_sink_diode amplifier_sink amplifier_sink vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; wide, so the output works down to about 0.15 V
xamplifier_sink_copy amplifier_out amplifier_sink vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1:1
xamplifier_hold amplifier_out vdd sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; 4 pF dominant pole to vdd, also holds the bleed gates against drain kick-back

.ends tha_bias_replica
