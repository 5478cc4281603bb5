packet measurement, own run too short for the method check

* The first run stops at 20.05 us, before cycle 6 and the check step at 23.55 us.
* expect-fail check_error_pct q_dvbe_fc

.param vdd=1.2 check_step=0.2
.param joined_a_ab=0.5801 joined_b_ab=0.58 joined_a_ba=0.5805 joined_b_ba=0.5808
.control
let own_run_end = 20.05e-6
.endc
.include packet_stand_in.inc

.end
