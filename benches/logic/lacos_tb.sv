// Testbench top that plays the plant's edges into the logic in batches and runs pclk.
`timescale 1ps / 1fs
module lacos_tb;

  localparam int SLOTS = 64;
  localparam int SLOT_BITS = 40;

  logic        rst_n;                // unknown until the bench asserts reset
  logic        clk_ref4 = 1'b0, fb4 = 1'b0, fbq = 1'b0;
  logic        above = 1'b0, below = 1'b0, above_inner = 1'b0, below_inner = 1'b0, early = 1'b0;
  logic        pclk = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic        pclk_run = 1'b1;
  wire  [31:0] prdata;
  wire         pready;
  wire  [4:0]  band;
  wire         preset, pump_en, lock;
  wire  [5:0]  mon_code;

  // PCLK, 50 MHz
  always #10000 if (pclk_run) pclk = ~pclk;

  // EVENT PLAYER
  // The batch holds a 16-bit header (event count and a flip bit so that every batch differs) and one slot
  // per event: a 32-bit delay in fs after the previous event, a 4-bit signal number and the new level.
  logic [16+SLOTS*SLOT_BITS-1:0] batch = '0;

  always @(batch) begin : player
    logic [SLOT_BITS-1:0] slot;
    for (int i = 0; i < int'(batch[7:0]); i++) begin
      slot = batch[16+i*SLOT_BITS +: SLOT_BITS];
      if (slot[31:0] != 0) #(real'(slot[31:0]) * 1.0e-3);
      case (slot[35:32])
        4'd0: clk_ref4 = slot[36];
        4'd1: fb4 = slot[36];
        4'd2: fbq = slot[36];
        4'd3: above = slot[36];
        4'd4: below = slot[36];
        4'd5: above_inner = slot[36];
        4'd6: below_inner = slot[36];
        4'd7: early = slot[36];
        default: ;
      endcase
    end
  end

  lacos_logic u_logic (.*);

endmodule
