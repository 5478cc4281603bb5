// himtherm controller for d_cosim

module himtherm_cosim #(
  parameter N_CONV = 2500,
  parameter N_PARK = 32
) (
  input  [2:0]  in_vec,
  output [13:0] out_high,
  output [31:0] out_low
);

  wire [21:0] code;
  wire        done, strobe, add, autozero, integrate, reset1, sample, release_plate;
  wire        transfer2, sample2, reset2, precharge_a, precharge_b, discharge_a, discharge_b;
  wire        extend_a, extend_b, join_tops, ground_a, ground_b;
  wire        vg_unit_a, vg_unit_b, vg_rest_a, vg_rest_b;

  himtherm_controller #(.N_CONV(N_CONV), .N_PARK(N_PARK)) controller (
    .clk(in_vec[2]),
    .rst_n(in_vec[1]),
    .bs(in_vec[0]),
    .code(code),
    .done(done),
    .strobe(strobe),
    .add(add),
    .autozero(autozero),
    .integrate(integrate),
    .reset1(reset1),
    .sample(sample),
    .release_plate(release_plate),
    .transfer2(transfer2),
    .sample2(sample2),
    .reset2(reset2),
    .precharge_a(precharge_a),
    .precharge_b(precharge_b),
    .discharge_a(discharge_a),
    .discharge_b(discharge_b),
    .extend_a(extend_a),
    .extend_b(extend_b),
    .join_tops(join_tops),
    .ground_a(ground_a),
    .ground_b(ground_b),
    .vg_unit_a(vg_unit_a),
    .vg_unit_b(vg_unit_b),
    .vg_rest_a(vg_rest_a),
    .vg_rest_b(vg_rest_b)
  );

  // Pack the outputs, code first
  // d_cosim starts every output at 0 for the operating point, before the model has run. The
  // outputs that are high in reset are therefore sent inverted, and the netlist inverts them
  // back (~ on the node), so the operating point sees the parked analog.
  // The vector is split in two ports because the d_cosim shim masks each bit with a 32-bit
  // int, which misreads bits 32 and up of a wider port. Verilator lists the 14-bit port ahead
  // of the 32-bit one, so the instance's 46 nodes keep the order of out_vec.
  wire [45:0] out_vec;

  assign out_vec = {code, done, strobe, add, ~autozero, integrate, ~reset1, sample, ~release_plate,
                    transfer2, ~sample2, ~reset2, precharge_a, precharge_b, ~discharge_a, ~discharge_b,
                    ~extend_a, ~extend_b, join_tops, ~ground_a, ~ground_b,
                    vg_unit_a, vg_unit_b, vg_rest_a, vg_rest_b};
  assign out_high = out_vec[45:32];
  assign out_low  = out_vec[31:0];

endmodule
