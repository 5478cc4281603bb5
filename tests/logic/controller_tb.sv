// himtherm controller testbench
`timescale 1ns / 1ps

module controller_tb;

  localparam int  N_SHORT    = 64;
  localparam int  N_FULL     = 2500;
  localparam real PERIOD     = 100.0;
  localparam real HALF       = PERIOD / 2;
  localparam real CYCLE      = 40 * PERIOD;
  localparam int  SLOTS      = 80;
  localparam int  MAX_CYCLES = 48 * N_SHORT;

  // Name the control bits of the output vector, below done and code
  localparam int STROBE      = 22;
  localparam int ADD         = 21;
  localparam int AUTOZERO    = 20;
  localparam int INTEGRATE   = 19;
  localparam int RESET1      = 18;
  localparam int SAMPLE      = 17;
  localparam int RELEASE     = 16;
  localparam int TRANSFER2   = 15;
  localparam int SAMPLE2     = 14;
  localparam int RESET2      = 13;
  localparam int PRECHARGE_A = 12;
  localparam int PRECHARGE_B = 11;
  localparam int DISCHARGE_A = 10;
  localparam int DISCHARGE_B = 9;
  localparam int EXTEND_A    = 8;
  localparam int EXTEND_B    = 7;
  localparam int JOIN        = 6;
  localparam int GROUND_A    = 5;
  localparam int GROUND_B    = 4;
  localparam int VG_UNIT_A   = 3;
  localparam int VG_UNIT_B   = 2;
  localparam int VG_REST_A   = 1;
  localparam int VG_REST_B   = 0;
  localparam int CONTROLS    = 23;

  // Count the clocks of the park after reset
  localparam int PARK_CLOCKS = 40 * 32;

  // Name the bit patterns of a conversion
  localparam int ALTERNATE = 0;  // 0101
  localparam int PAIRS     = 1;  // 0011
  localparam int TRIPLES   = 2;  // 011
  localparam int CONSTANT  = 3;  // 3 ones in 8
  localparam int RAMP      = 4;
  localparam int ONES      = 5;
  localparam int RANDOM    = 6;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        rst_full_n;
  logic        bs;
  logic [45:0] out_short;
  logic [45:0] out_full;

  himtherm_cosim #(.N_CONV(N_SHORT)) short_dut (
    .in_vec({clk, rst_n, bs}),
    .out_high(out_short[45:32]),
    .out_low(out_short[31:0])
  );

  himtherm_cosim #(.N_CONV(N_FULL)) full_dut (
    .in_vec({clk, rst_full_n, 1'b1}),
    .out_high(out_full[45:32]),
    .out_low(out_full[31:0])
  );

  wire [21:0] code    = out_short[45:24];
  wire        done    = out_short[23];
  // Undo the wrapper's inversion of the outputs that are high in reset
  localparam logic [22:0] PARKED = (23'b1 << AUTOZERO) | (23'b1 << RESET1) | (23'b1 << RELEASE) |
                                   (23'b1 << SAMPLE2) | (23'b1 << RESET2) |
                                   (23'b1 << DISCHARGE_A) | (23'b1 << DISCHARGE_B) |
                                   (23'b1 << EXTEND_A) | (23'b1 << EXTEND_B) |
                                   (23'b1 << GROUND_A) | (23'b1 << GROUND_B);
  wire [22:0] control = out_short[22:0] ^ PARKED;

  always #(HALF) clk = ~clk;

  int    failures = 0;
  string names [CONTROLS];

  initial begin
    names[STROBE]      = "strobe";
    names[ADD]         = "add";
    names[AUTOZERO]    = "autozero";
    names[INTEGRATE]   = "integrate";
    names[RESET1]      = "reset1";
    names[SAMPLE]      = "sample";
    names[RELEASE]     = "release";
    names[TRANSFER2]   = "transfer2";
    names[SAMPLE2]     = "sample2";
    names[RESET2]      = "reset2";
    names[PRECHARGE_A] = "precharge_a";
    names[PRECHARGE_B] = "precharge_b";
    names[DISCHARGE_A] = "discharge_a";
    names[DISCHARGE_B] = "discharge_b";
    names[EXTEND_A]    = "extend_a";
    names[EXTEND_B]    = "extend_b";
    names[JOIN]        = "join";
    names[GROUND_A]    = "ground_a";
    names[GROUND_B]    = "ground_b";
    names[VG_UNIT_A]   = "vg_unit_a";
    names[VG_UNIT_B]   = "vg_unit_b";
    names[VG_REST_A]   = "vg_rest_a";
    names[VG_REST_B]   = "vg_rest_b";
  end

  // Report a failure, printing only the first few in full
  task automatic fail(input string message);
    failures++;
    if (failures <= 40)
      $display("FAIL at %0.1f ns: %s", $realtime, message);
    else if (failures == 41)
      $display("(further failures are counted, not printed)");
  endtask

  // Compute the expected control outputs in a half-clock slot of a cycle
  // The slot h covers h/2 to (h+1)/2 clock periods. The windows that run past 40.0 and the
  // roles before 1.0 belong to the previous cycle.
  function automatic logic [22:0] expected_control(
      input int h, input logic first, input logic vbe, input logic long_b,
      input logic previous, input logic previous_vbe, input logic previous_long_b);
    logic [22:0] e;
    logic long_a, previous_a, previous_b;
    long_a     = ~long_b;
    previous_a = previous & ~previous_long_b;
    previous_b = previous & previous_long_b;
    e = '0;
    e[STROBE]      = h == 1;
    e[ADD]         = h <= 1;
    e[AUTOZERO]    = h >= 1 && h <= 68;
    e[INTEGRATE]   = h >= 70;
    e[RESET1]      = first && h >= 2 && h <= 67;
    e[SAMPLE]      = h >= 70 && h <= 77;
    e[RELEASE]     = h <= 68;
    e[TRANSFER2]   = h >= 2 && h <= 21;
    e[SAMPLE2]     = h >= 23 && h <= 78;
    e[RESET2]      = first && h >= 1 && h <= 20;
    e[PRECHARGE_A] = h == 2 || (!long_a && h == 64);
    e[PRECHARGE_B] = h == 2 || (!long_b && h == 64);
    e[DISCHARGE_A] = long_a ? (h >= 4 && h <= 67) || (vbe && h >= 72)
                            : (h == 4 || h == 5 || h == 66 || h == 67);
    e[DISCHARGE_B] = long_b ? (h >= 4 && h <= 67) || (vbe && h >= 72)
                            : (h == 4 || h == 5 || h == 66 || h == 67);
    e[EXTEND_A]    = h >= 2 ? long_a : previous_a;
    e[EXTEND_B]    = h >= 2 ? long_b : previous_b;
    if (h == 0) begin
      e[JOIN]      = previous && !previous_vbe;
      e[DISCHARGE_A] = previous_a && previous_vbe;
      e[DISCHARGE_B] = previous_b && previous_vbe;
      e[VG_UNIT_A] = previous_a;
      e[VG_UNIT_B] = previous_b;
      e[VG_REST_A] = previous_a && !previous_vbe;
      e[VG_REST_B] = previous_b && !previous_vbe;
    end else begin
      e[JOIN]      = h >= 70 && !vbe;
      e[GROUND_A]  = h >= 70 && vbe && long_a;
      e[GROUND_B]  = h >= 70 && vbe && long_b;
      e[VG_UNIT_A] = h >= 68 && long_a;
      e[VG_UNIT_B] = h >= 68 && long_b;
      e[VG_REST_A] = h >= 68 && long_a && !vbe;
      e[VG_REST_B] = h >= 68 && long_b && !vbe;
    end
    return e;
  endfunction

  // Hold the stimulus and reference of a segment between resets
  int   patterns [0:47];
  logic raw_bit [0:MAX_CYCLES-1];
  logic packet_bit [0:MAX_CYCLES-1];
  logic first_cycle [0:MAX_CYCLES-1];
  logic long_b_cell [0:MAX_CYCLES-1];
  int   expected_code [0:47];
  int   random_seed = 20261;

  // Build the bits, roles and codes of a segment
  task automatic prepare(input int conversions, input logic first_bit_unknown);
    int ramp_sum;
    logic pointer_dvbe, pointer_vbe;
    for (int k = 0; k < conversions; k++) begin
      ramp_sum = 0;
      for (int c = 0; c < N_SHORT; c++) begin
        int g;
        logic b;
        g = k * N_SHORT + c;
        case (patterns[k])
          ALTERNATE: b = c % 2;
          PAIRS:     b = (c % 4) >= 2;
          TRIPLES:   b = (c % 3) != 0;
          CONSTANT:  b = ((c + 1) * 3 / 8) != (c * 3 / 8);
          RAMP: begin
            ramp_sum += c;
            b = ramp_sum >= N_SHORT - 1;
            if (b) ramp_sum -= N_SHORT - 1;
          end
          ONES:      b = 1'b1;
          default:   b = $random(random_seed);
        endcase

        // Drive a 1 (or X after power-on) in each first cycle, which must be ignored
        raw_bit[g]     = (c == 0) ? (first_bit_unknown && k == 0 ? 1'bx : 1'b1) : b;
        packet_bit[g]  = (c == 0) ? 1'b0 : b;
        first_cycle[g] = c == 0;
      end
    end

    // Toggle each pointer after a cycle of its own type
    pointer_dvbe = 0;
    pointer_vbe  = 0;
    for (int g = 0; g < conversions * N_SHORT; g++) begin
      if (first_cycle[g]) begin
        pointer_dvbe = 0;
        pointer_vbe  = 0;
      end else if (packet_bit[g - 1]) begin
        pointer_vbe = ~pointer_vbe;
      end else begin
        pointer_dvbe = ~pointer_dvbe;
      end
      long_b_cell[g] = packet_bit[g] ? pointer_vbe : pointer_dvbe;
    end

    // Weight bit i of a conversion by N - i
    for (int k = 0; k < conversions; k++) begin
      expected_code[k] = 0;
      for (int c = 0; c < N_SHORT; c++)
        expected_code[k] += packet_bit[k * N_SHORT + c] * (N_SHORT - c);
    end
  endtask

  // Watch every edge
  // Every output pulse lasts at least half a clock. A pair is never high together, and each
  // rises at least half a clock after the other fell. The T-switches open at 0.5 on the same
  // edge that starts auto-zero, so that order is checked at their rising edge alone.
  bit  partners [CONTROLS][CONTROLS];
  real last_rise [CONTROLS];
  real last_fall [CONTROLS];
  bit  monitor_on = 0;

  task automatic pair(input int a, input int b);
    partners[a][b] = 1;
    partners[b][a] = 1;
  endtask

  task automatic precede(input int first, input int second);
    partners[second][first] = 1;
  endtask

  initial begin
    pair(PRECHARGE_A, DISCHARGE_A);
    pair(PRECHARGE_B, DISCHARGE_B);
    pair(PRECHARGE_A, JOIN);
    pair(PRECHARGE_B, JOIN);
    pair(PRECHARGE_A, GROUND_A);
    pair(PRECHARGE_B, GROUND_B);
    pair(DISCHARGE_A, JOIN);
    pair(DISCHARGE_B, JOIN);
    pair(JOIN, GROUND_A);
    pair(JOIN, GROUND_B);
    pair(GROUND_A, GROUND_B);
    pair(AUTOZERO, INTEGRATE);
    precede(AUTOZERO, JOIN);
    precede(AUTOZERO, GROUND_A);
    precede(AUTOZERO, GROUND_B);
    pair(RESET1, INTEGRATE);
    pair(RELEASE, SAMPLE);
    pair(TRANSFER2, SAMPLE2);
    pair(SAMPLE, ADD);
    pair(SAMPLE2, ADD);
  end

  task automatic clear_monitor();
    for (int i = 0; i < CONTROLS; i++) begin
      last_rise[i] = -1.0e9;
      last_fall[i] = -1.0e9;
    end
  endtask

  int  overlap_checks = 0;
  logic [22:0] control_before = '0;

  always @(control) begin
    if (monitor_on && rst_n === 1'b1) begin
      for (int i = 0; i < CONTROLS; i++) begin
        if (control[i] === 1'b1 && control_before[i] !== 1'b1) begin
          if ($realtime - last_fall[i] < HALF - 0.001)
            fail($sformatf("%s low for only %0.1f ns", names[i], $realtime - last_fall[i]));
          for (int j = 0; j < CONTROLS; j++) begin
            if (partners[i][j]) begin
              overlap_checks++;
              if (control[j] !== 1'b0)
                fail($sformatf("%s rose while %s is high", names[i], names[j]));
              else if ($realtime - last_fall[j] < HALF - 0.001)
                fail($sformatf("%s rose %0.1f ns after %s fell", names[i],
                               $realtime - last_fall[j], names[j]));
            end
          end
          last_rise[i] = $realtime;
        end else if (control[i] !== 1'b1 && control_before[i] === 1'b1) begin
          if ($realtime - last_rise[i] < HALF - 0.001)
            fail($sformatf("%s high for only %0.1f ns", names[i], $realtime - last_rise[i]));
          last_fall[i] = $realtime;
        end
      end
    end
    control_before = control;
  end

  // Record the discharge window edges
  real discharge_rise [2];
  real discharge_fall [2];

  always @(posedge control[DISCHARGE_A]) discharge_rise[0] = $realtime;
  always @(negedge control[DISCHARGE_A]) discharge_fall[0] = $realtime;
  always @(posedge control[DISCHARGE_B]) discharge_rise[1] = $realtime;
  always @(negedge control[DISCHARGE_B]) discharge_fall[1] = $realtime;

  // Run one segment from the rising edge that opens its first cycle
  // The segment stops at slot stop_slot of cycle stop_cycle, or after its last conversion.
  int  slot_checks;
  int  forced_checks;
  int  window_checks;
  int  role_checks;
  real segment_start;

  task automatic run_segment(input int conversions, input int stop_cycle, input int stop_slot,
                             input logic report_late);
    int  cycles;
    int  mismatches;
    int  ones;
    logic [22:0] expected;
    logic [21:0] held_code;
    logic last_long_b [2];
    logic seen_type [2];

    cycles = (stop_cycle >= 0) ? stop_cycle + 1 : conversions * N_SHORT;
    held_code = '0;
    mismatches = 0;
    for (int g = 0; g < cycles; g++) begin
      int k, c;
      real start;
      k = g / N_SHORT;
      c = g % N_SHORT;
      start = segment_start + g * CYCLE;
      if (c == 0) begin
        seen_type[0] = 0;
        seen_type[1] = 0;
      end

      for (int h = 0; h < SLOTS; h++) begin
        if (g == stop_cycle && h == stop_slot)
          return;
        #(start + h * HALF + HALF / 2 - $realtime);

        // Compare every output with the timing table
        if (^out_short === 1'bx)
          fail($sformatf("unknown output %b", out_short));
        expected = expected_control(h, first_cycle[g], packet_bit[g], long_b_cell[g],
                                    g > 0, g > 0 ? packet_bit[g - 1] : 1'b0,
                                    g > 0 ? long_b_cell[g - 1] : 1'b0);
        // The first cycle after reset has no decision to make
        if (g == 0) begin
          expected[ADD]    = 1'b0;
          expected[STROBE] = 1'b0;
        end
        slot_checks++;
        if (control !== expected) begin
          mismatches++;
          for (int i = 0; i < CONTROLS; i++)
            if (control[i] !== expected[i])
              fail($sformatf("conversion %0d cycle %0d at %0.1f: %s is %b, expected %b",
                             k, c, h / 2.0, names[i], control[i], expected[i]));
        end

        // Check done and the held code
        if (c == 0 && k > 0 && h == 0)
          held_code = 22'(expected_code[k - 1]);
        if (done !== (k > 0 && c == 0))
          fail($sformatf("conversion %0d cycle %0d: done is %b", k, c, done));
        if (code !== held_code)
          fail($sformatf("conversion %0d cycle %0d: code %0d, expected %0d", k, c, code,
                         held_code));

        // Read the code late in each conversion of segment 1
        if (report_late && k > 0 && c == 40 && h == 0)
          $display("  late read in conversion %0d, cycle 40: code %0d, conversion %0d gave %0d",
                   k, code, k - 1, expected_code[k - 1]);

        // Drive the decision between 0.5 and 1.0
        if (h == 1)
          bs = raw_bit[g];

        // Check the forced first bit by the packet of each first cycle
        if (c == 0 && h == 70) begin
          forced_checks++;
          if (control[JOIN] !== 1'b1 || control[GROUND_A] !== 1'b0 || control[GROUND_B] !== 1'b0)
            fail($sformatf("conversion %0d: first cycle without a dVBE packet", k));
        end

        // Check the discharge windows after both have closed
        if (h == 69) begin
          int  long_cell;
          real long_width, short_width;
          long_cell   = long_b_cell[g];
          long_width  = discharge_fall[long_cell] - discharge_rise[long_cell];
          short_width = discharge_fall[1 - long_cell] - discharge_rise[1 - long_cell];
          window_checks++;
          if (discharge_fall[0] != start + 34 * PERIOD || discharge_fall[1] != start + 34 * PERIOD)
            fail($sformatf("discharge windows end at %0.1f and %0.1f ns, expected %0.1f",
                           discharge_fall[0], discharge_fall[1], start + 34 * PERIOD));
          if (long_width != 32 * PERIOD || short_width != PERIOD)
            fail($sformatf("discharge windows of %0.1f and %0.1f ns", long_width, short_width));
        end

        // Check that each packet type alternates its long cell, from A in each conversion
        if (h == 2) begin
          int t;
          logic long_b_now;
          t = packet_bit[g];
          long_b_now = control[EXTEND_B];
          role_checks++;
          if (control[EXTEND_A] === control[EXTEND_B])
            fail($sformatf("extend_a and extend_b both %b", control[EXTEND_A]));
          if (!seen_type[t] && long_b_now !== 1'b0)
            fail($sformatf("conversion %0d cycle %0d: first %s packet with B long", k, c,
                           t ? "VBE" : "dVBE"));
          if (seen_type[t] && long_b_now === last_long_b[t])
            fail($sformatf("conversion %0d cycle %0d: %s packet kept its long cell", k, c,
                           t ? "VBE" : "dVBE"));
          seen_type[t]   = 1;
          last_long_b[t] = long_b_now;
        end
      end

      // Report each finished conversion
      if (c == N_SHORT - 1) begin
        ones = 0;
        for (int i = 0; i < N_SHORT; i++)
          ones += packet_bit[k * N_SHORT + i];
        $display("  conversion %0d: %0d ones, expected code %0d (mu %0.4f), %0d slot mismatches",
                 k, ones, expected_code[k],
                 expected_code[k] / (N_SHORT * (N_SHORT + 1) / 2.0), mismatches);
        mismatches = 0;
      end
    end

    // Read the last result when done is asserted
    #(segment_start + cycles * CYCLE + HALF / 2 - $realtime);
    if (stop_cycle < 0) begin
      if (done !== 1'b1 || code !== 22'(expected_code[conversions - 1]))
        fail($sformatf("last result: done %b code %0d, expected %0d", done, code,
                       expected_code[conversions - 1]));
      else
        $display("  last result: code %0d with done", code);
    end
  endtask

  // Check that every output is known in reset, with the analog parked
  // Auto-zero, both resets, the Cs2 plates to vcm and the tops, emitters and extensions to vss
  // are on, which the wrapper sends as all zeros.
  task automatic check_reset_outputs(input string when);
    if (^out_short === 1'bx || ^out_full[22:0] === 1'bx)
      fail($sformatf("%s: unknown output %b", when, out_short));
    else if (out_short !== '0 || control !== PARKED)
      fail($sformatf("%s: outputs %b, expected the parked state", when, out_short));
    else
      $display("  %s: every output known, analog parked", when);
  endtask

  // Wait out the park after reset, checking that the analog stays parked
  // Cycle 0 opens at the rising edge after PARK_CLOCKS edges of the park.
  task automatic wait_park();
    real release_time;
    release_time = $realtime;
    repeat (PARK_CLOCKS) @(posedge clk);
    #(HALF / 2);
    check_reset_outputs("at the last clock of the park");
    @(posedge clk);
    $display("  park of %0d clocks, %0.1f us from release", PARK_CLOCKS,
             ($realtime - release_time) / 1000.0);
  endtask

  // Check the full-length conversion of ones
  // Every bit but the forced first one is 1, so the code is N (N - 1) / 2.
  real full_start;
  bit  full_checked = 0;

  always @(posedge out_full[23]) begin
    int expected;
    expected = N_FULL * (N_FULL - 1) / 2;
    if ($realtime - full_start != N_FULL * CYCLE)
      fail($sformatf("N_CONV = %0d: done after %0.1f ns", N_FULL, $realtime - full_start));
    if (out_full[45:24] !== 22'(expected))
      fail($sformatf("N_CONV = %0d: code %0d, expected %0d", N_FULL, out_full[45:24], expected));
    else
      $display("  N_CONV = %0d, all ones: code %0d (22 bits hold up to %0d)", N_FULL,
               out_full[45:24], (1 << 22) - 1);
    #(CYCLE - HALF / 2);
    if (out_full[23] !== 1'b1)
      fail("N_CONV = 2500: done shorter than a cycle");
    #(HALF);
    if (out_full[23] !== 1'b0)
      fail("N_CONV = 2500: done longer than a cycle");
    full_checked = 1;
  end

  initial begin
    $display("himtherm controller testbench");
    clear_monitor();

    // Power on in reset with an unknown decision
    bs = 1'bx;
    rst_n = 1'b0;
    rst_full_n = 1'b0;
    #(10);
    $display("reset at power-on");
    check_reset_outputs("after 10 ns");
    #(1020 - $realtime);
    check_reset_outputs("after ten clocks");

    // Segment 1: the role patterns, then two different conversions back to back
    patterns[0] = ALTERNATE;
    patterns[1] = PAIRS;
    patterns[2] = TRIPLES;
    patterns[3] = CONSTANT;
    patterns[4] = RAMP;
    patterns[5] = ONES;
    patterns[6] = RANDOM;
    prepare(7, 1'b1);
    rst_n = 1'b1;
    rst_full_n = 1'b1;
    wait_park();
    segment_start = $realtime;
    full_start = $realtime;
    monitor_on = 1;
    $display("segment 1: patterns 0101, 0011, 011, 3/8, ramp, ones (forced first bits)");
    run_segment(7, 6 * N_SHORT + 17, 3, 1'b1);

    // Reset in the middle of a conversion, between clock edges
    $display("reset in conversion 6, cycle 17, at 1.75");
    #(segment_start + (6 * N_SHORT + 17) * CYCLE + 175 - $realtime);
    rst_n = 1'b0;
    #(1);
    check_reset_outputs("1 ns after reset");
    #(520);
    check_reset_outputs("five clocks later");

    // Segment 2: release in the high phase, so a falling edge comes before the first rising one
    patterns[0] = ALTERNATE;
    for (int k = 1; k < 48; k++)
      patterns[k] = RANDOM;
    prepare(37, 1'b0);
    wait (clk === 1'b1);
    #(10);
    rst_n = 1'b1;
    clear_monitor();
    wait_park();
    segment_start = $realtime;
    $display("segment 2: 0101, then 36 random conversions");
    run_segment(37, -1, 0, 1'b0);

    // Print the summary
    #(CYCLE);
    if (!full_checked)
      fail("the N_CONV = 2500 conversion did not finish");
    $display("%0d slot comparisons of 23 outputs, %0d discharge window checks,",
             slot_checks, window_checks);
    $display("%0d role checks, %0d non-overlap checks, %0d forced first bits", role_checks,
             overlap_checks, forced_checks);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "controller testbench failed");
    $finish;
  end

endmodule
