// himtherm controller

module himtherm_controller #(
  parameter int N_CONV = 2500,
  parameter int N_PARK = 32
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bs,
  output logic [21:0] code,
  output logic        done,
  output logic        strobe,
  output logic        add,
  output logic        autozero,
  output logic        integrate,
  output logic        reset1,
  output logic        sample,
  // join and release are reserved words, so these two outputs carry a suffix
  output logic        release_plate,
  output logic        transfer2,
  output logic        sample2,
  output logic        reset2,
  output logic        precharge_a,
  output logic        precharge_b,
  output logic        discharge_a,
  output logic        discharge_b,
  output logic        extend_a,
  output logic        extend_b,
  output logic        join_tops,
  output logic        ground_a,
  output logic        ground_b,
  output logic        vg_unit_a,
  output logic        vg_unit_b,
  output logic        vg_rest_a,
  output logic        vg_rest_b
);

  localparam int CYCLE_BITS  = $clog2(N_CONV);
  localparam int COUNT_BITS  = $clog2(N_CONV + 1);
  localparam int PARK_CLOCKS = 40 * N_PARK;
  localparam int PARK_BITS   = $clog2(PARK_CLOCKS + 2);

  // Hold the park after reset
  // The analog stays parked for N_PARK cycles after rst_n rises, so that the driver rail and
  // the precharge level settle from power-up before the first conversion. The edge that ends
  // the park opens clock 0 of cycle 0.
  logic                 idle;
  logic [PARK_BITS-1:0] park_count;
  logic                 advance;

  assign advance = !idle || park_count == '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      idle       <= 1'b1;
      park_count <= PARK_BITS'(PARK_CLOCKS);
    end else if (park_count != '0) begin
      park_count <= park_count - 1'b1;
    end else begin
      idle <= 1'b0;
    end
  end

  // Count clocks and cycles
  // The clock counter rests at 63 in reset and in the park, so the edge that ends the park
  // opens clock 0 of cycle 0 and no decode below matches before it.
  logic [5:0]            clock_count;
  logic [5:0]            next_count;
  logic [CYCLE_BITS-1:0] cycle_count;
  logic                  first_cycle;
  logic                  last_cycle;

  assign next_count  = (clock_count == 6'd39) ? 6'd0 : clock_count + 6'd1;
  assign first_cycle = (cycle_count == '0);
  assign last_cycle  = (cycle_count == CYCLE_BITS'(N_CONV - 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clock_count <= 6'd63;
      cycle_count <= '0;
    end else if (advance) begin
      clock_count <= next_count;
      if (clock_count == 6'd39)
        cycle_count <= last_cycle ? '0 : cycle_count + 1'b1;
    end
  end

  // Park the analog
  // Until the park ends every capacitor plate sits on a rail or on vcm, with the tops,
  // emitters and extension plates on vss, so the circuit has one operating point. A short
  // cell's floating extension plate then starts from an empty capacitor, as in a running
  // conversion, and never dips below vss.

  // Select the packet and the long cell at 1.0
  // Both pointers restart at A long with every conversion, so that a conversion depends on its
  // own bitstream alone.
  logic vbe_cycle;
  logic pointer_dvbe;
  logic pointer_vbe;
  logic bit_next;
  logic pointer_dvbe_next;
  logic pointer_vbe_next;
  logic long_b_next;
  logic decide;
  logic long_a;
  logic long_b;

  assign decide            = (clock_count == 6'd0);
  assign bit_next          = first_cycle ? 1'b0 : bs;
  assign pointer_dvbe_next = first_cycle ? 1'b0 : pointer_dvbe ^ ~vbe_cycle;
  assign pointer_vbe_next  = first_cycle ? 1'b0 : pointer_vbe ^ vbe_cycle;
  assign long_b_next       = bit_next ? pointer_vbe_next : pointer_dvbe_next;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      vbe_cycle    <= 1'b0;
      pointer_dvbe <= 1'b0;
      pointer_vbe  <= 1'b0;
      long_a       <= 1'b0;
      long_b       <= 1'b0;
    end else if (decide) begin
      vbe_cycle    <= bit_next;
      pointer_dvbe <= pointer_dvbe_next;
      pointer_vbe  <= pointer_vbe_next;
      long_a       <= ~long_b_next;
      long_b       <= long_b_next;
    end
  end

  // Accumulate the bitstream
  logic [COUNT_BITS-1:0] acc1;
  logic [21:0]           acc2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1 <= '0;
      acc2 <= '0;
    end else if (decide) begin
      if (first_cycle) begin
        acc1 <= '0;
        acc2 <= '0;
      end else begin
        acc1 <= acc1 + COUNT_BITS'(bs);
        acc2 <= acc2 + 22'(acc1) + 22'(bs);
      end
    end
  end

  // Keep the result and assert done
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= '0;
      done <= 1'b0;
    end else if (clock_count == 6'd39) begin
      done <= last_cycle;
      if (last_cycle)
        code <= acc2;
    end
  end

  // Register the rising-edge windows
  // A window that ends on a falling edge stays set half a clock longer here and is cut by a
  // falling-edge flop below.
  logic add_rise;
  logic reset1_rise;
  logic precharge_rise;
  logic recharge_rise;
  logic release_rise;
  logic sample_rise;
  logic join_rise;
  logic ground_a_rise;
  logic ground_b_rise;
  logic discharge_a_rise;
  logic discharge_b_rise;
  logic settle_a_rise;
  logic settle_b_rise;
  logic vg_unit_a_rise;
  logic vg_unit_b_rise;
  logic vg_rest_a_rise;
  logic vg_rest_b_rise;
  logic tail;
  logic packet;
  logic dvbe_cycle;

  // Decode clocks 34 to 40 and 35 to 40 (clock 40 is clock 0 of the next cycle)
  assign tail       = (next_count >= 6'd34 && next_count <= 6'd39) || next_count == 6'd0;
  assign packet     = tail && next_count != 6'd34;
  assign dvbe_cycle = ~vbe_cycle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      add_rise       <= 1'b0;
      precharge_rise <= 1'b0;
      recharge_rise  <= 1'b0;
      release_rise   <= 1'b1;
      sample_rise    <= 1'b0;
      integrate      <= 1'b0;
      reset1_rise    <= 1'b0;
      transfer2      <= 1'b0;
      discharge_a_rise <= 1'b1;
      discharge_b_rise <= 1'b1;
      settle_a_rise  <= 1'b0;
      settle_b_rise  <= 1'b0;
      join_rise      <= 1'b0;
      ground_a_rise  <= 1'b0;
      ground_b_rise  <= 1'b0;
      vg_unit_a_rise <= 1'b0;
      vg_unit_b_rise <= 1'b0;
      vg_rest_a_rise <= 1'b0;
      vg_rest_b_rise <= 1'b0;
    end else if (advance) begin
      add_rise       <= next_count == 6'd0 && !idle;
      precharge_rise <= next_count == 6'd1;
      recharge_rise  <= next_count == 6'd32;
      release_rise   <= next_count <= 6'd34;
      sample_rise    <= next_count >= 6'd35 && next_count <= 6'd38;
      integrate      <= next_count >= 6'd35 && next_count <= 6'd39;
      reset1_rise    <= first_cycle && next_count >= 6'd1 && next_count <= 6'd33;
      transfer2      <= next_count >= 6'd1 && next_count <= 6'd10;
      discharge_a_rise <= next_count == 6'd2 || next_count == 6'd33 ||
                          (long_a && next_count >= 6'd2 && next_count <= 6'd33);
      discharge_b_rise <= next_count == 6'd2 || next_count == 6'd33 ||
                          (long_b && next_count >= 6'd2 && next_count <= 6'd33);
      settle_a_rise  <= long_a && vbe_cycle && (next_count >= 6'd36 || next_count == 6'd0);
      settle_b_rise  <= long_b && vbe_cycle && (next_count >= 6'd36 || next_count == 6'd0);
      join_rise      <= packet && dvbe_cycle;
      ground_a_rise  <= packet && next_count != 6'd0 && vbe_cycle && long_a;
      ground_b_rise  <= packet && next_count != 6'd0 && vbe_cycle && long_b;
      vg_unit_a_rise <= tail && long_a;
      vg_unit_b_rise <= tail && long_b;
      vg_rest_a_rise <= tail && long_a && dvbe_cycle;
      vg_rest_b_rise <= tail && long_b && dvbe_cycle;
    end
  end

  // Register the falling-edge windows
  logic early_fall;
  logic late_fall;
  logic autozero_fall;
  logic sample2_fall;
  logic reset2_fall;
  logic sample_fall;
  logic tail_fall;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      early_fall  <= 1'b0;
      late_fall   <= 1'b0;
      autozero_fall <= 1'b0;
      sample_fall <= 1'b0;
      sample2_fall  <= 1'b0;
      reset2_fall   <= 1'b0;
      tail_fall   <= 1'b0;
    end else begin
      early_fall  <= clock_count == 6'd0;
      late_fall   <= clock_count == 6'd31;
      autozero_fall <= clock_count <= 6'd33;
      sample_fall <= clock_count >= 6'd34 && clock_count <= 6'd38;
      sample2_fall  <= clock_count >= 6'd11 && clock_count <= 6'd38;
      reset2_fall   <= first_cycle && clock_count <= 6'd9;
      tail_fall   <= clock_count >= 6'd33 && clock_count <= 6'd39;
    end
  end

  // Combine the two edges
  // Each output is a flop, or an AND of a rising-edge and a falling-edge flop, or an OR of such
  // terms that are never high together, perhaps ORed with idle, which falls once at the edge that
  // ends the park while the term beside it stays low. No two inputs of an output switch together,
  // so the outputs cannot glitch.
  assign strobe        = add_rise & early_fall;
  assign add           = add_rise;
  // Both tops are precharged at 1.0. The short cell then discharges for clock 2 and is precharged
  // again at 32.0, so its top rises at 32.0 by as much as it falls in its window at 33.0, and the
  // coupling between the tops leaves the long top where it was.
  assign precharge_a   = (precharge_rise & early_fall) | (recharge_rise & late_fall & long_b);
  assign precharge_b   = (precharge_rise & early_fall) | (recharge_rise & late_fall & long_a);
  // x1 is sampled until 39.0, so ota1 has a whole clock to recover from the sample switches'
  // charge before integrate opens at 40.0.
  assign sample        = sample_rise;
  assign release_plate = release_rise & ~sample_fall;
  assign autozero      = autozero_fall | idle;
  assign reset1        = reset1_rise | idle;
  assign sample2       = sample2_fall | idle;
  assign reset2        = reset2_fall | idle;
  assign extend_a      = long_a | idle;
  assign extend_b      = long_b | idle;
  assign join_tops     = join_rise & tail_fall;
  // A VBE packet's grounded top is released at 40.0, and its emitter is held on vss by the
  // discharge switch from 36.0 to 40.5, so the top is never let go under a lifted emitter, which
  // stopped the simulator at the crossings (a reverse-biased npn13G2 and a floating top).
  assign ground_a      = ground_a_rise | idle;
  assign ground_b      = ground_b_rise | idle;
  assign discharge_a   = discharge_a_rise | (settle_a_rise & tail_fall);
  assign discharge_b   = discharge_b_rise | (settle_b_rise & tail_fall);
  assign vg_unit_a     = vg_unit_a_rise & tail_fall;
  assign vg_unit_b     = vg_unit_b_rise & tail_fall;
  assign vg_rest_a     = vg_rest_a_rise & tail_fall;
  assign vg_rest_b     = vg_rest_b_rise & tail_fall;

endmodule
