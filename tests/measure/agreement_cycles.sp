integrator 1 readings, six known cycles

* integrate opens at 4.5 us and every 4 us after, so cycle 0 starts at 1.0001 us, the tops are
* read at 4.9401 us + 4n us and the packet switches at 4.7001 us + 4n us. Around the packet times
* hold and vcm sit on other levels (0.5 and 0.65 V).
* hold against vcm: +12.5, -3.25, -20, +7.75, -1.5, +30 mV
* packets: join, ground_a, ground_b, join, ground_b, join
* expect int1_mv_0 12.5 0.0001
* expect int1_mv_1 -3.25 0.0001
* expect int1_mv_2 -20.0 0.0001
* expect int1_mv_3 7.75 0.0001
* expect int1_mv_4 -1.5 0.0001
* expect int1_mv_5 30.0 0.0001
* expect bit_0 0 0
* expect bit_1 1 0
* expect bit_2 1 0
* expect bit_3 0 0
* expect bit_4 1 0
* expect bit_5 0 0

vsupply vdd 0 1.2

.subckt integrator_stand_in
vhold hold 0 pwl(0n 0.55 4660n 0.55 4661n 0.5 4740n 0.5 4741n 0.55 4900n 0.55 4901n 0.6125 4980n 0.6125
+ 4981n 0.55 8660n 0.55 8661n 0.5 8740n 0.5 8741n 0.55 8900n 0.55 8901n 0.59675
+ 8980n 0.59675 8981n 0.55 12660n 0.55 12661n 0.5 12740n 0.5 12741n 0.55 12900n 0.55
+ 12901n 0.58 12980n 0.58 12981n 0.55 16660n 0.55 16661n 0.5 16740n 0.5 16741n 0.55
+ 16900n 0.55 16901n 0.60775 16980n 0.60775 16981n 0.55 20660n 0.55 20661n 0.5 20740n 0.5
+ 20741n 0.55 20900n 0.55 20901n 0.5985 20980n 0.5985 20981n 0.55 24660n 0.55 24661n 0.5
+ 24740n 0.5 24741n 0.55 24900n 0.55 24901n 0.63 24980n 0.63 24981n 0.55)
.ends integrator_stand_in

.subckt converter_stand_in
xintegrator1 integrator_stand_in
vintegrate integrate 0 pulse(0 1.2 4.5u 0.2n 0.2n 499.8n 4u)
vvcm vcm 0 pwl(0n 0.6 4660n 0.6 4661n 0.65 4740n 0.65 4741n 0.6 8660n 0.6 8661n 0.65 8740n 0.65
+ 8741n 0.6 12660n 0.6 12661n 0.65 12740n 0.65 12741n 0.6 16660n 0.6 16661n 0.65
+ 16740n 0.65 16741n 0.6 20660n 0.6 20661n 0.65 20740n 0.65 20741n 0.6 24660n 0.6
+ 24661n 0.65 24740n 0.65 24741n 0.6)
vjoin join_in 0 pwl(0n 0 4660n 0 4661n 1.2 4740n 1.2 4741n 0 16660n 0 16661n 1.2 16740n 1.2 16741n 0
+ 24660n 0 24661n 1.2 24740n 1.2 24741n 0)
vground_a ground_a_in 0 pwl(0n 0 8660n 0 8661n 1.2 8740n 1.2 8741n 0)
vground_b ground_b_in 0 pwl(0n 0 12660n 0 12661n 1.2 12740n 1.2 12741n 0 20660n 0 20661n 1.2 20740n 1.2 20741n 0)
.ends converter_stand_in
xdut converter_stand_in

.control
let period = 100e-9
let cycle = 40*period
let cycles = 6
tran 10n 26u
.include ../../benches/measure/agreement.inc
.endc

.end
