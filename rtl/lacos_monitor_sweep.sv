// Binary search of the monitor delay code on the sampler's early decisions.
module lacos_monitor_sweep
  import lacos_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,        // CTRL.monitor_start, one cycle
  input  logic       early,        // synchronised sampler decision
  output logic [5:0] mon_code,
  output logic [5:0] reading,      // signed, code less mid code
  output logic       valid
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    SAMPLE
  } state_t;

  state_t state;
  logic [2:0] search_bit;
  logic [3:0] timer;
  logic [4:0] samples, votes;
  logic [5:0] decided;

  // Early means the delayed reference edge still leads, so the code under trial is kept.
  assign decided = votes >= 5'(MONITOR_MAJORITY) ? mon_code : mon_code & ~(6'd1 << search_bit);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      mon_code <= 6'(MONITOR_MID);
      reading <= '0;
      valid <= 1'b0;
      search_bit <= '0;
      timer <= '0;
      samples <= '0;
      votes <= '0;
    end else if (start) begin
      valid <= 1'b0;
      mon_code <= 6'b100000;
      search_bit <= 3'd5;
      timer <= 4'(MONITOR_SETTLE_CYCLES);
      state <= SETTLE;
    end else
      case (state)
        SETTLE: begin
          timer <= timer - 1'b1;
          if (timer == 4'd1) begin
            samples <= '0;
            votes <= '0;
            state <= SAMPLE;
          end
        end

        SAMPLE:
          if (samples != 5'(MONITOR_SAMPLES)) begin
            samples <= samples + 1'b1;
            votes <= votes + 5'(early);
          end else if (search_bit == 3'd0) begin
            mon_code <= decided;
            reading <= decided - 6'(MONITOR_MID);
            valid <= 1'b1;
            state <= IDLE;
          end else begin
            mon_code <= decided | (6'd1 << (search_bit - 1'b1));
            search_bit <= search_bit - 1'b1;
            timer <= 4'(MONITOR_SETTLE_CYCLES);
            state <= SETTLE;
          end

        default: ;
      endcase

endmodule
