* himtherm switch drivers
.subckt drivers vdd vdrv vss clk rst_n clock reset_n
+ strobe_in add_in autozero_in integrate_in reset1_in sample_in release_in transfer2_in sample2_in reset2_in
+ precharge_a_in precharge_b_in discharge_a_in discharge_b_in extend_a_in extend_b_in join_in
+ ground_a_in ground_b_in vg_unit_a_in vg_unit_b_in vg_rest_a_in vg_rest_b_in
+ strobe add add_n autozero autozero_n integrate integrate_n reset1 reset1_n sample sample_n
+ release release_n transfer2 transfer2_n sample2 sample2_n reset2 reset2_n precharge_a_n precharge_b_n
+ discharge_a discharge_b extend_a extend_b join join_n join_vdd join_vdd_n ground_a ground_b
+ vg_unit_a vg_unit_a_n vg_unit_b vg_unit_b_n vg_rest_a vg_rest_a_n vg_rest_b vg_rest_b_n

* Where a switch needs both phases, the true phase is an inverter on the complement, two devices
* fewer than a buffer, with the same two stages from the controller's output.

* input receivers
xclock clock clk vdd vss sg13g2_buf_1
xreset reset_n rst_n vdd vss sg13g2_buf_1

* comparator clock
xstrobe strobe strobe_in vdd vss sg13g2_buf_1

* integrator 2 and adder switches on vdrv
* Integrator 2's channel charge stays on its plates in every cycle and acts as an offset of
* integrator 2, which the 64-cycle conversion sees as a μ error of about 2·offset/(65·18 mV), so its gate
* level must not follow vdd. The adder's PMOS gates at vdrv still turn them off, since x1, x2 and
* the sum stay below 0.45 V.
xadd add add_n vdrv vss sg13g2_inv_1
xadd_n add_n add_in vdrv vss sg13g2_inv_1
xsample sample sample_n vdrv vss sg13g2_inv_1
xsample_n sample_n sample_in vdrv vss sg13g2_inv_1
xrelease release release_n vdrv vss sg13g2_inv_1
xrelease_n release_n release_in vdrv vss sg13g2_inv_1
xtransfer2 transfer2 transfer2_n vdrv vss sg13g2_inv_1
xtransfer2_n transfer2_n transfer2_in vdrv vss sg13g2_inv_1
xsample2 sample2 sample2_n vdrv vss sg13g2_inv_1
xsample2_n sample2_n sample2_in vdrv vss sg13g2_inv_1
xreset2 reset2 reset2_n vdrv vss sg13g2_inv_1
xreset2_n reset2_n reset2_in vdrv vss sg13g2_inv_1

* integrator 1 switches on vdrv
* Their channel charge and gate current reach VG and the floating output plate, so their
* gate level must not follow vdd. Inputs at vdd levels only turn the cells' PMOS harder off.
xautozero autozero autozero_n vdrv vss sg13g2_inv_1
xautozero_n autozero_n autozero_in vdrv vss sg13g2_inv_1
xintegrate integrate integrate_n vdrv vss sg13g2_inv_1
xintegrate_n integrate_n integrate_in vdrv vss sg13g2_inv_1
xreset1 reset1 reset1_n vdrv vss sg13g2_inv_1
xreset1_n reset1_n reset1_in vdrv vss sg13g2_inv_1

* front-end precharge, discharge and extension on vdrv
* Both discharge gates use the same cell so the windows of cells A and B end within a few ps.
xprecharge_a_n precharge_a_n precharge_a_in vdrv vss sg13g2_inv_1
xprecharge_b_n precharge_b_n precharge_b_in vdrv vss sg13g2_inv_1
xdischarge_a discharge_a discharge_a_in vdrv vss sg13g2_buf_1
xdischarge_b discharge_b discharge_b_in vdrv vss sg13g2_buf_1
xextend_a extend_a extend_a_in vdrv vss sg13g2_buf_1
xextend_b extend_b extend_b_in vdrv vss sg13g2_buf_1

* front-end packet switches on vdrv
xjoin join join_n vdrv vss sg13g2_inv_1
xjoin_n join_n join_in vdrv vss sg13g2_inv_1

* join PMOS on vdd
* Its gate must rise above vpre by more than vdrv does to turn it off, and its channel charge does
* not depend on the gate's high level, only the edge, which its dummies take back.
xjoin_vdd join_vdd join_vdd_n vdd vss sg13g2_inv_1
xjoin_vdd_n join_vdd_n join_in vdd vss sg13g2_inv_1

* front-end ground and plate switches on vdrv
xground_a ground_a ground_a_in vdrv vss sg13g2_buf_1
xground_b ground_b ground_b_in vdrv vss sg13g2_buf_1
xvg_unit_a vg_unit_a vg_unit_a_n vdrv vss sg13g2_inv_1
xvg_unit_a_n vg_unit_a_n vg_unit_a_in vdrv vss sg13g2_inv_1
xvg_unit_b vg_unit_b vg_unit_b_n vdrv vss sg13g2_inv_1
xvg_unit_b_n vg_unit_b_n vg_unit_b_in vdrv vss sg13g2_inv_1
xvg_rest_a vg_rest_a vg_rest_a_n vdrv vss sg13g2_inv_1
xvg_rest_a_n vg_rest_a_n vg_rest_a_in vdrv vss sg13g2_inv_1
xvg_rest_b vg_rest_b vg_rest_b_n vdrv vss sg13g2_inv_1
xvg_rest_b_n vg_rest_b_n vg_rest_b_in vdrv vss sg13g2_inv_1
.ends drivers
