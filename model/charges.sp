* himtherm model charge testbench

.include header.spice
.include cells.spice
.include $ROOT/benches/packet_cycles.inc

* simulator temperature and the kit's MIM capacitance per um2
btemperature temperature 0 v=temper
vcap_area cap_area 0 {cap_carea * 1e15}

.control
set num_threads=1
let missing = -1e30
save v(xintegrator1.hold) v(vg) v(xfrontend.top_a) v(xfrontend.top_b) v(vdd) v(temperature)
+ v(cap_area)

* run each supply of the list for five cycles
* Cycle 0 carries no packet, 1 and 2 ΔVBE packets with A and then B long, 3 and 4 VBE packets
* with A and then B long. C_int1 is read at clock 0.3 of cycles 0 to 5.
let runs = 0
foreach supply $SUPPLIES
  alterparam vdd = $supply
  reset
  tran 20n 20.05u

  * clear every measure, so that a failed one is caught
  foreach name supply_v temperature_c cap_area_ff long_ab short_ab long_ba short_ba long_a long_b
    let $name = missing
  end
  foreach k 0 1 2 3 4 5
    let hold_$k = missing
    let vg_$k = missing
  end

  meas tran supply_v find v(vdd) at=1n
  meas tran temperature_c find v(temperature) at=1n
  meas tran cap_area_ff find v(cap_area) at=1n
  foreach k 0 1 2 3 4 5
    let at = ($k * 4000 + 30) * 1e-9
    meas tran hold_$k find v(xintegrator1.hold) at=$&at
    meas tran vg_$k find v(vg) at=$&at
  end

  * held tops at 34.45
  meas tran long_ab find v(xfrontend.top_a) at=7445n
  meas tran short_ab find v(xfrontend.top_b) at=7445n
  meas tran long_ba find v(xfrontend.top_b) at=11445n
  meas tran short_ba find v(xfrontend.top_a) at=11445n
  meas tran long_a find v(xfrontend.top_a) at=15445n
  meas tran long_b find v(xfrontend.top_b) at=19445n

  foreach name supply_v temperature_c cap_area_ff hold_0 hold_1 hold_2 hold_3 hold_4 hold_5
  + vg_0 vg_1 vg_2 vg_3 vg_4 vg_5 long_ab short_ab long_ba short_ba long_a long_b
    if $name = missing
      echo "error: measure $name failed at supply $supply"
      quit 1
    end
  end

  * C_int1 from the kit's MIM card, area and perimeter with its temperature coefficients
  let dt = temperature_c - 27
  let tc = 1 + 3.6e-6 * dt + 2e-9 * dt * dt
  let c_int1_ff = tc * (cap_area_ff * 51.64 * 51.64 + 0.04 * 4 * 51.64)

  * charge of each cycle in fC, with the sign of a ΔVBE packet
  foreach k 0 1 2 3 4 5
    let charge_$k = c_int1_ff * (hold_$k - vg_$k)
  end
  let q_offset = charge_0 - charge_1
  let q_dvbe_ab = charge_1 - charge_2
  let q_dvbe_ba = charge_2 - charge_3
  let q_vbe_a = charge_4 - charge_3
  let q_vbe_b = charge_5 - charge_4

  * ota1's gain from x1 against VG over the two ΔVBE packets
  let gain = -(hold_3 - hold_1) / (vg_3 - vg_1)

  let dvbe_ab_mv = 1000 * (short_ab - long_ab)
  let dvbe_ba_mv = 1000 * (short_ba - long_ba)
  echo "charges temp=$&temperature_c vdd=$&supply_v c_int1_ff=$&c_int1_ff q_offset=$&q_offset q_dvbe_ab=$&q_dvbe_ab q_dvbe_ba=$&q_dvbe_ba q_vbe_a=$&q_vbe_a q_vbe_b=$&q_vbe_b gain=$&gain dvbe_ab_mv=$&dvbe_ab_mv dvbe_ba_mv=$&dvbe_ba_mv v_long_a=$&long_a v_long_b=$&long_b"
  let runs = runs + 1
end
echo "runs = $&runs"
.endc

.end
