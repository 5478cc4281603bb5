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

  localparam int CODE_BITS     = 22;
  localparam int TRIM_BITS     = 12;
  localparam int FRACTION_BITS = 13;
  localparam int SLOPE_BITS    = $clog2(SLOPE + 1);
  localparam int SUM_BITS      = $clog2(N_SUM + 1);
  localparam int DIVISOR_BITS  = (SUM_BITS + 14 > 34 ? SUM_BITS + 14 : 34) + 1;
  localparam int MAGNITUDE_BITS = DIVISOR_BITS - 1;

  // The quotient has one bit above the 21 that the result needs. That bit is set for any
  // quotient from 2^21 up, and by a dividend whose top part already reaches the divisor, so it
  // saturates the result as an overflow for any OFFSET below 2^21 - 2^19.
  localparam int QUOTIENT_BITS  = 22;
  localparam int REMAINDER_BITS = SLOPE_BITS + FRACTION_BITS > MAGNITUDE_BITS ?
                                  SLOPE_BITS + FRACTION_BITS : MAGNITUDE_BITS;
  localparam int WORK_BITS      = REMAINDER_BITS + QUOTIENT_BITS;

  // Multiply two code bits a clock, then divide one quotient bit a clock
  localparam int MULTIPLY_STEPS = CODE_BITS / 2;
  localparam int LAST_STEP      = MULTIPLY_STEPS + QUOTIENT_BITS - 1;
  localparam int STEP_BITS      = $clog2(LAST_STEP + 1);

  if (SLOPE <= 0 || OFFSET >= 1572864) begin : constants_out_of_range
    $error("himtherm_backend needs SLOPE above 0 and OFFSET below 1572864");
  end

  localparam logic signed [19:0] HIGHEST = 20'sh7ffff;
  localparam logic signed [19:0] LOWEST  = 20'sh80000;

  // Field positions in the work register
  // The slope product sits where the numerator SLOPE*code*2^13 needs it, with the code as its
  // low part. The trim word waits in the numerator's zero bits until the division.
  localparam int PRODUCT_LOW  = FRACTION_BITS;
  localparam int PRODUCT_HIGH = PRODUCT_LOW + CODE_BITS;
  localparam int PRODUCT_TOP  = PRODUCT_HIGH + SLOPE_BITS - 1;

  localparam int SLOPE_SUM_BITS = SLOPE_BITS + 2;
  localparam int TRIM_SUM_BITS  = TRIM_BITS + 2;
  localparam int TRIM_PRODUCT_BITS = TRIM_BITS + CODE_BITS;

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

  // Sequence the steps
  logic                 busy;
  logic                 finish;
  logic [STEP_BITS-1:0] step;
  logic                 multiplying;

  assign multiplying = step < STEP_BITS'(MULTIPLY_STEPS);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy   <= 1'b0;
      finish <= 1'b0;
      step   <= '0;
    end else if (start) begin
      busy   <= 1'b1;
      finish <= 1'b0;
      step   <= '0;
    end else if (busy) begin
      step <= step + 1'b1;
      if (step == STEP_BITS'(LAST_STEP)) begin
        busy   <= 1'b0;
        finish <= 1'b1;
      end
    end else begin
      finish <= 1'b0;
    end
  end

  // Registers
  logic [WORK_BITS-1:0]                work;
  logic signed [TRIM_PRODUCT_BITS-1:0] trim_product;
  logic [1:0]                          digit;
  logic signed [TRIM_BITS-1:0]         trim_held;

  assign digit     = work[PRODUCT_LOW+1:PRODUCT_LOW];
  assign trim_held = work[TRIM_BITS-1:0];

  // Add the slope multiple for two code bits
  logic [SLOPE_SUM_BITS-1:0] slope_multiple;
  logic [SLOPE_SUM_BITS-1:0] slope_sum;

  always_comb begin
    case (digit)
      2'd0:    slope_multiple = '0;
      2'd1:    slope_multiple = SLOPE_SUM_BITS'(SLOPE);
      2'd2:    slope_multiple = SLOPE_SUM_BITS'(2 * SLOPE);
      default: slope_multiple = SLOPE_SUM_BITS'(3 * SLOPE);
    endcase
  end

  assign slope_sum = SLOPE_SUM_BITS'(work[PRODUCT_TOP:PRODUCT_HIGH]) + slope_multiple;

  // Add the trim multiple for the same two bits
  logic signed [TRIM_SUM_BITS-1:0] trim_single;
  logic signed [TRIM_SUM_BITS-1:0] trim_triple;
  logic signed [TRIM_SUM_BITS-1:0] trim_multiple;
  logic signed [TRIM_SUM_BITS-1:0] trim_sum;

  assign trim_single = TRIM_SUM_BITS'(trim_held);
  assign trim_triple = trim_single + (trim_single <<< 1);

  always_comb begin
    case (digit)
      2'd0:    trim_multiple = '0;
      2'd1:    trim_multiple = trim_single;
      2'd2:    trim_multiple = trim_single <<< 1;
      default: trim_multiple = trim_triple;
    endcase
  end

  assign trim_sum = TRIM_SUM_BITS'($signed(trim_product[TRIM_PRODUCT_BITS-1:CODE_BITS])) +
                    trim_multiple;

  // Form the divisor
  logic signed [DIVISOR_BITS-1:0] divisor;
  logic                           overflow;

  assign divisor  = DIVISOR_BITS'(N_SUM * 8192) + DIVISOR_BITS'(trim_product);
  assign overflow = divisor[DIVISOR_BITS-1];

  // Try one quotient bit
  // The numerator's low 13 bits are zero, so those bits are fed as zeros while the trim word
  // shifts through their place.
  logic                      numerator_bit;
  logic [REMAINDER_BITS:0]   trial;
  logic [REMAINDER_BITS+1:0] difference;
  logic                      fits;
  logic [REMAINDER_BITS-1:0] remainder_next;

  assign numerator_bit  = work[QUOTIENT_BITS-1] &&
                          step < STEP_BITS'(MULTIPLY_STEPS + QUOTIENT_BITS - FRACTION_BITS);
  assign trial          = {work[WORK_BITS-1:QUOTIENT_BITS], numerator_bit};
  assign difference     = {1'b0, trial} - (REMAINDER_BITS + 2)'(divisor[MAGNITUDE_BITS-1:0]);
  assign fits           = !difference[REMAINDER_BITS+1];
  assign remainder_next = fits ? difference[REMAINDER_BITS-1:0] : trial[REMAINDER_BITS-1:0];

  // Capture code and trim, multiply, then divide
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      work         <= '0;
      trim_product <= '0;
    end else if (start) begin
      work         <= WORK_BITS'({code, (FRACTION_BITS - TRIM_BITS)'(0), trim});
      trim_product <= '0;
    end else if (busy && multiplying) begin
      work[PRODUCT_TOP:PRODUCT_LOW] <= {slope_sum, work[PRODUCT_HIGH-1:PRODUCT_LOW+2]};
      trim_product <= {trim_sum, trim_product[CODE_BITS-1:2]};
    end else if (busy) begin
      work <= {remainder_next, work[QUOTIENT_BITS-2:0], fits};
    end
  end

  // Subtract the offset and saturate
  logic signed [63:0] offset_difference;
  logic signed [19:0] result;

  assign offset_difference = $signed(64'(work[QUOTIENT_BITS-1:0])) - OFFSET;

  assign result = overflow || offset_difference > 64'(HIGHEST) ? HIGHEST :
                  offset_difference < 64'(LOWEST)               ? LOWEST  :
                  offset_difference[19:0];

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
