// himtherm back-end testbench
`timescale 1ns / 1ps

`include "himtherm_backend_constants.svh"

module backend_tb;

  localparam int     N_CONV   = 2500;
  localparam longint SLOPE    = `HIMTHERM_SLOPE;
  localparam longint OFFSET   = `HIMTHERM_OFFSET;
  localparam real    PERIOD   = 100.0;
  localparam int     CLOCKS   = 40;
  localparam int     MAX_SHOW = 20;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic [21:0]        code = '0;
  logic               done = 1'b0;
  logic signed [11:0] trim = '0;
  logic signed [19:0] temperature;
  logic               temperature_done;

  himtherm_backend #(.N_CONV(N_CONV)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int worst_clocks = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= MAX_SHOW)
      $display("FAIL at %0.1f ns: %s", $realtime, message);
    else if (failures == MAX_SHOW + 1)
      $display("(further failures are counted, not printed)");
  endtask

  // Run one conversion result through the back-end
  // done rises with a new code and stays high for a cycle of 40 clocks, then stays low for a
  // shortened cycle. trim settles in the low part, as a static pin would.
  task automatic convert(input int index, input int new_code, input int new_trim,
                         input int expected);
    int clocks_to_result;
    logic signed [19:0] held;

    repeat (CLOCKS / 2) @(posedge clk);
    trim <= 12'(new_trim);
    repeat (CLOCKS / 2) @(posedge clk);
    code <= 22'(new_code);
    done <= 1'b1;

    // Wait for the result within the cycle in which done is high
    clocks_to_result = 0;
    @(posedge clk);
    #1;
    if (temperature_done !== 1'b0)
      fail($sformatf("vector %0d: temperature_done still high after the start", index));

    // Change code and trim once the start has taken them, which must not reach the result
    code = ~22'(new_code);
    trim = ~12'(new_trim);
    while (temperature_done !== 1'b1 && clocks_to_result < CLOCKS) begin
      @(posedge clk);
      #1;
      clocks_to_result++;
    end
    if (temperature_done !== 1'b1)
      fail($sformatf("vector %0d: no result within %0d clocks", index, CLOCKS));
    else if (temperature !== 20'(expected))
      fail($sformatf("vector %0d: code %0d trim %0d gives %0d, expected %0d", index, new_code,
                     new_trim, temperature, expected));
    if (clocks_to_result > worst_clocks)
      worst_clocks = clocks_to_result;

    // Check that the result holds while done stays high and after it falls
    held = temperature;
    repeat (CLOCKS - 1 - clocks_to_result) @(posedge clk);
    done <= 1'b0;
    repeat (CLOCKS / 2) @(posedge clk);
    #1;
    if (temperature !== held || temperature_done !== 1'b1)
      fail($sformatf("vector %0d: result not held (%0d, done %b)", index, temperature,
                     temperature_done));
  endtask

  initial begin
    string path;
    int    file;
    int    vectors;
    int    file_slope, file_offset, file_n_conv;
    int    new_code, new_trim, expected;
    reg [8*400-1:0] line;

    $display("himtherm back-end testbench");
    if (!$value$plusargs("vectors=%s", path))
      path = "tests/cases/backend_vectors.txt";
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);

    // Read the title and the constants the vectors were made with
    if ($fgets(line, file) == 0)
      $fatal(1, "%s is empty", path);
    if ($fgets(line, file) == 0 ||
        $sscanf(line, "# slope %d offset %d n_conv %d", file_slope, file_offset, file_n_conv) != 3)
      $fatal(1, "%s has no constants line", path);
    if (file_slope != SLOPE || file_offset != OFFSET || file_n_conv != N_CONV)
      $fatal(1, "%s was made for slope %0d offset %0d n_conv %0d, not %0d %0d %0d; rerun tests/make_backend_vectors.py",
             path, file_slope, file_offset, file_n_conv, SLOPE, OFFSET, N_CONV);
    $display("  constants: slope %0d, offset %0d, n_conv %0d", SLOPE, OFFSET, N_CONV);

    // Check the reset state
    #(PERIOD * 3.25);
    if (temperature !== '0 || temperature_done !== 1'b0)
      fail($sformatf("in reset: temperature %b, temperature_done %b", temperature,
                     temperature_done));
    rst_n = 1'b1;

    // Apply every vector
    vectors = 0;
    while (!$feof(file)) begin
      int fields;
      fields = $fscanf(file, "%d %d %d\n", new_code, new_trim, expected);
      if (fields == 3) begin
        convert(vectors, new_code, new_trim, expected);
        vectors++;
        if (vectors % 50 == 0)
          $display("  %0d vectors, %0d failures", vectors, failures);
      end else if (fields != -1) begin
        $fatal(1, "%s: unreadable line after vector %0d", path, vectors);
      end
    end
    $fclose(file);
    if (vectors == 0)
      $fatal(1, "%s holds no vectors", path);

    // Check that reset clears a held result
    rst_n = 1'b0;
    #1;
    if (temperature !== '0 || temperature_done !== 1'b0)
      fail($sformatf("after reset: temperature %0d, temperature_done %b", temperature,
                     temperature_done));

    $display("%0d vectors, result at most %0d clocks after done rose", vectors, worst_clocks + 1);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
