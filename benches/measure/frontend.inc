* front-end measurement

* mark every measure so that a failed one is caught
let missing = -1e30
let short_1 = missing
let long_1 = missing
let short_2 = missing
let long_2 = missing
let drift_a_start = missing
let drift_a_end = missing
let drift_b_start = missing
let drift_b_end = missing
let temperature_c = missing
let cap_area_ff = missing
let precharged = missing
let before_short = missing

* held tops at 34.45
* Taken before autozero lets VG float at 34.5: its charge injection would move the long top.
meas tran long_1 find v(xfrontend.top_a) at=7445n
meas tran short_1 find v(xfrontend.top_b) at=7445n
meas tran long_2 find v(xfrontend.top_b) at=11445n
meas tran short_2 find v(xfrontend.top_a) at=11445n
meas tran temperature_c find v(temperature) at=1n
meas tran cap_area_ff find v(cap_area) at=1n

* short top of cycle 1 from clock 32.5 to 33.0
* An off join must not drain the precharged short top into the discharging long one.
meas tran precharged find v(xfrontend.top_b) at=7255n
meas tran before_short find v(xfrontend.top_b) at=7295n

* leakage drift from 5 to 25 us after the last window
meas tran drift_a_start find v(xfrontend.top_a) at=20400n
meas tran drift_a_end find v(xfrontend.top_a) at=40400n
meas tran drift_b_start find v(xfrontend.top_b) at=20400n
meas tran drift_b_end find v(xfrontend.top_b) at=40400n

* check the measures
let failed = 0
foreach name short_1 long_1 short_2 long_2 drift_a_start drift_a_end drift_b_start drift_b_end
+ temperature_c cap_area_ff precharged before_short
  if $name = missing
    echo "error: measure $name failed"
    let failed = 1
  end
end

if failed = 0
  * error against (kT/q) ln 32
  let ideal = 8.617333e-5 * (temperature_c + 273.15) * ln(32)
  let dvbe_ab = short_1 - long_1
  let dvbe_ba = short_2 - long_2
  let dvbe = (dvbe_ab + dvbe_ba) / 2
  let dvbe_error_pct = 100 * (dvbe / ideal - 1)
  let v_short = (short_1 + short_2) / 2
  let v_long = (long_1 + long_2) / 2
  let dvbe_ab_mv = 1000 * dvbe_ab
  let dvbe_ba_mv = 1000 * dvbe_ba

  * leakage from the drift of a top with 15 pieces, as current into the node
  * The extension floats in this hold. Device and wiring capacitance on the top, an estimated
  * 12 fF, is left out.
  let c_unit = 1e-15 * cap_area_ff * 6.615 * 6.615 + 40e-18 * 2 * (6.615 + 6.615)
  let c_top = 15 * c_unit
  let leakage_a_pa = 1e12 * c_top * (drift_a_end - drift_a_start) / 20e-6
  let leakage_b_pa = 1e12 * c_top * (drift_b_end - drift_b_start) / 20e-6

  echo "dvbe_ab_mv = $&dvbe_ab_mv"
  echo "dvbe_ba_mv = $&dvbe_ba_mv"
  echo "dvbe_error_pct = $&dvbe_error_pct"
  let short_sag_mv = 1000 * (precharged - before_short)
  echo "short_sag_mv = $&short_sag_mv"
  echo "precharge_v = $&precharged"
  echo "v_short = $&v_short"
  echo "v_long = $&v_long"
  echo "leakage_a_pa = $&leakage_a_pa"
  echo "leakage_b_pa = $&leakage_b_pa"
end
