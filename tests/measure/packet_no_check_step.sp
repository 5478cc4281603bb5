packet measurement, no step on the check piece

* The check piece never steps, so the check has no expected charge.
* expect-fail check_error_pct

.param vdd=1.2 check_step=0
.param joined_a_ab=0.5801 joined_b_ab=0.58 joined_a_ba=0.5805 joined_b_ba=0.5808
.control
let own_run_end = 24.05e-6
.endc
.include packet_stand_in.inc

.end
