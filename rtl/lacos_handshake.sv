// Bus crossing with a request toggle that qualifies the held data.
module lacos_handshake #(
  parameter int WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic [WIDTH-1:0] source_data,
  input  logic             target_clk,
  input  logic             target_rst_n,
  output logic [WIDTH-1:0] target_data
);

  logic [WIDTH-1:0] held;
  logic request, request_sync, request_seen, acknowledge_sync;

  // SOURCE
  // A new value is held only after the last one has been acknowledged.
  always_ff @(posedge source_clk or negedge source_rst_n)
    if (!source_rst_n) begin
      held <= RESET_VALUE;
      request <= 1'b0;
    end else if (request == acknowledge_sync && source_data != held) begin
      held <= source_data;
      request <= ~request;
    end

  lacos_sync u_acknowledge_sync (.clk(source_clk), .rst_n(source_rst_n), .d(request_seen), .q(acknowledge_sync));

  // TARGET
  lacos_sync u_request_sync (.clk(target_clk), .rst_n(target_rst_n), .d(request), .q(request_sync));

  always_ff @(posedge target_clk or negedge target_rst_n)
    if (!target_rst_n) begin
      target_data <= RESET_VALUE;
      request_seen <= 1'b0;
    end else if (request_sync != request_seen) begin
      target_data <= held;
      request_seen <= request_sync;
    end

endmodule
