* packet charge testbench

.include $ROOT/benches/packet_cycles.inc

* known charge for the method check
* A 7 um MIM piece on VG whose far plate steps by 0.2 V in the integrate window of cycle 5.
xcheck vg check cap_cmim w=7u l=7u
rcheck check_source check 1k
vcheck check_source 0 pwl(0 0 23550n 0 23551n 0.2)

* measurement copy of the front-end
* Only the AC runs use it, with DC gates in each packet state. They give the capacitance of each
* top and its transfer into VG as drawn and extracted, against which the packets are judged.
* The control section sets measure_copy to 0 before the transient runs, which then carry the
* circuit alone.
.param measure_copy=1
.if (measure_copy == 1)
vcaps_drv caps_drv 0 0.967
vcaps_pre caps_pre 0 0.899
vcaps_vdd caps_vdd 0 {vdd}
vcaps_vg caps_vg 0 0
vc_precharge_a c_precharge_a 0 0.967
vc_precharge_b c_precharge_b 0 0.967
vc_discharge_a c_discharge_a 0 0
vc_discharge_b c_discharge_b 0 0
vc_extend_a c_extend_a 0 0
vc_extend_b c_extend_b 0 0
vc_join c_join 0 0
vc_join_n c_join_n 0 0.967
vc_join_vdd c_join_vdd 0 0
vc_ground_a c_ground_a 0 0
vc_ground_b c_ground_b 0 0
vc_unit_a c_unit_a 0 0
vc_unit_a_n c_unit_a_n 0 0.967
vc_rest_a c_rest_a 0 0
vc_rest_a_n c_rest_a_n 0 0.967
vc_unit_b c_unit_b 0 0
vc_unit_b_n c_unit_b_n 0 0.967
vc_rest_b c_rest_b 0 0
vc_rest_b_n c_rest_b_n 0 0.967
xcaps caps_drv caps_pre 0 caps_vg c_precharge_a c_precharge_b c_discharge_a c_discharge_b
+ c_extend_a c_extend_b c_join c_join_n c_join_vdd caps_vdd c_ground_a c_ground_b
+ c_unit_a c_unit_a_n c_rest_a c_rest_a_n c_unit_b c_unit_b_n c_rest_b c_rest_b_n frontend
vcaps_top caps_top 0 0.55
rcaps_a caps_top xcaps.top_a 1g
rcaps_b caps_top xcaps.top_b 1g
icaps_a 0 xcaps.top_a dc 0 ac 0
icaps_b 0 xcaps.top_b dc 0 ac 0
.endif

* simulator temperature and the kit's MIM capacitance per um2, for the figures
btemperature temperature 0 v=temper
vcap_area cap_area 0 {cap_carea * 1e15}

.control
* capacitances of the tops as built, at 1 MHz and 1 uA
* Each ΔVBE state takes two runs, one for each top, and gives each top's capacitance to ground and
* its transfer capacitance into VG. Each VBE state takes one run, on its long top, with the
* other floating as in the packet.
* states 1 and 2 are ΔVBE with A and then B long, 3 and 4 VBE with A and then B long
foreach state 1 2 3 4
  let on_a = 0.967 * (($state eq 1) + ($state eq 3))
  let on_b = 0.967 - on_a
  let off_a = 0.967 - on_a
  let off_b = on_a
  let rest_a = on_a * ($state le 2)
  let rest_b = on_b * ($state le 2)
  let rest_off_a = 0.967 - rest_a
  let rest_off_b = 0.967 - rest_b
  alter vc_extend_a dc = $&on_a
  alter vc_extend_b dc = $&on_b
  alter vc_unit_a dc = $&on_a
  alter vc_unit_a_n dc = $&off_a
  alter vc_unit_b dc = $&on_b
  alter vc_unit_b_n dc = $&off_b
  alter vc_rest_a dc = $&rest_a
  alter vc_rest_a_n dc = $&rest_off_a
  alter vc_rest_b dc = $&rest_b
  alter vc_rest_b_n dc = $&rest_off_b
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

    * keep the tops' voltages and VG's current in the constant plot, where every plot sees them
    set caps_plot = "$curplot"
    setplot const
    let caps_top_a_$state$top = {$caps_plot}.v(xcaps.top_a)
    let caps_top_b_$state$top = {$caps_plot}.v(xcaps.top_b)
    let caps_vg_$state$top = {$caps_plot}.i(vcaps_vg)
  end
end
echo "packet: capacitance runs done"

* drop the measurement copy
alterparam measure_copy = 0
reset
save v(xintegrator1.hold) v(vg) v(xfrontend.top_a) v(xfrontend.top_b) v(vdd) v(check_source)
+ v(temperature) v(cap_area)

* run the corner's own supply first, then whichever of 1.08 and 1.32 V it is not
* Only the first run reaches cycle 5, which holds the method check.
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
      echo "packet: run at $supply V done"
    else
      tran 20n 24.05u
      let own_vdd = v(vdd)[0]
      set runs = $curplot
      echo "packet: run at the corner's own supply done"
    end
  end
end

* figures
.include $ROOT/benches/measure/packet.inc
.endc

.end
