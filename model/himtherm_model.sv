// himtherm real-number model

module himtherm_model #(
  parameter int     N_CONV = 2500,
  parameter int     N_PARK = 32,
  parameter longint SLOPE  = `HIMTHERM_SLOPE,
  parameter longint OFFSET = `HIMTHERM_OFFSET
) (
  input  logic               clk,
  input  logic               rst_n,
  input  real                temperature_c,
  input  real                vdd_v,
  input  logic signed [11:0] trim,
  output logic [21:0]        code,
  output logic               done,
  output logic signed [19:0] temperature,
  output logic               temperature_done,
  output logic               bs
);

  localparam int  MAX_POINTS = 64;
  localparam real T_ZERO     = 273.15;
  localparam real T_REF      = 298.15;

  // Quantities of a charge point, in fC and with the sign of each packet
  localparam int Q_OFFSET  = 0;
  localparam int Q_DVBE_AB = 1;
  localparam int Q_DVBE_BA = 2;
  localparam int Q_VBE_A   = 3;
  localparam int Q_VBE_B   = 4;
  localparam int DVBE_AB   = 5;
  localparam int DVBE_BA   = 6;
  localparam int V_LONG_A  = 7;
  localparam int V_LONG_B  = 8;

  // Parameters from the block runs
  real c_int1_ff;
  real c_vg_dvbe_ff;
  real c_vg_vbe_ff;
  real ota1_gain;
  real comparator_offset_mv;
  real noise_dvbe_fc;
  real noise_vbe_fc;
  real integrator2_gain;
  real adder_x1_weight;
  real adder_x2_weight;
  real c_packet_ff;
  real c_unit_ff;
  int  points;
  real point_temp [MAX_POINTS];
  real point_vdd  [MAX_POINTS];
  real point_q    [MAX_POINTS][9];
  real  curvature     [9];
  logic has_curvature [9];

  // Switches of the model, set by plusargs: +params=FILE +noise +seed=N +bits=0110... +trace
  // and +drop=TERM, which turns off one term of the error budget (offset, gain, packet or
  // curvature)
  logic   noise_on;
  longint unsigned noise_state;
  string  drop_term;
  string  forced_bits;
  logic   trace_on;
  int     cycle_index;

  // Read the parameter file
  function automatic void read_params(input string path);
    int    file;
    int    count;
    int    line_number;
    string key;
    string line;
    real   value;
    real   fields [11];
    logic  seen [string];

    for (int q = 0; q < 9; q++)
      has_curvature[q] = 1'b0;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "himtherm_model: cannot open parameter file %s", path);
    points      = 0;
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      count = $sscanf(line, "%s", key);
      if (count != 1)
        $fatal(1, "himtherm_model: %s line %0d: no key", path, line_number);
      if (key == "point") begin
        count = $sscanf(line, "point %f %f %f %f %f %f %f %f %f %f %f", fields[0], fields[1],
                        fields[2], fields[3], fields[4], fields[5], fields[6], fields[7], fields[8],
                        fields[9], fields[10]);
        if (count != 11)
          $fatal(1, "himtherm_model: %s line %0d: a point needs 11 numbers", path, line_number);
        if (points == MAX_POINTS)
          $fatal(1, "himtherm_model: %s has more than %0d points", path, MAX_POINTS);
        point_temp[points] = fields[0];
        point_vdd[points]  = fields[1];
        for (int q = 0; q < 9; q++)
          point_q[points][q] = fields[q + 2];
        points++;
      end else if (key == "curvature") begin
        string name;
        int    index;
        count = $sscanf(line, "curvature %s %f", name, value);
        if (count != 2)
          $fatal(1, "himtherm_model: %s line %0d: a curvature line needs a name and a number", path, line_number);
        case (name)
          "q_offset":   index = Q_OFFSET;
          "q_dvbe_ab":  index = Q_DVBE_AB;
          "q_dvbe_ba":  index = Q_DVBE_BA;
          "q_vbe_a":    index = Q_VBE_A;
          "q_vbe_b":    index = Q_VBE_B;
          "dvbe_ab_mv": index = DVBE_AB;
          "dvbe_ba_mv": index = DVBE_BA;
          "v_long_a":   index = V_LONG_A;
          "v_long_b":   index = V_LONG_B;
          default:      $fatal(1, "himtherm_model: %s line %0d: unknown quantity %s", path, line_number, name);
        endcase
        curvature[index]     = value;
        has_curvature[index] = 1'b1;
      end else if (key == "end") begin
        seen["end"] = 1'b1;
      end else begin
        count = $sscanf(line, "%s %f", key, value);
        if (count != 2)
          $fatal(1, "himtherm_model: %s line %0d: %s has no value", path, line_number, key);
        case (key)
          "c_int1_ff":            c_int1_ff = value;
          "c_vg_dvbe_ff":         c_vg_dvbe_ff = value;
          "c_vg_vbe_ff":          c_vg_vbe_ff = value;
          "ota1_gain":            ota1_gain = value;
          "comparator_offset_mv": comparator_offset_mv = value;
          "noise_dvbe_fc":        noise_dvbe_fc = value;
          "noise_vbe_fc":         noise_vbe_fc = value;
          "integrator2_gain":     integrator2_gain = value;
          "adder_x1_weight":      adder_x1_weight = value;
          "adder_x2_weight":      adder_x2_weight = value;
          "c_packet_ff":          c_packet_ff = value;
          "c_unit_ff":            c_unit_ff = value;
          "format":               if (value != 1.0) $fatal(1, "himtherm_model: %s is format %0g, not 1", path, value);
          default:                $fatal(1, "himtherm_model: %s line %0d: unknown key %s", path, line_number, key);
        endcase
        seen[key] = 1'b1;
      end
    end
    $fclose(file);

    // A truncated file has no end line, and every key must be there
    if (!seen.exists("end"))
      $fatal(1, "himtherm_model: %s ends without its end line", path);
    if (!(seen.exists("format") && seen.exists("c_int1_ff") && seen.exists("c_vg_dvbe_ff") &&
          seen.exists("c_vg_vbe_ff") && seen.exists("ota1_gain") &&
          seen.exists("comparator_offset_mv") && seen.exists("noise_dvbe_fc") &&
          seen.exists("noise_vbe_fc") && seen.exists("integrator2_gain") &&
          seen.exists("adder_x1_weight") && seen.exists("adder_x2_weight") &&
          seen.exists("c_packet_ff") && seen.exists("c_unit_ff")))
      $fatal(1, "himtherm_model: %s misses a key", path);
    if (points < 1)
      $fatal(1, "himtherm_model: %s has no points", path);
    if (c_int1_ff <= 0.0 || ota1_gain <= 1.0)
      $fatal(1, "himtherm_model: %s has an unphysical C_int1 or gain", path);
  endfunction

  // Fit one quantity over temperature at one supply
  // The basis 1, T and T·ln(T/T_REF) in kelvin holds the PTAT ΔVBE and the curved VBE alike. The
  // fit is exact through three temperatures and least squares through more. A single
  // temperature is held, and two take the T·ln(T) coefficient of their curvature line.
  function automatic real fit_at(input int quantity, input real supply, input real temp_c);
    real sums [3][3];
    real rhs  [3];
    real basis [3];
    real det;
    real coefficient [3];
    real work [3][3];
    real kelvin;
    real target;
    real bend;
    logic pinned;
    int  used;
    int  size;

    used = 0;
    for (int p = 0; p < points; p++)
      if (point_vdd[p] <= supply + 1e-6 && point_vdd[p] >= supply - 1e-6)
        used++;

    // hold a single temperature's charges, as the agreement testbench runs one
    if (used == 1) begin
      for (int p = 0; p < points; p++)
        if (point_vdd[p] <= supply + 1e-6 && point_vdd[p] >= supply - 1e-6)
          return point_q[p][quantity];
    end
    if (used < 2)
      $fatal(1, "himtherm_model: no temperature at %0g V", supply);
    if (used == 2 && !has_curvature[quantity])
      $fatal(1, "himtherm_model: 2 temperatures at %0g V and no curvature line", supply);

    // Two temperatures take the T·ln(T) coefficient given for them, and without curvature it is
    // zero: either way the third coefficient is pinned and the first two fit what is left.
    pinned = used == 2 || drop_term == "curvature";
    bend   = (used == 2 && drop_term != "curvature") ? curvature[quantity] : 0.0;
    size   = pinned ? 2 : 3;
    for (int i = 0; i < 3; i++) begin
      rhs[i] = 0.0;
      for (int j = 0; j < 3; j++)
        sums[i][j] = 0.0;
    end
    for (int p = 0; p < points; p++) begin
      if (point_vdd[p] > supply + 1e-6 || point_vdd[p] < supply - 1e-6)
        continue;
      kelvin   = point_temp[p] + T_ZERO;
      basis[0] = 1.0;
      basis[1] = kelvin / T_REF - 1.0;
      basis[2] = kelvin / T_REF * $ln(kelvin / T_REF);
      target   = point_q[p][quantity] - (pinned ? bend * basis[2] : 0.0);
      for (int i = 0; i < size; i++) begin
        rhs[i] += basis[i] * target;
        for (int j = 0; j < size; j++)
          sums[i][j] += basis[i] * basis[j];
      end
    end
    if (pinned) begin
      sums[2][2] = 1.0;
      rhs[2]     = bend;
    end

    // solve by Cramer's rule
    det = determinant(sums);
    for (int k = 0; k < 3; k++) begin
      work = sums;
      for (int i = 0; i < 3; i++)
        work[i][k] = rhs[i];
      coefficient[k] = determinant(work) / det;
    end
    kelvin = temp_c + T_ZERO;
    return coefficient[0] + coefficient[1] * (kelvin / T_REF - 1.0) +
           coefficient[2] * kelvin / T_REF * $ln(kelvin / T_REF);
  endfunction

  function automatic real determinant(input real m [3][3]);
    return m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) -
           m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0]) +
           m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]);
  endfunction

  // Interpolate one quantity over supply between the two nearest supplies run
  function automatic real charge_at(input int quantity, input real supply, input real temp_c);
    real below;
    real above;
    real low_q;
    real high_q;

    below = -1.0;
    above = 1e9;
    for (int p = 0; p < points; p++) begin
      if (point_vdd[p] <= supply + 1e-6 && point_vdd[p] > below)
        below = point_vdd[p];
      if (point_vdd[p] >= supply - 1e-6 && point_vdd[p] < above)
        above = point_vdd[p];
    end

    // hold the nearest supply outside the range run
    if (below < 0.0)
      below = above;
    if (above > 1e8)
      above = below;
    low_q = fit_at(quantity, below, temp_c);
    if (above - below < 1e-6)
      return low_q;
    high_q = fit_at(quantity, above, temp_c);
    return low_q + (high_q - low_q) * (supply - below) / (above - below);
  endfunction

  // Draw a unit normal number (xorshift and Box-Muller)
  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 7;
    noise_state ^= noise_state << 17;
    return (real'(noise_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    real u1;
    real u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  initial begin
    string  path;
    longint seed;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "himtherm_model: no +params=FILE");
    read_params(path);
    noise_on = 1'b0;
    if ($test$plusargs("noise"))
      noise_on = 1'b1;
    seed = 1;
    void'($value$plusargs("seed=%d", seed));
    noise_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    drop_term = "";
    void'($value$plusargs("drop=%s", drop_term));
    forced_bits = "";
    void'($value$plusargs("bits=%s", forced_bits));
    trace_on = $test$plusargs("trace") ? 1'b1 : 1'b0;
  end

  // Digital: the controller and the temperature back-end as in the IP
  logic strobe, add, autozero, integrate, reset1, sample, release_plate, transfer2, sample2;
  logic reset2, precharge_a, precharge_b, discharge_a, discharge_b, extend_a, extend_b;
  logic join_tops, ground_a, ground_b, vg_unit_a, vg_unit_b, vg_rest_a, vg_rest_b;

  himtherm_controller #(.N_CONV(N_CONV), .N_PARK(N_PARK)) controller (
    .clk, .rst_n, .bs, .code, .done, .strobe, .add, .autozero, .integrate, .reset1, .sample,
    .release_plate, .transfer2, .sample2, .reset2, .precharge_a, .precharge_b, .discharge_a,
    .discharge_b, .extend_a, .extend_b, .join_tops, .ground_a, .ground_b, .vg_unit_a, .vg_unit_b,
    .vg_rest_a, .vg_rest_b
  );

  himtherm_backend #(.N_CONV(N_CONV), .SLOPE(SLOPE), .OFFSET(OFFSET)) backend (
    .clk, .rst_n, .code, .done, .trim, .temperature, .temperature_done
  );

  // Analog state, in mV against vcm
  real x1_mv;
  real x1_sampled_mv;
  real x2_mv;
  real sum_mv;
  logic skip_transfer;

  // Deliver the cycle's packet into C_int1 as x1 is sampled at 39.0
  // The charges of the runs hold the residual offset charge of every cycle, so it is taken out
  // of each packet and added back once. ΔQ = packet - q_offset + C_vg·x1/A: the charge that the
  // packet's capacitance on VG keeps at the end of the transfer is lost to C_int1, and
  // x1 = Q/(C_int1·(1 + 1/A)). The noise estimate is drawn once a packet. Without packet errors
  // (+drop=packet) each packet is the drawn capacitance times the held voltage.
  always @(negedge sample) begin
    real measured_offset;
    real q_offset;
    real q;
    real a;
    real c_vg;
    real noise;

    measured_offset = charge_at(Q_OFFSET, vdd_v, temperature_c);
    q_offset        = (drop_term == "offset") ? 0.0 : measured_offset;
    if (join_tops && drop_term == "packet") begin
      q     = -c_packet_ff * charge_at(extend_a ? DVBE_AB : DVBE_BA, vdd_v, temperature_c) / 1000.0;
      c_vg  = c_vg_dvbe_ff;
      noise = noise_dvbe_fc;
    end else if (drop_term == "packet" && (ground_a || ground_b)) begin
      q     = c_unit_ff * charge_at(ground_a ? V_LONG_A : V_LONG_B, vdd_v, temperature_c);
      c_vg  = c_vg_vbe_ff;
      noise = noise_vbe_fc;
    end else if (join_tops) begin
      q     = -(charge_at(extend_a ? Q_DVBE_AB : Q_DVBE_BA, vdd_v, temperature_c)
                - measured_offset);
      c_vg  = c_vg_dvbe_ff;
      noise = noise_dvbe_fc;
    end else begin
      if (ground_a)
        q = charge_at(Q_VBE_A, vdd_v, temperature_c) + measured_offset;
      else if (ground_b)
        q = charge_at(Q_VBE_B, vdd_v, temperature_c) + measured_offset;
      else
        q = 0.0;
      c_vg  = c_vg_vbe_ff;
      noise = noise_vbe_fc;
    end
    q -= q_offset;
    if (noise_on)
      q += noise * gauss();
    a = (drop_term == "gain") ? 0.0 : 1.0 / ota1_gain;
    x1_mv = (c_int1_ff * (1.0 + a) * x1_mv + 1000.0 * q) / (c_int1_ff * (1.0 + a) - c_vg * a);
    x1_sampled_mv = x1_mv;
    sum_mv = adder_x1_weight * x1_mv + adder_x2_weight * x2_mv;
    if (trace_on)
      $display("x1 cycle=%0d packet=%0s x1_mv=%0.5f", cycle_index,
               join_tops ? "dvbe" : (ground_a || ground_b) ? "vbe" : "none", x1_mv);
    cycle_index++;
  end

  always @(negedge rst_n)
    cycle_index = 0;

  // Reset integrator 1 in the first cycle and in the park
  always @(posedge clk) begin
    if (reset1)
      x1_mv = 0.0;
  end

  // Integrate x1 into x2 in clocks 1 to 11, after the first cycle's reset
  always @(posedge clk) begin
    if (reset2) begin
      x2_mv = 0.0;
      skip_transfer = 1'b1;
    end
  end

  always @(negedge transfer2) begin
    if (skip_transfer)
      skip_transfer = 1'b0;
    else
      x2_mv = x2_mv + integrator2_gain * x1_sampled_mv;
  end

  // Decide at the strobe: a VBE packet when the sum is below the comparator's threshold
  // The strobe in cycle k decides cycle k's packet. A forced bitstream replaces the comparator
  // for as many cycles as it has bits.
  always @(posedge strobe) begin
    if (cycle_index < forced_bits.len())
      bs <= (forced_bits[cycle_index] == "1");
    else
      bs <= (sum_mv < comparator_offset_mv);
  end

  initial begin
    bs            = 1'b0;
    x1_mv         = 0.0;
    x1_sampled_mv = 0.0;
    x2_mv         = 0.0;
    sum_mv        = 0.0;
    skip_transfer = 1'b1;
    cycle_index   = 0;
  end

endmodule
