// himtherm logic reset testbench
`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD   = 100.0;
  localparam int  MAX_SHOW = 20;
  localparam int  OUTPUTS  = 67;

  // Name the packed fields
  localparam int DONE             = 24;
  localparam int TEMPERATURE_DONE = 0;

  logic               clk = 1'b0;
  logic               clock_on = 1'b0;
  logic               rst_n = 1'b1;
  logic               bs = 1'bx;
  logic signed [11:0] trim = -12'sd700;

  // Build a short and a full instance
  // The short one parks for 2 cycles and converts in 4, so its back-end divides early.
  for (genvar i = 0; i < 2; i++) begin : dut
    logic [21:0]        code;
    logic signed [19:0] temperature;
    logic done, strobe, add, autozero, integrate, reset1, sample, release_plate, transfer2;
    logic sample2, reset2, precharge_a, precharge_b, discharge_a, discharge_b, extend_a;
    logic extend_b, join_tops, ground_a, ground_b, vg_unit_a, vg_unit_b, vg_rest_a, vg_rest_b;
    logic temperature_done;
    logic [OUTPUTS-1:0] packed_outputs;

    himtherm_digital #(.N_CONV(i == 0 ? 4 : 2500), .N_PARK(i == 0 ? 2 : 32)) digital (.*);

    assign packed_outputs = {temperature, code, done, strobe, add, autozero, integrate, reset1,
                             sample, release_plate, transfer2, sample2, reset2, precharge_a,
                             precharge_b, discharge_a, discharge_b, extend_a, extend_b,
                             join_tops, ground_a, ground_b, vg_unit_a, vg_unit_b, vg_rest_a,
                             vg_rest_b, temperature_done};
  end

  wire [OUTPUTS-1:0] out_short = dut[0].packed_outputs;
  wire [OUTPUTS-1:0] out_full  = dut[1].packed_outputs;

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  int failures = 0;
  int samples = 0;
  int results = 0;
  bit armed = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= MAX_SHOW)
      $display("FAIL at %0.1f ns: %s", $realtime, message);
    else if (failures == MAX_SHOW + 1)
      $display("(further failures are counted, not printed)");
  endtask

  // Check both instances for X or Z
  task automatic sample_outputs(input string when);
    samples++;
    if (^out_short === 1'bx)
      fail($sformatf("%s: short instance outputs %b", when, out_short));
    if (^out_full === 1'bx)
      fail($sformatf("%s: full instance outputs %b", when, out_full));
  endtask

  // Check the cleared results in reset
  task automatic check_cleared(input string when);
    if (out_short[OUTPUTS-1:DONE] !== '0 || out_short[TEMPERATURE_DONE] !== 1'b0 ||
        out_full[OUTPUTS-1:DONE] !== '0 || out_full[TEMPERATURE_DONE] !== 1'b0)
      fail($sformatf("%s: temperature, code, done or temperature_done not cleared", when));
  endtask

  // Sample 1 ns after every clock and reset edge once reset has been asserted
  always @(posedge clk or negedge clk or rst_n) begin
    if (armed) begin
      #1;
      sample_outputs(rst_n === 1'b1 ? "clock edge" : "clock edge in reset");
    end
  end

  // Count the back-end results of the short instance
  always @(posedge out_short[TEMPERATURE_DONE]) if (armed) results++;

  // Drive a new decision on every falling edge once bs is known
  bit bits_on = 0;
  int seed = 4711;

  always @(negedge clk) if (bits_on) bs <= 1'($random(seed));

  initial begin
    $display("himtherm logic reset testbench");

    // Assert reset with the clock stopped
    #(10);
    rst_n = 1'b0;
    armed = 1;
    #(1);
    $display("reset asserted with the clock stopped");
    sample_outputs("1 ns after reset");
    check_cleared("clock stopped");
    #(500);
    sample_outputs("500 ns into reset");

    // Run the clock in reset, then release between edges
    clock_on = 1'b1;
    repeat (20) @(posedge clk);
    $display("clock running in reset, released between edges");
    check_cleared("clock running");
    #(PERIOD / 4);
    rst_n = 1'b1;

    // Leave bs unknown through most of the short park
    repeat (60) @(posedge clk);
    bits_on = 1;
    repeat (540) @(posedge clk);
    $display("  %0d back-end results from the short instance", results);
    if (results == 0)
      fail("the short instance gave no back-end result");

    // Stop the clock high in a division, then assert and release reset before restarting it
    @(posedge out_short[DONE]);
    repeat (20) @(posedge clk);
    #(PERIOD / 4);
    clock_on = 1'b0;
    #(PERIOD);
    $display("reset asserted and released with the clock stopped, in a division");
    rst_n = 1'b0;
    #(1);
    check_cleared("clock stopped in a division");
    bits_on = 0;
    bs = 1'bx;
    #(300);
    rst_n = 1'b1;
    #(300);
    sample_outputs("released with the clock stopped");

    // Run the full instance through its park and first cycles
    clock_on = 1'b1;
    results = 0;
    repeat (60) @(posedge clk);
    bits_on = 1;
    repeat (1500) @(posedge clk);
    $display("  %0d back-end results from the short instance after the restart", results);
    if (results == 0)
      fail("the short instance gave no back-end result after the restart");

    $display("%0d samples of %0d output bits on two instances", samples, OUTPUTS);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
