* CBD front-end

.subckt frontend_cell vdrv vpre vss vg top precharge_n discharge extend ground
+ vg_unit vg_unit_n vg_rest vg_rest_n

* sampling capacitor
* 6.615 um square pieces: 66.7 fF each at the typical 1.5 fF/um2
xc_unit top bottom_unit cap_cmim w=6.615u l=6.615u
xc_rest1 top bottom_rest cap_cmim w=6.615u l=6.615u
xc_rest2 top bottom_rest cap_cmim w=6.615u l=6.615u
xc_rest3 top bottom_rest cap_cmim w=6.615u l=6.615u
xc_rest4 top bottom_rest cap_cmim w=6.615u l=6.615u
xc_rest5 top bottom_rest cap_cmim w=6.615u l=6.615u
xc_rest6 top bottom_rest cap_cmim w=6.615u l=6.615u
xc_rest7 top bottom_rest cap_cmim w=6.615u l=6.615u
xc_rest8 top bottom_rest cap_cmim w=6.615u l=6.615u
xc_rest9 top bottom_rest cap_cmim w=6.615u l=6.615u
xc_rest10 top bottom_rest cap_cmim w=6.615u l=6.615u
xc_rest11 top bottom_rest cap_cmim w=6.615u l=6.615u
xc_rest12 top bottom_rest cap_cmim w=6.615u l=6.615u
xc_rest13 top bottom_rest cap_cmim w=6.615u l=6.615u
xc_rest14 top bottom_rest cap_cmim w=6.615u l=6.615u

* extension piece
* 17.8 um long (2.68 unit pieces): centres the extracted ΔVBE error at tt between -40 and 105 C
xc_extension top bottom_extension cap_cmim w=6.615u l=17.8u
* hv: its off leakage reaches the floating plate, and so the short top, in full. 1 um holds the
* plate above -0.3 V while the long discharge starts at ff_hot.
xm_extension bottom_extension extend vss vss sg13_hv_nmos w=1u l=0.45u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* diode
* Self-heating is off: at under 1 uW it warms the device by a few mK, and the model's thermal
* node stalls the operating point while the diode carries no current.
xq_diode top top emitter vss npn13G2 Nx=1 selft=0

* discharge switch
* 4 um: its resistance and that of the vss-side plate switch delay the start of the short window
* and raise ΔVBE. Its channel charge kicks the emitter at 34.0, which made ΔVBE depend on the
* driver's edge: 0.4% between x1 and x2 cells at 8 um, 0.1% at 4 um (ss_cold, -40 C).
xm_discharge emitter discharge vss vss sg13_lv_nmos w=4u l=0.13u ng=2
+ ad=0.76p as=1.36p pd=4.76u ps=9.36u
* emitter lift
* Pulls the emitter to vdrv while the switch is open. The diode stops within a nanosecond in both
* cells, so the held tops lose no charge into the emitter and the off switch cannot leak from them.
* A VBE packet grounds the top under a lifted emitter, which reverses the base-emitter junction
* by vdrv, inside the model's own 1.6 V limit (vbe_max).
* 2 um: a weaker lift leaves the short cell's diode carrying part of the switch's charge kick.
xm_emitter_lift emitter discharge vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
* half-size dummies at both ends of the switch row, every terminal on vss
xm_dummy_left vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_dummy_right vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* precharge switch
* Two lv PMOS in series from vpre, wells on vdrv. While off, precharge_mid is pulled to vss, so
* the lower device has its gate above a top that has discharged, and the upper one, whose gate
* sits only 70 mV above vpre, leaks into the sink instead of the top.
* 2 um: with the lower device, the top reaches vpre within 20 ns at ss_cold
xm_precharge_upper precharge_mid precharge_n vpre vdrv sg13_lv_pmos w=2u l=0.13u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 1 um: its drain junction is the only path from the well into the top
xm_precharge_lower top precharge_n precharge_mid vdrv sg13_lv_pmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
* minimum: only holds the middle node at vss
xm_precharge_sink precharge_mid precharge_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u

* top to vss for the VBE packet
* One hv NMOS, 1 um (about 5 kohm): a T-switch gains nothing against a rail, a PMOS would leak
* into the top like the precharge device, and an lv NMOS leaks nA at 105 C.
xm_ground top ground vss vss sg13_hv_nmos w=1u l=0.45u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u

* unit piece bottom plate
* 0.3 um: only carries the packet into VG
xm_unit_vg bottom_unit vg_unit vg vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 1.2 um: the same RC as the rest switch, so the piece follows the others in the discharge
xm_unit_vss bottom_unit vg_unit_n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
+ ad=0.408p as=0.408p pd=3.08u ps=3.08u

* bottom plate of the other 14 pieces
* 2 um: only carries the packet into VG
xm_rest_vg bottom_rest vg_rest vg vss sg13_lv_nmos w=2u l=0.13u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 16 um: in series with the discharge switch, so it counts in the start of the short window
xm_rest_vss bottom_rest vg_rest_n vss vss sg13_lv_nmos w=16u l=0.13u ng=8
+ ad=3.04p as=3.64p pd=19.04u ps=23.64u
.ends frontend_cell

.subckt frontend vdrv vpre vss vg precharge_a_n precharge_b_n discharge_a discharge_b
+ extend_a extend_b join join_n join_vdd join_vdd_n ground_a ground_b vg_unit_a vg_unit_a_n
+ vg_rest_a vg_rest_a_n vg_unit_b vg_unit_b_n vg_rest_b vg_rest_b_n

* cells
xcell_a vdrv vpre vss vg top_a precharge_a_n discharge_a extend_a ground_a
+ vg_unit_a vg_unit_a_n vg_rest_a vg_rest_a_n frontend_cell
xcell_b vdrv vpre vss vg top_b precharge_b_n discharge_b extend_b ground_b
+ vg_unit_b vg_unit_b_n vg_rest_b vg_rest_b_n frontend_cell

* join
* One transmission gate straight between the tops, with no middle node to charge from the packet.
* The lv NMOS carries the join when hot (joined level 0.40 V), the lv PMOS when cold (0.70 V).
* The NMOS side is driven from vdrv, so its channel charge does not follow vdd. The PMOS side is
* driven from vdd: its channel charge depends only on the joined level, and with its gate at vdd
* when off it cannot leak from a top precharged to vpre into the discharging long top (at vdrv it
* leaks about 0.3 nA at ff, 105 C).
* 2 um each: about 55 kohm at ss, 1.08 V, 60 to 85 C, so the tops meet within 0.05 mV in 500 ns
xm_join_n top_a join top_b vss sg13_lv_nmos w=2u l=0.13u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u
* L 0.3 um: a quarter of the off current of 0.13 um, and still 15 kohm at ss_cold
xm_join_p top_a join_vdd_n top_b vdrv sg13_lv_pmos w=2u l=0.3u ng=1
+ ad=0.68p as=0.68p pd=4.68u ps=4.68u

* join dummies
* Half-size devices on each top, on the opposite phase and on the same supply as their device,
* take back the channel charge and the gate-edge charge that the join gives its tops.
xm_join_dummy_a_n top_a join_n top_a vss sg13_lv_nmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_join_dummy_a_p top_a join_vdd top_a vdrv sg13_lv_pmos w=1u l=0.3u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_join_dummy_b_n top_b join_n top_b vss sg13_lv_nmos w=1u l=0.13u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_join_dummy_b_p top_b join_vdd top_b vdrv sg13_lv_pmos w=1u l=0.3u ng=1
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends frontend
