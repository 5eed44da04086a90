// Timing constants and helpers shared by the LACOS logic.
package lacos_pkg;

  // BAND SEARCH WINDOWS (clk_ref4 cycles)
  localparam int COARSE_WINDOW_CYCLES = 128;
  localparam int FINE_WINDOW_CYCLES = 256;
  localparam int NEIGHBOUR_WINDOW_CYCLES = 512;
  localparam int BAND_SETTLE_CYCLES = 8;

  // PRESET, SETTLING AND INNER CHECK (clk_ref4 cycles)
  // 512 cycles hold preset for at least 4.1 us at the fastest clk_ref4 (125 MHz)
  localparam int PRESET_HOLD_CYCLES = 512;
  localparam int RELEASE_GAP_CYCLES = 2;
  localparam int LOOP_SETTLE_CYCLES = 375;
  localparam int INNER_CHECK_CYCLES = 64;
  localparam int MOVE_LIMIT = 2;

  // LOCK DETECTION (clk_ref4 cycles, counts at fvco/32)
  localparam int LOCK_WINDOW_CYCLES = 128;
  localparam int LOCK_WINDOWS = 2;
  localparam int LOCK_TOLERANCE = 1;
  localparam int LOSS_TOLERANCE = 4;
  localparam int LOCK_TIMEOUT_WINDOWS = 16;

  // REFERENCE WATCHDOG (fb4 cycles)
  // The reference toggle flips every second clk_ref4 cycle, and two synchroniser stages and the output flop
  // come on top, so no_ref rises within 16 fb4 cycles of the last clk_ref4 edge
  localparam int WATCHDOG_CYCLES = 10;
  // A legal search leaves fb4 within 0.857 to 1.163 times clk_ref4 (every code of the oscillator tables at
  // vctrl 0 to 1.2 V against 15.5 and 16.0 GHz), so the rate check reads clk_ref4 as false only beyond 25%
  // either way, that is more than 40 or fewer than 24 cycles in 32. A clock 2.5 times too fast passes 40 after
  // 6 cycles, and with the synchroniser no_ref comes within 16 fb4 cycles of its start.
  localparam int RATE_WINDOW_CYCLES = 32;
  localparam int RATE_FAST_COUNT = 40;
  localparam int RATE_SLOW_COUNT = 24;
  localparam int REF_COUNT_BITS = 4;     // clk_ref4 Gray count into fb4

  // MONITOR SWEEP (clk_ref4 cycles)
  localparam int MONITOR_SETTLE_CYCLES = 4;
  localparam int MONITOR_SAMPLES = 16;
  localparam int MONITOR_MAJORITY = 9;

  // CODES AND WIDTHS
  localparam int BAND_START = 16;
  localparam int MONITOR_MID = 32;
  localparam int COUNTER_BITS = 12;
  // Counter and the two Johnson bits
  localparam int POSITION_BITS = 14;
  localparam int TIMER_BITS = 10;

  function automatic logic [COUNTER_BITS-1:0] to_gray(input logic [COUNTER_BITS-1:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  function automatic logic [COUNTER_BITS-1:0] from_gray(input logic [COUNTER_BITS-1:0] gray);
    logic [COUNTER_BITS-1:0] binary;
    binary[COUNTER_BITS-1] = gray[COUNTER_BITS-1];
    for (int i = COUNTER_BITS - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

endpackage
