// himtherm logic top

module himtherm_digital #(
  parameter int N_CONV = 2500,
  parameter int N_PARK = 32
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               bs,
  input  logic signed [11:0] trim,
  output logic [21:0]        code,
  output logic               done,
  output logic               strobe,
  output logic               add,
  output logic               autozero,
  output logic               integrate,
  output logic               reset1,
  output logic               sample,
  output logic               release_plate,
  output logic               transfer2,
  output logic               sample2,
  output logic               reset2,
  output logic               precharge_a,
  output logic               precharge_b,
  output logic               discharge_a,
  output logic               discharge_b,
  output logic               extend_a,
  output logic               extend_b,
  output logic               join_tops,
  output logic               ground_a,
  output logic               ground_b,
  output logic               vg_unit_a,
  output logic               vg_unit_b,
  output logic               vg_rest_a,
  output logic               vg_rest_b,
  output logic signed [19:0] temperature,
  output logic               temperature_done
);

  himtherm_controller #(.N_CONV(N_CONV), .N_PARK(N_PARK)) controller (.*);

  himtherm_backend #(.N_CONV(N_CONV)) backend (.*);

endmodule
