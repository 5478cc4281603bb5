// himtherm logic top around the model
`timescale 1ns / 1ps

module digital_tb;

  localparam int     N_CONV  = 2500;
  localparam longint N_SUM   = longint'(N_CONV) * (longint'(N_CONV) + 1) / 2;
  localparam real    PERIOD  = 100.0;
  localparam int     RESULTS = 4;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  real                temperature_c = -20.0;
  real                vdd_v = 1.2;
  logic signed [11:0] trim = 12'sd0;
  logic               bs;

  logic [21:0]        model_code;
  logic               model_done;
  logic signed [19:0] model_temperature;
  logic               model_temperature_done;

  logic [21:0]        code;
  logic               done;
  logic signed [19:0] temperature;
  logic               temperature_done;
  logic strobe, add, autozero, integrate, reset1, sample, release_plate, transfer2, sample2;
  logic reset2, precharge_a, precharge_b, discharge_a, discharge_b, extend_a, extend_b;
  logic join_tops, ground_a, ground_b, vg_unit_a, vg_unit_b, vg_rest_a, vg_rest_b;

  int failures = 0;

  // The model makes the bitstream, and the logic top under test runs on it
  himtherm_model #(.N_CONV(N_CONV), .N_PARK(2)) model (
    .clk, .rst_n, .temperature_c, .vdd_v, .trim, .code(model_code), .done(model_done),
    .temperature(model_temperature), .temperature_done(model_temperature_done), .bs
  );

  himtherm_digital #(.N_CONV(N_CONV), .N_PARK(2)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20)
      $display("FAIL at %0t ns: %s", $time, message);
  endtask

  // Keep an own CoI² sum of the bits that the controller takes at clock 1.0 of each cycle
  // Cycle 0 of every conversion after the first has a strobe too, whose bit the controller forces
  // to 0, so it is skipped.
  longint sum1 = 0;
  longint sum2 = 0;
  logic   skip = 1'b0;

  always @(posedge strobe) begin
    @(posedge clk);
    if (skip) begin
      skip = 1'b0;
    end else begin
      sum1 = sum1 + longint'(bs);
      sum2 = sum2 + sum1;
    end
  end

  // Check each result against the sum, the model and the back-end's formula
  function automatic longint formula(input longint code_value, input longint trim_value);
    longint numerator;
    longint denominator;
    longint quotient;
    numerator   = longint'(`HIMTHERM_SLOPE) * code_value * 8192;
    denominator = N_SUM * 8192 + trim_value * code_value;
    quotient    = numerator / denominator;
    return quotient - longint'(`HIMTHERM_OFFSET);
  endfunction

  initial begin
    int waited;

    repeat (5) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    for (int result = 0; result < RESULTS; result++) begin
      @(posedge done);
      #1;
      if (longint'(code) != sum2)
        fail($sformatf("code %0d, the bitstream's CoI2 sum %0d", code, sum2));
      if (code != model_code)
        fail($sformatf("code %0d, the model's %0d", code, model_code));
      sum1 = 0;
      sum2 = 0;
      skip = 1'b1;

      // the back-end's result within 40 clocks, then held with temperature_done
      repeat (2) @(posedge clk);
      waited = 0;
      while (!temperature_done && waited < 40) begin
        @(posedge clk);
        waited++;
      end
      #1;
      if (!temperature_done)
        fail("no temperature_done within 40 clocks of done");
      else if (longint'(temperature) != formula(longint'(code), longint'(trim)))
        fail($sformatf("temperature %0d for code %0d and trim %0d, the formula gives %0d",
                       temperature, code, trim, formula(longint'(code), longint'(trim))));
      $display("digital_tb: result %0d at %0.1f degC, trim %0d: code %0d, temperature %0.3f degC",
               result, temperature_c, trim, code, real'(temperature) / 1024.0);

      // change the die temperature and the trim word for the next conversions
      temperature_c = (result < 1) ? -20.0 : 95.0;
      trim          = (result % 2 == 0) ? -12'sd300 : 12'sd0;
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
