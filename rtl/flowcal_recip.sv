// Newton-Raphson reciprocal

module flowcal_recip #(
  parameter int WIDTH      = 24,
  parameter int FRAC       = 18,
  parameter int ITERATIONS = 3
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    flush,
  input  logic                    start,
  input  logic signed [WIDTH-1:0] value,
  output logic signed [WIDTH-1:0] result,
  output logic                    done
);

  localparam logic signed [WIDTH-1:0] TWO = WIDTH'(2) <<< FRAC;
  localparam logic signed [2*WIDTH-1:0] HALF_LSB = (2*WIDTH)'(1) <<< (FRAC - 1);
  localparam int STEPS = 2 * ITERATIONS;

  logic signed [WIDTH-1:0]   divisor;
  logic signed [WIDTH-1:0]   estimate;
  logic signed [WIDTH-1:0]   error_term;
  logic [$clog2(STEPS+1)-1:0] steps_left;
  logic signed [WIDTH-1:0]   factor;
  logic signed [2*WIDTH-1:0] product;
  logic signed [WIDTH-1:0]   scaled;

  // Alternate y*x and x*(2 - y*x) on one multiplier
  assign factor  = steps_left[0] ? (TWO - error_term) : divisor;
  assign product = estimate * factor;
  assign scaled  = WIDTH'((product + HALF_LSB) >>> FRAC);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divisor    <= '0;
      estimate   <= '0;
      error_term <= '0;
      steps_left <= '0;
      done       <= 1'b0;
    end else if (flush) begin
      steps_left <= '0;
      done       <= 1'b0;
    end else if (start) begin
      // Start from the tangent at 1, which is close enough for a value within 30% of 1
      divisor    <= value;
      estimate   <= TWO - value;
      steps_left <= ($clog2(STEPS+1))'(STEPS);
      done       <= 1'b0;
    end else if (steps_left != 0) begin
      if (steps_left[0])
        estimate <= scaled;
      else
        error_term <= scaled;
      steps_left <= steps_left - 1'b1;
      done       <= (steps_left == 1);
    end else begin
      done <= 1'b0;
    end
  end

  assign result = estimate;

endmodule
