packet measurement, known capacitances and charges at 1.2 V

* Tops in fF, in the four states (A long, B long, VBE A, VBE B):
*   to VG (a, b) 200 3, 2 190, 101.5 0, 0 98.25
*   to ground (a, b) 250 600, 640 240, 300 500, 520 280, and between the tops 10, 12, 0, 0
* c_packet_ab = 200 x 603/(450 + 603) = 114.530 fF, c_packet_ba = 190 x 642/(430 + 642) = 113.787 fF
* C_int1 at 27 C is 1.5 fF x 51.64^2 + 40 aF x 206.56 = 4008.30 fF, the check piece 74.62 fF.
* hold - vg (mV) in cycles 0 to 6: 1, 1.01, -1.84, -4.7, 9, 22.9, 19.15 at 1.2 V, with slopes
* 0, 0.05, 0, -0.1, 0, 0.2, 0 mV/V, so over 0.24 V q_offset moves by -0.012 mV, q_dvbe by
* 0.018 mV and q_vbe by 0.036 mV of C_int1.
* q_offset = -0.01 mV = -0.040083 fC, q_dvbe_ab 2.85 mV = 11.4236 fC, q_dvbe_ba 2.86 mV = 11.4637 fC,
* q_vbe_a 13.7 mV = 54.9137 fC, q_vbe_b 13.9 mV = 55.7153 fC
* Held tops: 0.52/0.62 V (A long), 0.5226/0.6196 V (B long), VBE 0.55 V (A) and 0.545 V (B).
* ideal_dvbe: joined (450 x 0.52 + 603 x 0.62)/1053 = 0.577265 V, so 200 x 0.0572650 + 3 x (-0.0427350)
* = 11.3248 fC for A long and 10.9595 fC for B long, 11.1422 fC in the mean
* ideal_vbe = (101.5 x 0.55 + 98.25 x 0.545)/2 = 54.6856 fC
* Joined tops differ by 0.1 mV (A long) and 0.3 mV (B long). The check reads 15.0311 fC against
* 14.924 fC, and (15.0311 + 0.0401)/14.924 - 1 = 0.986%.
* expect c_packet_ab_ff 114.530 0.01
* expect c_packet_ba_ff 113.787 0.01
* expect c_unit_a_ff 101.5 0.01
* expect c_unit_b_ff 98.25 0.01
* expect q_offset_fc -0.040083 0.00001
* expect q_dvbe_ab_fc 11.4236 0.0001
* expect q_dvbe_ba_fc 11.4637 0.0001
* expect q_dvbe_fc 11.4437 0.0001
* expect q_vbe_a_fc 54.9137 0.0005
* expect q_vbe_b_fc 55.7153 0.0005
* expect q_vbe_fc 55.3145 0.0005
* expect ideal_dvbe_fc 11.1422 0.0005
* expect ideal_vbe_fc 54.6856 0.002
* expect dvbe_loss_pct -3.06584 0.005
* expect vbe_loss_pct -1.07668 0.005
* expect join_gap_mv 0.3 0.00001
* expect dq_offset_fc -0.0480996 0.00001
* expect dq_dvbe_fc 0.0721493 0.0002
* expect dq_vbe_fc 0.144299 0.0002
* expect check_error_pct 0.986304 0.001

.param vdd=1.2 check_step=0.2
.param joined_a_ab=0.5801 joined_b_ab=0.58 joined_a_ba=0.5805 joined_b_ba=0.5808
.control
let own_run_end = 24.05e-6
.endc
.include packet_stand_in.inc

.end
