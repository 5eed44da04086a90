// Frequency comparator counting feedback edges (fvco/32) over a window of clk_ref4 cycles.
module lacos_freq
  import lacos_pkg::*;
(
  input  logic                        clk_ref4,
  input  logic                        rst_ref_n,
  input  logic                        fb4,       // Johnson q0 of the feedback divide-by-4
  input  logic                        fbq,       // Johnson q1, one feedback period behind q0
  input  logic                        rst_fb_n,
  input  logic                        start,
  input  logic [TIMER_BITS-1:0]       cycles,
  output logic                        done,
  output logic signed [POSITION_BITS:0] error     // count less the reference count (4 per cycle)
);

  // FEEDBACK COUNTERS
  // The rising-edge counter runs on fb4, and a copy of it is taken on the falling edge. Whatever the Johnson
  // state, one of the two is then two feedback periods from its next change. The copy is taken rather than
  // counted so that both hold the same count from reset, however many edges the reset release let pass.
  logic [COUNTER_BITS-1:0] rise_binary;
  logic [COUNTER_BITS-1:0] rise_gray, fall_gray;
  logic [COUNTER_BITS-1:0] rise_gray_out, fall_gray_out;

  always_ff @(posedge fb4 or negedge rst_fb_n)
    if (!rst_fb_n) begin
      rise_binary <= '0;
      rise_gray <= '0;
    end else begin
      rise_binary <= rise_binary + 1'b1;
      rise_gray <= to_gray(rise_binary + 1'b1);
    end

  always_ff @(negedge fb4 or negedge rst_fb_n)
    if (!rst_fb_n) fall_gray <= '0;
    else fall_gray <= rise_gray;

  // The testbench defines LACOS_COUNTER_DELAY to give the counters a clock-to-output delay, since in
  // zero-delay simulation they change together with the Johnson bits and the capture hazard never shows.
`ifdef LACOS_COUNTER_DELAY
  assign #(`LACOS_COUNTER_DELAY) rise_gray_out = rise_gray;
  assign #(`LACOS_COUNTER_DELAY) fall_gray_out = fall_gray;
`else
  assign rise_gray_out = rise_gray;
  assign fall_gray_out = fall_gray;
`endif

  // CAPTURE
  // Every bit passes exactly two stages, so the Johnson state and both counters are sampled at one edge.
  logic [COUNTER_BITS-1:0] rise_sync, fall_sync;
  logic [1:0] johnson_sync;

  lacos_sync #(.WIDTH(COUNTER_BITS)) u_rise_sync (.clk(clk_ref4), .rst_n(rst_ref_n), .d(rise_gray_out), .q(rise_sync));
  lacos_sync #(.WIDTH(COUNTER_BITS)) u_fall_sync (.clk(clk_ref4), .rst_n(rst_ref_n), .d(fall_gray_out), .q(fall_sync));
  lacos_sync #(.WIDTH(2)) u_johnson_sync (.clk(clk_ref4), .rst_n(rst_ref_n), .d({fbq, fb4}), .q(johnson_sync));

  // Feedback edges seen so far. Near a rising edge of fb4 (states 00 and 01) the falling-edge copy is steady,
  // near a falling edge (11 and 10) the rising-edge copy is.
  logic [POSITION_BITS-1:0] position;
  logic [POSITION_BITS-1:0] rise_edges, fall_edges;

  assign rise_edges = {from_gray(rise_sync), 2'b00};
  assign fall_edges = {from_gray(fall_sync), 2'b00};

  always_ff @(posedge clk_ref4 or negedge rst_ref_n)
    if (!rst_ref_n) position <= '0;
    else
      case (johnson_sync)
        2'b00: position <= fall_edges;
        2'b01: position <= fall_edges + POSITION_BITS'(1);
        2'b11: position <= rise_edges - POSITION_BITS'(2);
        default: position <= rise_edges - POSITION_BITS'(1);
      endcase

  // WINDOW
  logic [POSITION_BITS-1:0] start_position;
  logic [TIMER_BITS-1:0] remaining, length;
  logic running;
  logic [POSITION_BITS-1:0] difference;

  assign difference = position - start_position;

  always_ff @(posedge clk_ref4 or negedge rst_ref_n)
    if (!rst_ref_n) begin
      start_position <= '0;
      remaining <= '0;
      length <= '0;
      running <= 1'b0;
      done <= 1'b0;
      error <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        start_position <= position;
        remaining <= cycles - 1'b1;
        length <= cycles;
        running <= 1'b1;
      end else if (running) begin
        if (remaining == '0) begin
          running <= 1'b0;
          done <= 1'b1;
          error <= $signed({1'b0, difference}) - $signed({3'b000, length, 2'b00});
        end else begin
          remaining <= remaining - 1'b1;
        end
      end
    end

endmodule
