// Register port on pclk: CTRL, STATUS and MONITOR.
module lacos_regs (
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  input  logic        lock,             // status already in the pclk domain
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic [4:0]  band,
  input  logic [5:0]  reading,
  input  logic        reading_valid,
  input  logic        no_ref,
  input  logic        lost_toggle,      // flips at each loss of lock
  output logic        start_toggle,     // flips at each CTRL.start write
  output logic        monitor_toggle    // flips at each CTRL.monitor_start write
);

  localparam logic [3:0] CTRL = 4'h0;
  localparam logic [3:0] STATUS = 4'h4;
  localparam logic [3:0] MONITOR = 4'h8;

  logic write, read_setup, lost_lock, lost_seen, no_ref_seen, clear;
  logic unused_pwdata;

  assign unused_pwdata = ^{pwdata[31:4], pwdata[2]};

  assign pready = 1'b1;
  assign write = psel && penable && pwrite;
  assign read_setup = psel && !penable && !pwrite;
  assign clear = write && paddr == STATUS && pwdata[3];

  // COMMANDS
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      start_toggle <= 1'b0;
      monitor_toggle <= 1'b0;
    end else if (write && paddr == CTRL) begin
      if (pwdata[0]) start_toggle <= ~start_toggle;
      if (pwdata[1]) monitor_toggle <= ~monitor_toggle;
    end

  // STICKY LOSS OF LOCK
  // A missing reference counts as a loss, so the flag is set here where pclk still runs.
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      lost_lock <= 1'b0;
      lost_seen <= 1'b0;
      no_ref_seen <= 1'b0;
    end else begin
      lost_seen <= lost_toggle;
      no_ref_seen <= no_ref;
      if ((lost_toggle != lost_seen) || (no_ref && !no_ref_seen)) lost_lock <= 1'b1;
      else if (clear) lost_lock <= 1'b0;
    end

  // READ DATA
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) prdata <= '0;
    else if (read_setup)
      case (paddr)
        STATUS: prdata <= {19'd0, band, 3'd0, no_ref, lost_lock, cal_fail, cal_done, lock && !no_ref};
        MONITOR: prdata <= {23'd0, reading_valid, 2'd0, reading};
        default: prdata <= '0;
      endcase

endmodule
