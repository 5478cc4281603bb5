* packet stand-in

vsupply vdd 0 {vdd}
btemperature temperature 0 v=temper
vcap_area cap_area 0 1.5

* capacitances of the tops in fF, one set a state
.param c_ga={state == 1 ? 200 : state == 2 ? 2 : state == 3 ? 101.5 : 0}
.param c_gb={state == 1 ? 3 : state == 2 ? 190 : state == 3 ? 0 : 98.25}
.param c_a0={state == 1 ? 250 : state == 2 ? 640 : state == 3 ? 300 : 520}
.param c_b0={state == 1 ? 600 : state == 2 ? 240 : state == 3 ? 500 : 280}
.param c_ab={state == 1 ? 10 : state == 2 ? 12 : 0}
.param state=1
.subckt caps_stand_in vg
ca0 top_a 0 {c_a0*1f}
cb0 top_b 0 {c_b0*1f}
cga top_a vg {c_ga*1f}
cgb top_b vg {c_gb*1f}
cab top_a top_b {c_ab*1f}
ra top_a 0 1g
rb top_b 0 1g
.ends caps_stand_in
xcaps caps_vg caps_stand_in
vcaps_vg caps_vg 0 0
icaps_a 0 xcaps.top_a dc 0 ac 0
icaps_b 0 xcaps.top_b dc 0 ac 0

* C_int1 and VG at clock 0.3 of cycles 0 to 6: hold - vg of cycle k is the deck's d_k mV plus
* slope_k mV/V from 1.2 V, and both sit elsewhere on other levels
.param d0=1.0 d1=1.01 d2=-1.84 d3=-4.7 d4=9.0 d5=22.9 d6=19.15
.param slope0=0 slope1=0.05 slope2=0 slope3=-0.1 slope4=0 slope5=0.2 slope6=0
.subckt integrator_stand_in
vhold hold 0 pwl(0 0.3 10n 0.3 11n {0.45 + 0.001*(d0 + slope0*(vdd - 1.2))} 50n {0.45 + 0.001*(d0 + slope0*(vdd - 1.2))} 51n 0.3
+ 4010n 0.3 4011n {0.451 + 0.001*(d1 + slope1*(vdd - 1.2))} 4050n {0.451 + 0.001*(d1 + slope1*(vdd - 1.2))} 4051n 0.3
+ 8010n 0.3 8011n {0.452 + 0.001*(d2 + slope2*(vdd - 1.2))} 8050n {0.452 + 0.001*(d2 + slope2*(vdd - 1.2))} 8051n 0.3
+ 12010n 0.3 12011n {0.453 + 0.001*(d3 + slope3*(vdd - 1.2))} 12050n {0.453 + 0.001*(d3 + slope3*(vdd - 1.2))} 12051n 0.3
+ 16010n 0.3 16011n {0.454 + 0.001*(d4 + slope4*(vdd - 1.2))} 16050n {0.454 + 0.001*(d4 + slope4*(vdd - 1.2))} 16051n 0.3
+ 20010n 0.3 20011n {0.455 + 0.001*(d5 + slope5*(vdd - 1.2))} 20050n {0.455 + 0.001*(d5 + slope5*(vdd - 1.2))} 20051n 0.3
+ 24010n 0.3 24011n {0.456 + 0.001*(d6 + slope6*(vdd - 1.2))} 24050n {0.456 + 0.001*(d6 + slope6*(vdd - 1.2))} 24051n 0.3)
.ends integrator_stand_in
xintegrator1 integrator_stand_in
vvg vg 0 pwl(0 0.2 10n 0.2 11n 0.45 50n 0.45 51n 0.2 4010n 0.2 4011n 0.451 4050n 0.451 4051n 0.2
+ 8010n 0.2 8011n 0.452 8050n 0.452 8051n 0.2 12010n 0.2 12011n 0.453 12050n 0.453 12051n 0.2
+ 16010n 0.2 16011n 0.454 16050n 0.454 16051n 0.2 20010n 0.2 20011n 0.455 20050n 0.455 20051n 0.2
+ 24010n 0.2 24011n 0.456 24050n 0.456 24051n 0.2)

* tops held at 34.45 of cycles 1 to 4, and joined at 40.45 of cycles 1 and 2
.subckt tops_stand_in
vtop_a top_a 0 pwl(0 0.7 7420n 0.7 7421n 0.52 7470n 0.52 7471n 0.7 8020n 0.7 8021n {joined_a_ab}
+ 8070n {joined_a_ab} 8071n 0.7 11420n 0.7 11421n 0.6196 11470n 0.6196 11471n 0.7 12020n 0.7
+ 12021n {joined_a_ba} 12070n {joined_a_ba} 12071n 0.7 15420n 0.7 15421n 0.55 15470n 0.55 15471n 0.7)
vtop_b top_b 0 pwl(0 0.4 7420n 0.4 7421n 0.62 7470n 0.62 7471n 0.4 8020n 0.4 8021n {joined_b_ab}
+ 8070n {joined_b_ab} 8071n 0.4 11420n 0.4 11421n 0.5226 11470n 0.5226 11471n 0.4 12020n 0.4
+ 12021n {joined_b_ba} 12070n {joined_b_ba} 12071n 0.4 19420n 0.4 19421n 0.545 19470n 0.545 19471n 0.4)
.ends tops_stand_in
xfrontend tops_stand_in

* method check: 0.2 V step at 23.55 us
vcheck check_source 0 pwl(0 0 23550n 0 23551n {check_step})

.control
* capacitance runs, as in the testbench
foreach state 1 2 3 4
  alterparam state = $state
  reset
  set tops = ( a b )
  if $state eq 3
    set tops = a
  end
  if $state eq 4
    set tops = b
  end
  foreach top $tops
    alter icaps_a ac = 0
    alter icaps_b ac = 0
    alter icaps_$top ac = 1u
    ac lin 1 1meg 1meg
    set caps_plot = "$curplot"
    setplot const
    let caps_top_a_$state$top = {$caps_plot}.v(xcaps.top_a)
    let caps_top_b_$state$top = {$caps_plot}.v(xcaps.top_b)
    let caps_vg_$state$top = {$caps_plot}.i(vcaps_vg)
  end
end
save v(xintegrator1.hold) v(vg) v(xfrontend.top_a) v(xfrontend.top_b) v(vdd) v(check_source)
+ v(temperature) v(cap_area)

* charge runs, the own supply first, as in the testbench
let own_vdd = -1
foreach supply 0 1.08 1.32
  let skip = 0
  if $supply > 0
    if abs(own_vdd - $supply) < 1e-3
      let skip = 1
    end
  end
  if skip = 0
    if $supply > 0
      alterparam vdd = $supply
      reset
      tran 20n 20.05u
      set runs = ( $runs $curplot )
    else
      tran 20n $&own_run_end
      let own_vdd = v(vdd)[0]
      set runs = $curplot
    end
  end
end

.include ../../benches/measure/packet.inc
.endc
