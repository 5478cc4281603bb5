// himtherm temperature back-end

`include "himtherm_backend_constants.svh"

module himtherm_backend #(
  parameter int     N_CONV = 2500,
  parameter longint SLOPE  = `HIMTHERM_SLOPE,
  parameter longint OFFSET = `HIMTHERM_OFFSET
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [21:0]        code,
  input  logic               done,
  input  logic signed [11:0] trim,
  output logic signed [19:0] temperature,
  output logic               temperature_done
);

  // T = SLOPE*code*2^13 / (N_SUM*2^13 + trim*code) - OFFSET, in 1/1024 degC
  localparam longint N_SUM = longint'(N_CONV) * (longint'(N_CONV) + 1) / 2;

  localparam int SLOPE_BITS     = $clog2(SLOPE + 1);
  localparam int SUM_BITS       = $clog2(N_SUM + 1);
  localparam int PRODUCT_BITS   = SLOPE_BITS + 22;
  localparam int NUMERATOR_BITS = PRODUCT_BITS + 13;
  localparam int DIVISOR_BITS   = (SUM_BITS + 14 > 34 ? SUM_BITS + 14 : 34) + 1;
  localparam int MAGNITUDE_BITS = DIVISOR_BITS - 1;
  localparam int WIDE_BITS      = NUMERATOR_BITS > DIVISOR_BITS ? NUMERATOR_BITS : DIVISOR_BITS;

  // The quotient is 21 bits wide, which is exact up to the saturation for any OFFSET below
  // 2^21 - 2^19 (B under 1536 degC). A larger quotient is flagged as an overflow.
  localparam int QUOTIENT_BITS = 21;
  localparam int STEP_BITS     = $clog2(QUOTIENT_BITS);

  if (SLOPE <= 0 || OFFSET >= 1572864) begin : constants_out_of_range
    $error("himtherm_backend needs SLOPE above 0 and OFFSET below 1572864");
  end

  localparam logic signed [19:0] HIGHEST = 20'sh7ffff;
  localparam logic signed [19:0] LOWEST  = 20'sh80000;

  // Form the dividend and divisor
  logic [PRODUCT_BITS-1:0]        product;
  logic [NUMERATOR_BITS-1:0]      numerator;
  logic signed [DIVISOR_BITS-1:0] divisor_next;
  logic [WIDE_BITS-1:0]           numerator_high;
  logic                           overflow_next;

  assign product        = PRODUCT_BITS'(SLOPE) * PRODUCT_BITS'(code);
  assign numerator      = {product, 13'b0};
  assign divisor_next   = DIVISOR_BITS'(N_SUM * 8192) +
                          DIVISOR_BITS'(trim) * DIVISOR_BITS'($signed({1'b0, code}));
  assign numerator_high = WIDE_BITS'(numerator >> QUOTIENT_BITS);
  assign overflow_next  = divisor_next <= 0 ||
                          numerator_high >= WIDE_BITS'($unsigned(divisor_next));

  // Start on the rising edge of done
  logic done_before;
  logic start;

  assign start = done && !done_before;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      done_before <= 1'b0;
    else
      done_before <= done;
  end

  // Divide, one quotient bit a clock
  // The quotient register starts with the low dividend bits and shifts the quotient in behind
  // them.
  logic                      busy;
  logic                      finish;
  logic [STEP_BITS-1:0]      step;
  logic                      overflow;
  logic [MAGNITUDE_BITS-1:0] divisor;
  logic [MAGNITUDE_BITS-1:0] remainder;
  logic [QUOTIENT_BITS-1:0]  quotient;
  logic [DIVISOR_BITS-1:0]   trial;
  logic                      fits;

  assign trial = {remainder, quotient[QUOTIENT_BITS-1]};
  assign fits  = trial >= {1'b0, divisor};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      finish    <= 1'b0;
      step      <= '0;
      overflow  <= 1'b0;
      divisor   <= '0;
      remainder <= '0;
      quotient  <= '0;
    end else if (start) begin
      busy      <= 1'b1;
      finish    <= 1'b0;
      step      <= '0;
      overflow  <= overflow_next;
      divisor   <= MAGNITUDE_BITS'($unsigned(divisor_next));
      remainder <= MAGNITUDE_BITS'(numerator_high);
      quotient  <= numerator[QUOTIENT_BITS-1:0];
    end else if (busy) begin
      remainder <= fits ? MAGNITUDE_BITS'(trial - {1'b0, divisor}) : MAGNITUDE_BITS'(trial);
      quotient  <= {quotient[QUOTIENT_BITS-2:0], fits};
      step      <= step + 1'b1;
      if (step == STEP_BITS'(QUOTIENT_BITS - 1)) begin
        busy   <= 1'b0;
        finish <= 1'b1;
      end
    end else begin
      finish <= 1'b0;
    end
  end

  // Subtract the offset and saturate
  logic signed [63:0] difference;
  logic signed [19:0] result;

  assign difference = $signed(64'(quotient)) - OFFSET;

  assign result = overflow || difference > 64'(HIGHEST) ? HIGHEST :
                  difference < 64'(LOWEST)               ? LOWEST  : difference[19:0];

  // Hold the result
  // temperature_done stays high from the result until the next start, so it also reads as a
  // valid flag.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      temperature      <= '0;
      temperature_done <= 1'b0;
    end else if (start) begin
      temperature_done <= 1'b0;
    end else if (finish) begin
      temperature      <= result;
      temperature_done <= 1'b1;
    end
  end

endmodule
