* himtherm top level
* The controller is the d_cosim model himtherm_controller, which each deck defines with the
* library it loads (build/cosim/short for the 64-cycle testbenches, build/cosim/full for 2,500).
.subckt himtherm vdd vss clk rst_n ibias done
+ code21 code20 code19 code18 code17 code16 code15 code14 code13 code12 code11
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0

* bias, driver rail and precharge level
xbias vdd vss ibias nbias1 nbias2 vcm vcm1 bias
xrail vdd vss ibias vdrv vpre driver_rail

* front-end
xfrontend vdrv vpre vss vg precharge_a_n precharge_b_n discharge_a discharge_b extend_a extend_b
+ join join_n join_vdd join_vdd_n ground_a ground_b vg_unit_a vg_unit_a_n vg_rest_a vg_rest_a_n
+ vg_unit_b vg_unit_b_n vg_rest_b vg_rest_b_n frontend

* integrator 1
xota1 vdd vss vcm1 inn1 x1 nbias1 ota1
xintegrator1 vdd vss vg x1 inn1 vcm autozero autozero_n integrate integrate_n reset1 reset1_n integrator1
cw_vg vg vss 20f $ VG route estimate, while integrator 1 is simulated as a schematic
cw_x1 x1 vss 10f $ x1 route estimate

* integrator 2
xota2 vdd vss vcm inn2 x2 nbias2 ota2
xintegrator2 vdd vss x1 x2 inn2 vcm sample sample_n release release_n transfer2 transfer2_n
+ sample2 sample2_n reset2 reset2_n integrator2

* adder and comparator
xadder vdd vss x1 x2 sum sample sample_n sample2 sample2_n add add_n adder
xcomparator vdd vss vcm sum strobe bs comparator

* switch drivers and input receivers
xdrivers vdd vdrv vss clk rst_n clock reset_n
+ strobe_in add_in autozero_in integrate_in reset1_in sample_in release_in transfer2_in sample2_in reset2_in
+ precharge_a_in precharge_b_in discharge_a_in discharge_b_in extend_a_in extend_b_in join_in
+ ground_a_in ground_b_in vg_unit_a_in vg_unit_b_in vg_rest_a_in vg_rest_b_in
+ strobe add add_n autozero autozero_n integrate integrate_n reset1 reset1_n sample sample_n
+ release release_n transfer2 transfer2_n sample2 sample2_n reset2 reset2_n precharge_a_n precharge_b_n
+ discharge_a discharge_b extend_a extend_b join join_n join_vdd join_vdd_n ground_a ground_b
+ vg_unit_a vg_unit_a_n vg_unit_b vg_unit_b_n vg_rest_a vg_rest_a_n vg_rest_b vg_rest_b_n drivers

* controller inputs
* The thresholds sit at mid-supply and the delay is that of a small synchroniser input.
abridge_in [clock reset_n bs] [clock_d reset_d bs_d] bridge_in
.model bridge_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=50p fall_delay=50p)

* controller
* The outputs that are high in reset come inverted from the wrapper, so ~ restores them.
acontroller [clock_d reset_d bs_d]
+ [code21 code20 code19 code18 code17 code16 code15 code14 code13 code12 code11
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done
+ strobe_d add_d ~autozero_d integrate_d ~reset1_d sample_d ~release_d transfer2_d ~sample2_d ~reset2_d
+ precharge_a_d precharge_b_d ~discharge_a_d ~discharge_b_d ~extend_a_d ~extend_b_d join_d ~ground_a_d ~ground_b_d
+ vg_unit_a_d vg_unit_b_d vg_rest_a_d vg_rest_b_d] himtherm_controller

* controller outputs
* Edges of 0.2 ns stand for the output stage of a standard-cell register.
abridge_out [strobe_d add_d autozero_d integrate_d reset1_d sample_d release_d transfer2_d sample2_d reset2_d
+ precharge_a_d precharge_b_d discharge_a_d discharge_b_d extend_a_d extend_b_d join_d ground_a_d ground_b_d
+ vg_unit_a_d vg_unit_b_d vg_rest_a_d vg_rest_b_d]
+ [strobe_in add_in autozero_in integrate_in reset1_in sample_in release_in transfer2_in sample2_in reset2_in
+ precharge_a_in precharge_b_in discharge_a_in discharge_b_in extend_a_in extend_b_in join_in ground_a_in ground_b_in
+ vg_unit_a_in vg_unit_b_in vg_rest_a_in vg_rest_b_in] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=0.2n t_fall=0.2n)
.ends himtherm
