// Reference watchdog on the feedback divide-by-4, which still runs when clk_ref4 stops or runs at a false rate.
module lacos_watchdog
  import lacos_pkg::*;
(
  input  logic                      fb4,
  input  logic                      rst_n,
  input  logic [REF_COUNT_BITS-1:0] ref_gray,   // Gray count of clk_ref4 cycles
  output logic                      no_ref
);

  function automatic logic [REF_COUNT_BITS-1:0] ref_from_gray(input logic [REF_COUNT_BITS-1:0] gray);
    logic [REF_COUNT_BITS-1:0] binary;
    binary = gray;
    for (int shift = 1; shift < REF_COUNT_BITS; shift++) binary ^= gray >> shift;
    return binary;
  endfunction

  // Every bit passes two stages, so each sample is one count or the next
  logic [REF_COUNT_BITS-1:0] gray_sync;

  lacos_sync #(.WIDTH(REF_COUNT_BITS)) u_count_sync (.clk(fb4), .rst_n(rst_n), .d(ref_gray), .q(gray_sync));

  // QUIET CHECK
  // The check watches the count's lowest Gray bit, which flips on every second clk_ref4 edge. In lock fb4 and
  // clk_ref4 rise together, and a bit that changed at every sampling edge could be read as steady for many
  // cycles, whereas each flip of this one is seen within one fb4 cycle.
  logic toggle_seen, steady;
  logic [4:0] quiet;

  assign steady = gray_sync[0] == toggle_seen;

  always_ff @(posedge fb4 or negedge rst_n)
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      quiet <= '0;
    end else begin
      toggle_seen <= gray_sync[0];
      if (!steady) quiet <= '0;
      else if (quiet != 5'(WATCHDOG_CYCLES)) quiet <= quiet + 1'b1;
    end

  // RATE CHECK
  // clk_ref4 cycles over the last RATE_WINDOW_CYCLES fb4 cycles, from the count's step in each fb4 cycle. A step
  // above 3 is kept as 3, which still reads as fast. The check is armed once the window has filled after reset.
  localparam int SUM_BITS = $clog2(3 * RATE_WINDOW_CYCLES + 1);
  localparam int FILL_BITS = $clog2(RATE_WINDOW_CYCLES + 1);

  logic [REF_COUNT_BITS-1:0] count, count_last, delta;
  logic [1:0] step, oldest;
  logic [2*RATE_WINDOW_CYCLES-1:0] history;
  logic [SUM_BITS-1:0] window_sum;
  logic [FILL_BITS-1:0] filled;
  logic armed, off_rate;

  assign count = ref_from_gray(gray_sync);
  assign delta = count - count_last;
  assign step = delta > REF_COUNT_BITS'(3) ? 2'd3 : delta[1:0];
  assign oldest = history[2*RATE_WINDOW_CYCLES-1 -: 2];
  assign armed = filled == FILL_BITS'(RATE_WINDOW_CYCLES);
  assign off_rate = armed && (window_sum > SUM_BITS'(RATE_FAST_COUNT) || window_sum < SUM_BITS'(RATE_SLOW_COUNT));

  always_ff @(posedge fb4 or negedge rst_n)
    if (!rst_n) begin
      count_last <= '0;
      history <= '0;
      window_sum <= '0;
      filled <= '0;
    end else begin
      count_last <= count;
      history <= {history[2*RATE_WINDOW_CYCLES-3:0], step};
      window_sum <= window_sum + SUM_BITS'(step) - SUM_BITS'(oldest);
      if (!armed) filled <= filled + 1'b1;
    end

  // FLAG
  always_ff @(posedge fb4 or negedge rst_n)
    if (!rst_n) no_ref <= 1'b0;
    else no_ref <= (steady && quiet == 5'(WATCHDOG_CYCLES)) || off_rate;

endmodule
