conversion measurement, a code bit missing

* c7 has no source, so its level cannot be read.
* expect-fail code mu mu_error

vsupply vdd 0 1.1
valpha alpha_level 0 6.9

* supply current: 10 uA, with 30 uA from 100 to 162 us, and 100 uA outside the window
isupply vdd 0 pwl(0 100u 9.9u 100u 9.901u 10u 100u 10u 100.001u 30u 162u 30u 162.001u 10u 258.1u 10u
+ 258.101u 100u)

* tops held at clock 34.45, A long in even cycles
.subckt tops_stand_in
vbase_a base_a 0 0.3
veven_a odd_a base_a pulse(0 0.2 5.4u 1n 1n 90n 8u)
vodd_a top_a odd_a pulse(0 0.305 9.4u 1n 1n 90n 8u)
vbase_b base_b 0 0.3
veven_b odd_b base_b pulse(0 0.3 5.4u 1n 1n 90n 8u)
vodd_b top_b odd_b pulse(0 0.21 9.4u 1n 1n 90n 8u)
.ends tops_stand_in

.subckt converter_stand_in
xfrontend tops_stand_in
vintegrate integrate 0 pulse(0 1.1 5.5u 0.2n 0.2n 499.8n 4u)
vextend_a extend_a 0 pulse(0 0.967 2.5u 1n 1n 3.9u 8u)
.ends converter_stand_in
xdut converter_stand_in

* code 1102 once done is asserted, with c0 high before
vdone done_level 0 pwl(0 0 259u 0 259.001u 1)
vc0 c0 0 pwl(0 1 259u 1 259.001u 0)
vc1 c1 0 pwl(0 0 259u 0 259.001u 1)
vc2 c2 0 pwl(0 0 259u 0 259.001u 1)
vc3 c3 0 pwl(0 0 259u 0 259.001u 1)
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 pwl(0 0 259u 0 259.001u 1)
vc8 c8 0 0
vc9 c9 0 0
vc10 c10 0 pwl(0 0 259u 0 259.001u 1)
vc11 c11 0 0
vc12 c12 0 0
vc13 c13 0 0
vc14 c14 0 0
vc15 c15 0 0
vc16 c16 0 0
vc17 c17 0 0
vc18 c18 0 0
vc19 c19 0 0
vc20 c20 0 0
vc21 c21 0 0

.control
let period = 100e-9
let cycle = 40*period
let cycles = 64
tran 10n 261u
.include ../../benches/measure/conversion.inc
.endc

.end
