// Sequencer, band search, lock detection, reference watchdog, monitor sweep and registers of the LACOS PLL.
module lacos_logic
  import lacos_pkg::*;
(
  input  logic        rst_n,        // asynchronous power-on reset
  input  logic        clk_ref4,
  input  logic        fb4,
  input  logic        fbq,
  input  logic        pclk,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  input  logic        above,
  input  logic        below,
  input  logic        above_inner,
  input  logic        below_inner,
  input  logic        early,
  output logic [4:0]  band,
  output logic        preset,
  output logic        pump_en,
  output logic [5:0]  mon_code,
  output logic        lock
);

  // RESETS
  logic rst_ref_n, rst_fb_n, rst_p_n;

  lacos_reset_sync u_ref_reset (.clk(clk_ref4), .rst_n(rst_n), .rst_out_n(rst_ref_n));
  lacos_reset_sync u_fb_reset (.clk(fb4), .rst_n(rst_n), .rst_out_n(rst_fb_n));
  lacos_reset_sync u_p_reset (.clk(pclk), .rst_n(rst_n), .rst_out_n(rst_p_n));

  // ANALOG INPUTS
  logic above_sync, below_sync, above_inner_sync, below_inner_sync, early_sync;

  lacos_sync #(.WIDTH(5)) u_input_sync (
    .clk(clk_ref4), .rst_n(rst_ref_n),
    .d({above, below, above_inner, below_inner, early}),
    .q({above_sync, below_sync, above_inner_sync, below_inner_sync, early_sync})
  );

  // REFERENCE WATCHDOG
  logic no_ref, no_ref_ref, no_ref_p;
  logic [REF_COUNT_BITS-1:0] ref_count, ref_next, ref_gray;

  assign ref_next = ref_count + 1'b1;

  always_ff @(posedge clk_ref4 or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ref_count <= '0;
      ref_gray <= '0;
    end else begin
      ref_count <= ref_next;
      ref_gray <= ref_next ^ (ref_next >> 1);
    end

  lacos_watchdog u_watchdog (.fb4(fb4), .rst_n(rst_fb_n), .ref_gray(ref_gray), .no_ref(no_ref));
  lacos_sync u_no_ref_ref (.clk(clk_ref4), .rst_n(rst_ref_n), .d(no_ref), .q(no_ref_ref));
  lacos_sync u_no_ref_p (.clk(pclk), .rst_n(rst_p_n), .d(no_ref), .q(no_ref_p));

  // FREQUENCY COMPARATOR
  logic window_start, window_done;
  logic [TIMER_BITS-1:0] window_cycles;
  logic signed [POSITION_BITS:0] window_error;

  lacos_freq u_freq (
    .clk_ref4(clk_ref4), .rst_ref_n(rst_ref_n), .fb4(fb4), .fbq(fbq), .rst_fb_n(rst_fb_n),
    .start(window_start), .cycles(window_cycles), .done(window_done), .error(window_error)
  );

  // COMMANDS FROM THE REGISTER PORT
  logic start_toggle, monitor_toggle, start_sync, monitor_sync, start_seen, monitor_seen;
  logic start, monitor_start;

  lacos_sync #(.WIDTH(2)) u_command_sync (
    .clk(clk_ref4), .rst_n(rst_ref_n), .d({start_toggle, monitor_toggle}), .q({start_sync, monitor_sync})
  );

  always_ff @(posedge clk_ref4 or negedge rst_ref_n)
    if (!rst_ref_n) begin
      start_seen <= 1'b0;
      monitor_seen <= 1'b0;
    end else begin
      start_seen <= start_sync;
      monitor_seen <= monitor_sync;
    end

  assign start = start_sync != start_seen;
  assign monitor_start = monitor_sync != monitor_seen;

  // SEQUENCER
  logic lock_held, pump_held, cal_done, cal_fail, lost_lock, lost_toggle;

  lacos_sequencer u_sequencer (
    .clk(clk_ref4), .rst_n(rst_ref_n), .start(start),
    .above(above_sync), .below(below_sync), .above_inner(above_inner_sync), .below_inner(below_inner_sync),
    .no_ref(no_ref_ref),
    .window_start(window_start), .window_cycles(window_cycles), .window_done(window_done),
    .window_error(window_error),
    .band(band), .preset(preset), .pump_en(pump_held), .lock(lock_held),
    .cal_done(cal_done), .cal_fail(cal_fail), .lost_lock(lost_lock)
  );

  always_ff @(posedge clk_ref4 or negedge rst_ref_n)
    if (!rst_ref_n) lost_toggle <= 1'b0;
    else if (lost_lock) lost_toggle <= ~lost_toggle;

  // The watchdog overrides the stopped clk_ref4 domain directly.
  assign lock = lock_held && !no_ref;
  assign pump_en = pump_held && !no_ref;

  // MONITOR SWEEP
  logic [5:0] reading;
  logic reading_valid;

  lacos_monitor_sweep u_monitor (
    .clk(clk_ref4), .rst_n(rst_ref_n), .start(monitor_start), .early(early_sync),
    .mon_code(mon_code), .reading(reading), .valid(reading_valid)
  );

  // STATUS INTO PCLK
  logic lock_p, cal_done_p, cal_fail_p, reading_valid_p, lost_toggle_p;
  logic [4:0] band_p;
  logic [5:0] reading_p;

  lacos_handshake #(.WIDTH(15), .RESET_VALUE({3'b000, 5'(BAND_START), 7'd0})) u_status (
    .source_clk(clk_ref4), .source_rst_n(rst_ref_n),
    .source_data({lock_held, cal_done, cal_fail, band, reading_valid, reading}),
    .target_clk(pclk), .target_rst_n(rst_p_n),
    .target_data({lock_p, cal_done_p, cal_fail_p, band_p, reading_valid_p, reading_p})
  );

  lacos_sync u_lost_sync (.clk(pclk), .rst_n(rst_p_n), .d(lost_toggle), .q(lost_toggle_p));

  // REGISTERS
  lacos_regs u_regs (
    .pclk(pclk), .rst_n(rst_p_n), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready),
    .lock(lock_p), .cal_done(cal_done_p), .cal_fail(cal_fail_p), .band(band_p), .reading(reading_p),
    .reading_valid(reading_valid_p), .no_ref(no_ref_p), .lost_toggle(lost_toggle_p),
    .start_toggle(start_toggle), .monitor_toggle(monitor_toggle)
  );

endmodule
