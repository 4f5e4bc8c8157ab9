`timescale 1ps/1fs

module tb;

  localparam logic [4:0] CTRL           = 5'h00;
  localparam logic [4:0] STATUS         = 5'h03;
  localparam logic [4:0] COUNT_LOW      = 5'h05;
  localparam logic [4:0] MON_COUNT_LOW  = 5'h07;
  localparam logic [4:0] WAIT_BIAS      = 5'h09;
  localparam logic [4:0] WAIT_PRESET    = 5'h0A;

  localparam logic [7:0] ENABLE        = 8'h01;
  localparam logic [7:0] START         = 8'h02;
  localparam logic [7:0] BAND_OVERRIDE = 8'h10;
  localparam logic [7:0] TRIM_OVERRIDE = 8'h20;

  localparam logic [3:0] S_ACQUIRE = 4'd11;
  localparam logic [3:0] S_LOCKED  = 4'd12;
  localparam logic [3:0] S_FAILED  = 4'd13;

  localparam real    REF_HZ = 50.0e6;
  localparam integer WINDOW = 256;
  localparam integer DETECT_SPAN = 4 * WINDOW;


  `include "logic_port.svh"

  always #10000 ref_clk = ~ref_clk;

  // ideal TAP and FB, with TAP at a chosen ratio to REF
  bit     clocks_on = 1'b0;
  integer tap_n = 12;
  real    tap_error = 0.0;
  real    up_ratio = 0.0;
  real    down_ratio = 0.0;
  bit     follows_band = 1'b0;
  real    band_ratio [0:7];
  real    tap_shift = 0.0;
  real    tap_shift_taken;
  real    tap_rise = 0.0;
  logic   tap = 1'b0;
  logic   fb = 1'b0;

  function automatic real tap_ratio;
    if (fup === 1'b1 && up_ratio > 0.0)
      return up_ratio;
    if (fdn === 1'b1 && down_ratio > 0.0)
      return down_ratio;
    if (follows_band)
      return band_ratio[band];
    return tap_n / 8.0 * (1.0 + tap_error);
  endfunction

  initial begin
    wait (clocks_on);
    @(posedge ref_clk);
    #1000;
    fork
      forever begin
        fb = ~fb;
        #(1.0e12 / (2.0 * REF_HZ));
      end
      forever begin
        tap = ~tap;
        if (tap)
          tap_rise = $realtime;
        tap_shift_taken = tap_shift;
        tap_shift = 0.0;
        #(1.0e12 / (2.0 * REF_HZ * tap_ratio()) + tap_shift_taken);
      end
    join
  end

  // The logic runs in the first part, and the monitor's own path in the second, each with the
  // other's clocks stopped.
  bit   logic_on = 1'b1;
  bit   path_on = 1'b0;
  logic logic_ref;
  logic path_ref;
  assign logic_ref = ref_clk & logic_on;
  assign path_ref = ref_clk & path_on;

  rajtik_logic calibration (
    .ref_clk(logic_ref), .rst_n(rst_n), .tap(tap & logic_on), .fb(fb & logic_on), .wlo(1'b0), .whi(1'b0),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
    .en(en), .pden(pden), .hold(hold), .preset(preset), .fup(fup), .fdn(fdn), .cmpck(cmpck),
    .band(band), .div(div), .trim(trim), .lock(lock), .loss_of_lock(loss_of_lock),
    .band_fail(band_fail), .trim_fail(trim_fail), .vint_warn(vint_warn), .mon_flag(mon_flag)
  );

  // the monitor's path as in rajtik_logic: TAP counter, crossing into REF and copies of the
  // monitor, started 64 cycles apart
  localparam integer COPIES = 4;

  logic [9:0]        path_gray;
  logic [9:0]        path_count;
  logic [1:0]        path_mode = 2'b00;
  logic [COPIES-1:0] copy_run = '0;
  logic              copy_clear = 1'b0;
  logic [COPIES-1:0] copy_far;
  logic [COPIES-1:0] copy_flag;
  logic [7:0]        copy_timer [COPIES];

  rajtik_gray_counter #(.WIDTH(10)) path_counter (.clk(tap & path_on), .rst_n(rst_n), .gray(path_gray));

  rajtik_gray_sync #(.WIDTH(10), .FALLING(1'b0)) path_sync (
    .clk(path_ref), .rst_n(rst_n), .gray(path_gray), .binary(path_count)
  );

  integer onset_cycles = 0;
  integer copy_rise [COPIES];

  for (genvar k = 0; k < COPIES; k++) begin : copies
    rajtik_monitor #(.COUNT_WIDTH(10)) monitor (
      .clk(path_ref), .rst_n(rst_n), .run(copy_run[k]), .mode(path_mode), .tap_count(path_count),
      .clear(copy_clear), .far(copy_far[k]), .good(), .flag(copy_flag[k]), .count()
    );
    assign copy_timer[k] = monitor.timer;

    always @(posedge copy_flag[k])
      if (copy_rise[k] < 0)
        copy_rise[k] = onset_cycles + 1;
  end


  task automatic next_cycle;
    @(posedge ref_clk);
    #1;
  endtask





  // start with both codes written, the search and the trim skipped
  task automatic quick_start(input integer n, input string what);
    tap_n = n;
    write_register(CTRL, BAND_OVERRIDE | TRIM_OVERRIDE | mode_bits(n));
    write_register(CTRL, ENABLE | START | BAND_OVERRIDE | TRIM_OVERRIDE | mode_bits(n));
    wait_state(S_LOCKED, 400, what);
    write_register(STATUS, 8'hA2);
  endtask

  // a persistent 1% error held for ten monitor windows after its first flag, the monitor started
  localparam integer HELD_WINDOWS = 10;

  bit     rise_watch = 1'b0;
  integer lock_rises = 0;

  always @(posedge lock)
    if (rise_watch)
      lock_rises++;

  task automatic relock_case(input integer n);
    string      what;
    integer     rises;
    integer     pause;
    logic [7:0] status;
    what = $sformatf("monitor relock, N = %0d", n);
    tap_error = 0.0;
    quick_start(n, what);

    for (int sign = 1; sign >= -1; sign -= 2) begin
      rises = lock_rises;
      rise_watch = 1'b1;
      tap_error = 0.01 * sign;
      pause = 0;
      while (lock === 1'b1 && pause < DETECT_SPAN) begin
        next_cycle;
        pause++;
      end
      check(lock === 1'b0, $sformatf("%s, error %s1%%: LOCK falls", what, sign > 0 ? "+" : "-"));

      // both sticky bits cleared once a window after the first flag, then STATUS read 1 to 244
      // cycles later
      for (int window = 0; window < HELD_WINDOWS; window++) begin
        pause = 1 + 27 * window;
        write_register(STATUS, 8'h22);
        repeat (pause) next_cycle;
        read_register(STATUS, status);
        check(status[0] === 1'b0, $sformatf("%s, error %s1%%: STATUS 0x%02h %0d cycles after a clear", what,
                                            sign > 0 ? "+" : "-", status, pause));
        repeat (WINDOW - 4 - pause) next_cycle;
      end

      rise_watch = 1'b0;
      tap_error = 0.0;
      $display("monitor relock: N = %0d, error %s1%%, LOCK rose %0d times in %0d windows", n, sign > 0 ? "+" : "-",
               lock_rises - rises, HELD_WINDOWS);
      check(loss_of_lock === 1'b1 && lock === 1'b0, $sformatf("%s: LOSS_OF_LOCK set again after the clears", what));
      wait_state(S_LOCKED, 3 * WINDOW, $sformatf("%s: LOCK returns once the error ends", what));
    end
    write_register(CTRL, mode_bits(n));
  endtask

  // reads whose low byte is taken in the last cycle before the register changes
  integer mixed_reads = 0;
  integer straddled_reads = 0;
  bit     count_watch = 1'b0;

  task automatic read_across(input logic [4:0] low_address, input string what);
    logic [15:0] earlier;
    logic [15:0] later;
    logic [15:0] value;
    earlier = low_address == COUNT_LOW ? calibration.count : calibration.mon_count;
    reg_addr = low_address;
    @(negedge ref_clk);
    value[7:0] = reg_rdata;
    reg_addr = low_address + 5'd1;
    @(negedge ref_clk);
    value[15:8] = reg_rdata;
    later = low_address == COUNT_LOW ? calibration.count : calibration.mon_count;
    if (earlier[15:8] != later[15:8])
      straddled_reads++;
    if (value !== earlier && value !== later) begin
      mixed_reads++;
      $display("%s: read 0x%04h across a change from 0x%04h to 0x%04h (at %.3f us)", what, value, earlier, later,
               $realtime / 1.0e6);
    end
  endtask

  // every COUNT update of the search and the trim is read across while watched
  always begin
    wait (count_watch);
    @(negedge ref_clk);
    if (count_watch && calibration.sequencer.window_end === 1'b1 && calibration.state >= 4'd3
        && calibration.state <= 4'd9 && calibration.state != 4'd6)
      read_across(COUNT_LOW, "COUNT");
  end

  // N = 8 with TAP half a count a window slow, so that windows read 255 and 256 in turn
  task automatic monitor_count_reads;
    integer straddled;
    tap_error = -0.5 / WINDOW;
    quick_start(8, "MON_COUNT reads");
    straddled = straddled_reads;
    for (int window = 0; window < 8; window++) begin
      @(negedge ref_clk);
      while (calibration.monitor.window_end !== 1'b1)
        @(negedge ref_clk);
      read_across(MON_COUNT_LOW, "MON_COUNT");
    end
    $display("MON_COUNT reads: %0d of 8 across a change of the high byte", straddled_reads - straddled);
    check(straddled_reads - straddled >= 6 && lock === 1'b1 && mon_flag === 1'b0,
          "MON_COUNT reads: windows of 255 and 256 read across their ends, locked without a flag");
    tap_error = 0.0;
    write_register(CTRL, mode_bits(8));
  endtask

  // trims with C_dn = 250 and C_up = 250 + D6
  localparam integer DOWN_COUNT = 250;

  task automatic trim_on_counts(input integer n, input integer difference);
    string  what;
    real    unrounded;
    integer expected;
    bit     expected_fail;
    what = $sformatf("trim boundary, N = %0d, D6 = %0d", n, difference);
    down_ratio = DOWN_COUNT / 128.0;
    up_ratio = (DOWN_COUNT + difference) / 128.0;
    write_register(CTRL, BAND_OVERRIDE | mode_bits(n));
    write_register(CTRL, ENABLE | START | BAND_OVERRIDE | mode_bits(n));
    count_watch = 1'b1;
    wait_state(S_ACQUIRE, 600, what);
    count_watch = 1'b0;

    unrounded = 156.24 * n / difference - 15.0;
    if (difference <= 0) begin
      expected = 15;
      expected_fail = 1'b1;
    end else if (unrounded < -0.5) begin
      expected = 0;
      expected_fail = 1'b1;
    end else if (unrounded > 15.5) begin
      expected = 15;
      expected_fail = 1'b1;
    end else begin
      expected = $rtoi(unrounded + 0.5);
      expected_fail = 1'b0;
    end
    if (difference > 0)
      $display("%s: unrounded code %.3f, TRIM %0d, TRIM_FAIL %b", what, unrounded, trim, trim_fail);
    else
      $display("%s: no gain, TRIM %0d, TRIM_FAIL %b", what, trim, trim_fail);
    check(calibration.sequencer.up_count == DOWN_COUNT + difference
          && calibration.sequencer.down_count == DOWN_COUNT,
          $sformatf("%s: counts %0d and %0d", what, calibration.sequencer.up_count,
                    calibration.sequencer.down_count));
    check(trim === expected && trim_fail === expected_fail,
          $sformatf("%s: TRIM %0d and TRIM_FAIL %b, expected %0d and %b", what, trim, trim_fail, expected,
                    expected_fail));
    write_register(CTRL, BAND_OVERRIDE | mode_bits(n));
  endtask

  // D6 one count either side of a code boundary and of a limit in each mode, the boundary at
  // 2·15624·N / (100·(31 + 2·code)) between code and code + 1
  task automatic trim_boundaries;
    trim_on_counts(12, 87);
    trim_on_counts(12, 88);
    trim_on_counts(12, 129);
    trim_on_counts(12, 130);
    trim_on_counts(10, 100);
    trim_on_counts(10, 101);
    trim_on_counts(10, 51);
    trim_on_counts(10, 52);
    trim_on_counts(8, 42);
    trim_on_counts(8, 43);
    trim_on_counts(8, 0);
    trim_on_counts(8, 1);
    up_ratio = 0.0;
    down_ratio = 0.0;
  endtask

  // a search with TAP following BAND and every band too fast, its long counts above 255
  task automatic failed_search;
    string  what;
    integer cycles;
    integer trim_before;
    what = "search with every band too fast, N = 12";
    for (int code = 0; code < 8; code++)
      band_ratio[code] = 2.1 * 12 / 8.0 * (1.0 + 0.1 * code);
    follows_band = 1'b1;
    trim_before = trim;
    write_register(CTRL, mode_bits(12));
    write_register(CTRL, ENABLE | START | mode_bits(12));
    count_watch = 1'b1;
    cycles = 0;
    while (calibration.state !== S_FAILED && calibration.state !== S_ACQUIRE && cycles < 2000) begin
      next_cycle;
      cycles++;
    end
    count_watch = 1'b0;
    follows_band = 1'b0;
    repeat (4) next_cycle;
    check(calibration.state === S_FAILED && band_fail === 1'b1 && band === 3'd0,
          $sformatf("%s: BAND_FAIL with band 0", what));
    check(en === 1'b1 && hold === 1'b1 && pden === 1'b0 && preset === 2'b01 && fup === 1'b0 && fdn === 1'b0
          && trim === trim_before, $sformatf("%s: EN and HOLD high, PDEN low, PRESET at vmid and TRIM %0d kept",
                                             what, trim));
    write_register(CTRL, mode_bits(12));
  endtask

  // steady errors, each counted over whole windows of one monitor on the path
  localparam integer COUNTED_WINDOWS = 4;

  bit     threshold_watch = 1'b0;
  integer threshold_windows = 0;
  integer threshold_flags = 0;

  always @(posedge ref_clk)
    if (threshold_watch && copies[0].monitor.window_end === 1'b1) begin
      threshold_windows++;
      if (copies[0].monitor.near !== 1'b1)
        threshold_flags++;
    end

  task automatic steady_error(input integer n, input real error, input integer lowest, input integer highest);
    tap_error = error;
    next_cycle;
    while (copy_timer[0] !== 8'd255)
      next_cycle;
    threshold_windows = 0;
    threshold_flags = 0;
    threshold_watch = 1'b1;
    while (threshold_windows < COUNTED_WINDOWS)
      next_cycle;
    threshold_watch = 1'b0;
    $display("monitor threshold: N = %0d, error %+.3f%% (%+.2f counts a window), %0d of %0d windows flagged", n,
             100.0 * error, 32.0 * n * error, threshold_flags, threshold_windows);
    check(threshold_flags >= lowest && threshold_flags <= highest,
          $sformatf("monitor threshold, N = %0d, error %+.3f%%: %0d windows flagged, expected %0d to %0d", n,
                    100.0 * error, threshold_flags, lowest, highest));
  endtask

  task automatic threshold_case(input integer n);
    real count;
    count = 32.0 * n;
    tap_n = n;
    path_mode = mode_bits(n) >> 2;
    steady_error(n, 0.95 / count, 0, 0);
    steady_error(n, -0.95 / count, 0, 0);
    steady_error(n, 0.005, 1, COUNTED_WINDOWS);
    steady_error(n, -0.005, 1, COUNTED_WINDOWS);
    steady_error(n, 2.05 / count, COUNTED_WINDOWS, COUNTED_WINDOWS);
    steady_error(n, -2.05 / count, COUNTED_WINDOWS, COUNTED_WINDOWS);
    tap_error = 0.0;
  endtask

  // The TAP count that the path's monitors sum, one sample a cycle. Every phase of the window is
  // judged from it after the run, and the copies check that judgement at four phases.
  localparam integer TRACE_LENGTH = 2048;
  localparam integer PLACES = 10;

  bit     trace_on = 1'b0;
  integer trace_length = 0;
  integer trace [TRACE_LENGTH];

  always @(negedge ref_clk)
    if (trace_on && trace_length < TRACE_LENGTH) begin
      trace[trace_length] = path_count;
      trace_length++;
    end

  // TAP rising edges are moved to a given delay after a REF rising edge, modulo the span after
  // which their pattern against REF repeats
  task automatic place_tap(input real delay, input real span);
    real shift;
    @(posedge ref_clk);
    shift = delay + ($realtime - tap_rise);
    tap_shift = shift - span * $floor(shift / span);
  endtask

  // Eight places spread evenly over the span and one within 1/128 of it on either side of a REF
  // edge, where a step waits longest for its first extra or missing count.
  function automatic real place_fraction(input integer place);
    if (place < 8)
      return (place + 0.5) / 8.0;
    return place == 8 ? 1.0 / 128.0 : 127.0 / 128.0;
  endfunction

  // a 1% step of TAP with its edges at each place against REF, every onset phase judged
  task automatic step_sweep(input integer n);
    real    span;
    string  what;
    integer onset_sample;
    integer copy_phase [COPIES];
    span = n == 8 ? 20000.0 : (n == 10 ? 4000.0 : 20000.0 / 3.0);
    tap_n = n;
    tap_error = 0.0;
    path_mode = mode_bits(n) >> 2;

    for (int place = 0; place < PLACES; place++)
      for (int sign = 1; sign >= -1; sign -= 2) begin
        what = $sformatf("monitor detect: step %0d, N = %0d, error %s1%%", place, n, sign > 0 ? "+" : "-");
        repeat (4) next_cycle;
        place_tap(place_fraction(place) * span, span);
        trace_length = 0;
        trace_on = 1'b1;
        repeat (WINDOW + 2) next_cycle;
        copy_clear = 1'b1;
        next_cycle;
        copy_clear = 1'b0;

        for (int k = 0; k < COPIES; k++) begin
          copy_rise[k] = -1;
          copy_phase[k] = WINDOW - 1 - copy_timer[k];
        end
        onset_cycles = 0;
        onset_sample = trace_length - 1;
        tap_error = 0.01 * sign;
        while ((copy_flag != '1 || onset_cycles < 2 * WINDOW + 8) && onset_cycles < DETECT_SPAN) begin
          next_cycle;
          onset_cycles++;
        end
        tap_error = 0.0;
        trace_on = 1'b0;

        for (int k = 0; k < COPIES; k++)
          if (copy_rise[k] >= 0)
            $display("%s, phase %0d, flag after %0d cycles", what, copy_phase[k], copy_rise[k]);
          else
            $display("%s, phase %0d, no flag within %0d cycles", what, copy_phase[k], onset_cycles);
        $write("monitor trace: step %0d, N = %0d, error %s1%%, onset at %0d:", place, n, sign > 0 ? "+" : "-",
               WINDOW);
        for (int j = onset_sample - WINDOW; j < trace_length; j++)
          $write(" %0d", trace[j]);
        $write("\n");
        check(copy_flag === '1, $sformatf("%s: every copy flagged", what));
      end
    tap_error = 0.0;
  endtask

  initial begin
    // reset with TAP and FB stopped, so their domains see the falling edge
    #1000;
    rst_n = 1'b0;
    #54000;
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    clocks_on = 1'b1;
    write_register(WAIT_BIAS, 8'd4);
    write_register(WAIT_PRESET, 8'd1);

    // the logic
    for (int n = 12; n >= 8; n -= 2)
      relock_case(n);
    monitor_count_reads;
    trim_boundaries;
    failed_search;
    $display("COUNT and MON_COUNT: %0d reads across a change of the high byte", straddled_reads);

    // the monitor's path alone, its copies started 64 cycles apart
    @(negedge ref_clk);
    logic_on = 1'b0;
    path_on = 1'b1;
    next_cycle;
    for (int k = 0; k < COPIES; k++) begin
      copy_run[k] = 1'b1;
      repeat (WINDOW / COPIES) next_cycle;
    end
    for (int n = 12; n >= 8; n -= 2)
      threshold_case(n);
    for (int n = 12; n >= 8; n -= 2)
      step_sweep(n);

    $display("checks: %0d", checks);
    $display("monitor_lock_rises = %0d", lock_rises);
    $display("count_mixed_reads = %0d", mixed_reads);
    $display("failures = %0d", failures);
    $display("ideal bench end");
    $finish;
  end

endmodule
