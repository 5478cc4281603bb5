// himtherm model testbench
`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD = 100.0;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  real                temperature_c = 25.0;
  real                vdd_v = 1.2;
  logic signed [11:0] trim = '0;
  logic [21:0]        code;
  logic               done;
  logic signed [19:0] temperature;
  logic               temperature_done;
  logic               bs;

  himtherm_model #(.N_PARK(1)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Run one whole conversion at the present inputs
  // The conversion under way when the inputs change is dropped, and the next one is read once
  // the back-end has had a cycle for its division.
  task automatic convert(output int code_read, output int temperature_read);
    @(posedge done);
    @(posedge done);
    repeat (40) @(posedge clk);
    code_read        = int'(code);
    temperature_read = int'(temperature);
  endtask

  function automatic real distance(input int reading, input real target_c);
    real error_c;
    error_c = real'(reading) / 1024.0 - target_c;
    return error_c < 0.0 ? -error_c : error_c;
  endfunction

  // Search the trim word as a production test would, one conversion a step
  // A larger trim word lowers the reading, so each step keeps the half that holds the target.
  task automatic trim_search(input real target_c, input real supply);
    int   code_read;
    int   temperature_read;
    int   low;
    int   high;
    int   middle;

    temperature_c = target_c;
    vdd_v         = supply;
    low           = -2048;
    high          = 2047;
    while (high > low) begin
      middle = (low + high) >>> 1;
      trim   = 12'(middle);
      convert(code_read, temperature_read);
      $display("trim_step trim=%0d code=%0d temperature=%0d", middle, code_read, temperature_read);
      if (real'(temperature_read) / 1024.0 > target_c)
        low = middle + 1;
      else
        high = middle;
    end

    // take the nearer of the last two words
    trim = 12'(low);
    convert(code_read, temperature_read);
    if (low > -2048) begin
      int other;
      trim = 12'(low - 1);
      convert(code_read, other);
      if (distance(other, target_c) < distance(temperature_read, target_c))
        low = low - 1;
    end
    trim = 12'(low);
    $display("trim = %0d", low);
  endtask

  initial begin
    string plan_path;
    string step;
    int    plan;
    int    count;
    int    repeats;
    int    code_read;
    int    temperature_read;
    real   step_temp;
    real   step_vdd;

    if (!$value$plusargs("plan=%s", plan_path))
      $fatal(1, "model_tb: no +plan=FILE");
    plan = $fopen(plan_path, "r");
    if (plan == 0)
      $fatal(1, "model_tb: cannot open %s", plan_path);

    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    // Run the plan: "trim T VDD", "set_trim WORD", "read T VDD REPEATS" or "cycles T VDD COUNT"
    while (!$feof(plan)) begin
      count = $fscanf(plan, "%s", step);
      if (count != 1)
        break;
      if (step == "trim") begin
        count = $fscanf(plan, "%f %f", step_temp, step_vdd);
        if (count != 2)
          $fatal(1, "model_tb: a trim step needs a temperature and a supply");
        trim_search(step_temp, step_vdd);
      end else if (step == "cycles") begin
        count = $fscanf(plan, "%f %f %d", step_temp, step_vdd, repeats);
        if (count != 3)
          $fatal(1, "model_tb: a cycles step needs a temperature, a supply and a count");
        temperature_c = step_temp;
        vdd_v         = step_vdd;
        rst_n         = 1'b0;
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        repeat (40 * (repeats + 1) + 2) @(posedge clk);
      end else if (step == "set_trim") begin
        count = $fscanf(plan, "%d", repeats);
        if (count != 1)
          $fatal(1, "model_tb: a set_trim step needs a trim word");
        trim = 12'(repeats);
      end else if (step == "read") begin
        count = $fscanf(plan, "%f %f %d", step_temp, step_vdd, repeats);
        if (count != 3)
          $fatal(1, "model_tb: a read step needs a temperature, a supply and a count");
        temperature_c = step_temp;
        vdd_v         = step_vdd;
        for (int n = 0; n < repeats; n++) begin
          convert(code_read, temperature_read);
          $display("reading temp=%0.3f vdd=%0.4f trim=%0d code=%0d temperature=%0d", step_temp,
                   step_vdd, trim, code_read, temperature_read);
        end
      end else begin
        $fatal(1, "model_tb: unknown step %s", step);
      end
    end
    $fclose(plan);
    $display("plan done");
    $finish;
  end

endmodule
