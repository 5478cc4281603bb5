packet measurement, corner at 1.32 V

* The same capacitances and cycles as packet_charges, run at 1.32 V first, so that the own run is
* the high end of the supply pair and only 1.08 V is run after it.
* At 1.32 V: q_offset -0.0641327 fC, q_dvbe_ab 11.4477, q_dvbe_ba 11.5118, q_vbe_a 54.9618,
* q_vbe_b 55.8115 fC, so dvbe_loss = 100 (1 - (11.4798 + 0.0641)/11.1422) = -3.60545% and
* vbe_loss = 100 (1 - (55.3866 - 0.0641)/54.6856) = -1.16463%.
* The check reads 1.79205% and the joined tops differ by 0.4 mV (A long) and 0.15 mV (B long).
* expect c_packet_ab_ff 114.530 0.01
* expect c_packet_ba_ff 113.787 0.01
* expect c_unit_a_ff 101.5 0.01
* expect c_unit_b_ff 98.25 0.01
* expect q_offset_fc -0.0641327 0.00001
* expect q_dvbe_ab_fc 11.4477 0.0001
* expect q_dvbe_ba_fc 11.5118 0.0001
* expect q_dvbe_fc 11.4798 0.0001
* expect q_vbe_a_fc 54.9618 0.0005
* expect q_vbe_b_fc 55.8115 0.0005
* expect q_vbe_fc 55.3866 0.0005
* expect ideal_dvbe_fc 11.1422 0.0005
* expect ideal_vbe_fc 54.6856 0.002
* expect dvbe_loss_pct -3.60545 0.005
* expect vbe_loss_pct -1.16463 0.005
* expect join_gap_mv 0.4 0.00001
* expect dq_offset_fc -0.0480996 0.00001
* expect dq_dvbe_fc 0.0721493 0.0002
* expect dq_vbe_fc 0.144299 0.0002
* expect check_error_pct 1.79205 0.001

.param vdd=1.32 check_step=0.2
.param joined_a_ab=0.5804 joined_b_ab=0.58 joined_a_ba=0.58 joined_b_ba=0.58015
.control
let own_run_end = 24.05e-6
.endc
.include packet_stand_in.inc

.end
