// Reference watchdog on the feedback divide-by-4, which still runs when clk_ref4 stops.
module lacos_watchdog
  import lacos_pkg::*;
(
  input  logic fb4,
  input  logic rst_n,
  input  logic ref_toggle,      // flips on every second clk_ref4 cycle
  output logic no_ref
);

  logic toggle_sync, toggle_seen;
  logic [4:0] quiet;

  lacos_sync u_toggle_sync (.clk(fb4), .rst_n(rst_n), .d(ref_toggle), .q(toggle_sync));

  always_ff @(posedge fb4 or negedge rst_n)
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      quiet <= '0;
      no_ref <= 1'b0;
    end else begin
      toggle_seen <= toggle_sync;
      if (toggle_sync != toggle_seen) begin
        quiet <= '0;
        no_ref <= 1'b0;
      end else if (quiet == 5'(WATCHDOG_CYCLES)) begin
        no_ref <= 1'b1;
      end else begin
        quiet <= quiet + 1'b1;
      end
    end

endmodule
