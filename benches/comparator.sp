* comparator testbench

* supply and reference
vsupply vdd 0 {vdd}
vreference reference_source 0 0.28
rreference reference_source reference 10k
creference reference 0 40p

* sum input, a slow ramp up and back through 10 kohm onto Cb1
vramp ramp 0 pwl(0 0.265 30u 0.295 60u 0.265)
rsum ramp sum 10k
xcb1 sum 0 cap_cmim w=8.1u l=8.1u

* strobe, 50 ns every 400 ns through the converter's driver
vstrobe strobe_source 0 pulse(0 {vdd} 350n 0.2n 0.2n 49.8n 400n)
rstrobe strobe_source strobe_in 100
xstrobe strobe strobe_in vdd 0 sg13g2_buf_1

* device under test
xcomparator vdd 0 reference sum strobe bs comparator

.control
tran 10n 60u
.include $ROOT/benches/measure/comparator.inc
.endc

.end
