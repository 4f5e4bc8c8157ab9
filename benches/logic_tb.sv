`timescale 1ps/1fs

module tb;

  rajtik_env env ();

  localparam logic [4:0] CTRL             = 5'h00;
  localparam logic [4:0] BAND             = 5'h01;
  localparam logic [4:0] TRIM             = 5'h02;
  localparam logic [4:0] STATUS           = 5'h03;
  localparam logic [4:0] STATE            = 5'h04;
  localparam logic [4:0] COUNT_LOW        = 5'h05;
  localparam logic [4:0] COUNT_HIGH       = 5'h06;
  localparam logic [4:0] MON_COUNT_LOW    = 5'h07;
  localparam logic [4:0] MON_COUNT_HIGH   = 5'h08;
  localparam logic [4:0] WAIT_BIAS        = 5'h09;
  localparam logic [4:0] WAIT_PRESET      = 5'h0A;
  localparam logic [4:0] WAIT_PRESET_EDGE = 5'h0B;
  localparam logic [4:0] WAIT_BAND        = 5'h0C;
  localparam logic [4:0] WAIT_FORCE       = 5'h0D;

  localparam logic [7:0] ENABLE        = 8'h01;
  localparam logic [7:0] START         = 8'h02;
  localparam logic [7:0] BAND_OVERRIDE = 8'h10;
  localparam logic [7:0] TRIM_OVERRIDE = 8'h20;

  localparam logic [3:0] S_IDLE      = 4'd0;
  localparam logic [3:0] S_BIAS      = 4'd1;
  localparam logic [3:0] S_PRESET    = 4'd2;
  localparam logic [3:0] S_BAND_BIT  = 4'd3;
  localparam logic [3:0] S_BAND_EDGE = 4'd7;
  localparam logic [3:0] S_FORCE_UP  = 4'd8;
  localparam logic [3:0] S_TRIM_CODE = 4'd10;
  localparam logic [3:0] S_ACQUIRE   = 4'd11;
  localparam logic [3:0] S_LOCKED    = 4'd12;
  localparam logic [3:0] S_FAILED    = 4'd13;

  localparam real REF_HZ = 50.0e6;
  localparam real REF_PERIOD_S = 20.0e-9;

  // trim target as a fraction of 16·N counts
  localparam real WANTED_STEP = 0.465;


  `include "logic_port.svh"

  // model pins
  real  vdd = 1.2;
  real  vss = 0.0;
  logic ckp;
  logic ckn;
  logic fb;
  logic tap;
  logic wlo;
  logic whi;

  // the testbench drives the model itself while it reads the tuning table
  bit         probing = 1'b0;
  logic       probe_en = 1'b0;
  logic [1:0] probe_preset = 2'b01;
  logic [2:0] probe_band = 3'd4;

  logic       model_en;
  logic       model_pden;
  logic       model_hold;
  logic [1:0] model_preset;
  logic       model_fup;
  logic       model_fdn;
  logic [2:0] model_band;

  assign model_en     = probing ? probe_en : en;
  assign model_pden   = probing ? 1'b0 : pden;
  assign model_hold   = probing ? 1'b1 : hold;
  assign model_preset = probing ? probe_preset : preset;
  assign model_fup    = probing ? 1'b0 : fup;
  assign model_fdn    = probing ? 1'b0 : fdn;
  assign model_band   = probing ? probe_band : band;

  // one FB pulse can be hidden from the logic to make a cycle slip
  logic swallow = 1'b0;

  // TAP and FB can come from ideal clocks of a chosen frequency error instead of the model
  bit     synthetic = 1'b0;
  real    synthetic_error = 0.0;
  integer synthetic_n = 12;
  logic   synthetic_tap = 1'b0;
  logic   synthetic_fb = 1'b0;

  always begin
    @(posedge synthetic);
    @(posedge ref_clk);
    #1000;
    fork
      while (synthetic) begin
        synthetic_fb = ~synthetic_fb;
        #(1.0e12 / (2.0 * REF_HZ * (1.0 + synthetic_error)));
      end
      while (synthetic) begin
        synthetic_tap = ~synthetic_tap;
        #(1.0e12 / (2.0 * synthetic_n / 8.0 * REF_HZ * (1.0 + synthetic_error)));
      end
    join
  end

  logic tap_seen;
  logic fb_seen;
  logic wlo_seen;
  logic whi_seen;
  assign tap_seen = synthetic ? synthetic_tap : tap;
  assign fb_seen  = synthetic ? synthetic_fb : fb & ~swallow;
  assign wlo_seen = synthetic ? 1'b0 : wlo;
  assign whi_seen = synthetic ? 1'b0 : whi;

  rajtik_pll dut (
    .VDD(vdd), .VSS(vss), .REF(ref_clk), .EN(model_en), .PDEN(model_pden), .HOLD(model_hold),
    .PRESET1(model_preset[1]), .PRESET0(model_preset[0]), .FUP(model_fup), .FDN(model_fdn),
    .CMPCK(cmpck), .BAND2(model_band[2]), .BAND1(model_band[1]), .BAND0(model_band[0]),
    .DIV1(div[1]), .DIV0(div[0]), .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]), .TRIM0(trim[0]),
    .CKP(ckp), .CKN(ckn), .FB(fb), .TAP(tap), .WLO(wlo), .WHI(whi)
  );

  rajtik_logic calibration (
    .ref_clk(ref_clk), .rst_n(rst_n), .tap(tap_seen), .fb(fb_seen), .wlo(wlo_seen), .whi(whi_seen),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
    .en(en), .pden(pden), .hold(hold), .preset(preset), .fup(fup), .fdn(fdn), .cmpck(cmpck),
    .band(band), .div(div), .trim(trim), .lock(lock), .loss_of_lock(loss_of_lock),
    .band_fail(band_fail), .trim_fail(trim_fail), .vint_warn(vint_warn), .mon_flag(mon_flag)
  );

  always #10000 ref_clk = ~ref_clk;


  // band and trim never move while the detector runs
  always @(band or trim)
    if (!probing && pden === 1'b1) begin
      failures++;
      $display("FAIL BAND or TRIM changed to %0d, %0d with PDEN high (at %.3f us)", band, trim,
               $realtime / 1.0e6);
    end

  // DIV 11 is never driven
  always @(div)
    if (div === 2'b11) begin
      failures++;
      $display("FAIL DIV driven to 11 (at %.3f us)", $realtime / 1.0e6);
    end

  bit lock_seen = 1'b0;
  always @(posedge lock) lock_seen = 1'b1;

  // states seen since the last clear, one bit each
  logic [15:0] visited = '0;
  always @(posedge ref_clk) visited[calibration.state] <= 1'b1;

  // mean oscillator frequency over the trim's counting windows
  real up_sum = 0.0;
  real down_sum = 0.0;
  integer up_samples = 0;
  integer down_samples = 0;

  always @(negedge ref_clk)
    if (!probing && !calibration.sequencer.settling) begin
      if (fup === 1'b1) begin
        up_sum += dut.xring.freq_hz;
        up_samples++;
      end
      if (fdn === 1'b1) begin
        down_sum += dut.xring.freq_hz;
        down_samples++;
      end
    end



  task automatic expect_register(input logic [4:0] address, input logic [7:0] wanted, input string what);
    logic [7:0] value;
    read_register(address, value);
    check(value === wanted, $sformatf("%s: register 0x%02h reads 0x%02h, expected 0x%02h", what, address,
                                      value, wanted));
  endtask


  // waits
  task automatic wait_end(input integer limit, output integer cycles);
    cycles = 0;
    while (calibration.state !== S_LOCKED && calibration.state !== S_FAILED && cycles < limit) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  task automatic disable_logic;
    write_register(CTRL, 8'h00);
    repeat (2) @(posedge ref_clk);
    check(calibration.state === S_IDLE && en === 1'b0 && pden === 1'b0 && hold === 1'b1,
          "disable returns to idle with EN and PDEN low and HOLD high");
  endtask

  // tuning table read from the model with f_scale 1, vprop at vmid
  localparam real EDGE_OFFSET_V = 0.010;

  real band_mid_hz [0:7];
  real below_vtl_hz [0:7];
  real above_vtl_hz [0:7];
  real below_vth_hz [0:7];
  real above_vth_hz [0:7];
  real band0_vtl_hz;
  real band7_vth_hz;

  task automatic place_vint(input real goal);
    dut.set_state(goal, dut.VMID);
    #50000;
  endtask

  task automatic read_table;
    probing = 1'b1;
    probe_en = 1'b1;
    probe_preset = 2'b01;
    probe_band = 3'd4;
    #2000000;
    probe_preset = 2'b00;
    dut.refresh;
    for (int code = 0; code < 8; code++) begin
      probe_band = code;
      place_vint(dut.VMID);
      band_mid_hz[code] = dut.xring.freq_hz / env.f_scale;
      place_vint(dut.VTL - EDGE_OFFSET_V);
      below_vtl_hz[code] = dut.xring.freq_hz / env.f_scale;
      place_vint(dut.VTL + EDGE_OFFSET_V);
      above_vtl_hz[code] = dut.xring.freq_hz / env.f_scale;
      place_vint(dut.VTH - EDGE_OFFSET_V);
      below_vth_hz[code] = dut.xring.freq_hz / env.f_scale;
      place_vint(dut.VTH + EDGE_OFFSET_V);
      above_vth_hz[code] = dut.xring.freq_hz / env.f_scale;
    end
    probe_band = 3'd0;
    place_vint(dut.VTL);
    band0_vtl_hz = dut.xring.freq_hz / env.f_scale;
    probe_band = 3'd7;
    place_vint(dut.VTH);
    band7_vth_hz = dut.xring.freq_hz / env.f_scale;
    probe_en = 1'b0;
    probe_preset = 2'b01;
    probing = 1'b0;
    $display("table at vmid (MHz): %.1f %.1f %.1f %.1f %.1f %.1f %.1f %.1f", band_mid_hz[0] / 1.0e6,
             band_mid_hz[1] / 1.0e6, band_mid_hz[2] / 1.0e6, band_mid_hz[3] / 1.0e6, band_mid_hz[4] / 1.0e6,
             band_mid_hz[5] / 1.0e6, band_mid_hz[6] / 1.0e6, band_mid_hz[7] / 1.0e6);
    $display("table: band 0 at vtl %.1f MHz, band 7 at vth %.1f MHz", band0_vtl_hz / 1.0e6,
             band7_vth_hz / 1.0e6);
    for (int code = 1; code < 8; code++)
      check(band_mid_hz[code] > band_mid_hz[code - 1], $sformatf("table: band %0d above band %0d", code,
                                                                 code - 1));
  endtask

  function automatic real log_distance(input real frequency, input real target);
    log_distance = $ln(frequency / target);
    if (log_distance < 0.0)
      log_distance = -log_distance;
  endfunction

  function automatic integer nearest_band(input real target);
    integer best;
    best = 0;
    for (int code = 1; code < 8; code++)
      if (log_distance(env.f_scale * band_mid_hz[code], target)
          < log_distance(env.f_scale * band_mid_hz[best], target))
        best = code;
    nearest_band = best;
  endfunction

  // a band is right when it is the nearest on a log scale, or within the count error of it
  task automatic check_band(input integer n, input string what);
    real target;
    integer best;
    real slack;
    target = n * REF_HZ;
    best = nearest_band(target);
    slack = 3.0 / (16.0 * n);
    check(log_distance(env.f_scale * band_mid_hz[band], target)
          <= log_distance(env.f_scale * band_mid_hz[best], target) + slack,
          $sformatf("%s: band %0d, the table gives %0d", what, band, best));
  endtask

  // end band rule: an end band is kept only with 10% left for drift
  task automatic expected_end(input integer n, output bit must_fail, output bit may_fail);
    real target;
    real ratio;
    integer best;
    target = n * REF_HZ;
    best = nearest_band(target);
    must_fail = 1'b0;
    may_fail = 1'b0;
    if (best == 7 && env.f_scale * band_mid_hz[7] < target) begin
      ratio = env.f_scale * band7_vth_hz / (1.1 * target);
      must_fail = ratio < 0.99;
      may_fail = ratio < 1.01;
    end
    if (best == 0 && env.f_scale * band_mid_hz[0] > target) begin
      ratio = 1.1 * env.f_scale * band0_vtl_hz / target;
      must_fail = ratio > 1.01;
      may_fail = ratio > 0.99;
    end
  endtask

  // trim from the mean frequencies seen while FUP and FDN were counted
  real step_counts;

  task automatic clear_trim_record;
    up_sum = 0.0;
    down_sum = 0.0;
    up_samples = 0;
    down_samples = 0;
  endtask

  task automatic check_trim(input integer n, input string what);
    real wanted;
    real code;
    real spread;
    integer lowest;
    integer highest;
    bit must_fail;
    bit may_fail;
    check(up_samples >= 120 && down_samples >= 120,
          $sformatf("%s: trim windows of %0d and %0d cycles seen", what, up_samples, down_samples));
    if (up_samples == 0 || down_samples == 0)
      return;
    step_counts = (up_sum / up_samples - down_sum / down_samples) * 128.0 * REF_PERIOD_S / 8.0;
    wanted = WANTED_STEP * 16.0 * n;
    if (step_counts <= 0.0) begin
      check(trim === 4'd15 && trim_fail === 1'b1, $sformatf("%s: no step, trim %0d fail %b", what, trim,
                                                            trim_fail));
      return;
    end
    code = 21.0 * wanted / step_counts - 15.0;
    spread = 21.0 * wanted * 2.5 / (step_counts * step_counts);
    lowest = $rtoi(code - spread + 100.5) - 100;
    highest = $rtoi(code + spread + 100.5) - 100;
    lowest = lowest < 0 ? 0 : (lowest > 15 ? 15 : lowest);
    highest = highest < 0 ? 0 : (highest > 15 ? 15 : highest);
    must_fail = code + spread < -0.5 || code - spread > 15.5;
    may_fail = code - spread < -0.5 || code + spread > 15.5;
    $display("%s: step %.1f counts at code 6 against %.1f, code %.2f, trim %0d, TRIM_FAIL %b", what,
             step_counts, wanted, code, trim, trim_fail);
    check(trim >= lowest && trim <= highest, $sformatf("%s: trim %0d outside %0d to %0d", what, trim, lowest,
                                                       highest));
    check(must_fail ? trim_fail === 1'b1 : (may_fail || trim_fail === 1'b0),
          $sformatf("%s: TRIM_FAIL %b for code %.2f", what, trim_fail, code));
  endtask

  // cases
  real    start_time;
  integer cycles;
  integer locked_band;
  integer locked_trim;
  real    step_at_12;
  bit     must_fail;
  bit     may_fail;
  integer ramp_n;

  task automatic normal_start(input integer n, input string what);
    real target;
    target = n * REF_HZ;
    clear_trim_record;
    visited = '0;
    write_register(CTRL, ENABLE | START | mode_bits(n));
    start_time = $realtime;
    wait_end(3000, cycles);
    $display("%s: state %0d after %.2f us, band %0d, trim %0d, oscillator %.2f MHz", what, calibration.state,
             ($realtime - start_time) / 1.0e6, band, trim, dut.xring.freq_hz / 1.0e6);
    check(lock === 1'b1, $sformatf("%s: LOCK", what));
    check(band_fail === 1'b0 && loss_of_lock === 1'b0 && vint_warn === 1'b0,
          $sformatf("%s: BAND_FAIL %b LOSS_OF_LOCK %b VINT_WARN %b", what, band_fail, loss_of_lock, vint_warn));
    check(div === mode_bits(n) >> 2, $sformatf("%s: DIV %b", what, div));
    check_band(n, what);
    check_trim(n, what);
    expected_end(n, must_fail, may_fail);
    check(!must_fail, $sformatf("%s: the table must put the target within reach", what));
    repeat (64) @(posedge ref_clk);
    check(dut.xring.freq_hz > 0.99 * target && dut.xring.freq_hz < 1.01 * target,
          $sformatf("%s: oscillator at %.2f MHz in lock", what, dut.xring.freq_hz / 1.0e6));
    check(lock === 1'b1 && loss_of_lock === 1'b0, $sformatf("%s: lock held for 64 cycles", what));
  endtask

  task automatic band_fail_start(input integer n, input string what);
    bit must_fail;
    bit may_fail;
    visited = '0;
    write_register(CTRL, ENABLE | START | mode_bits(n));
    wait_end(3000, cycles);
    expected_end(n, must_fail, may_fail);
    $display("%s: f_scale %.4f, state %0d, band %0d, BAND_FAIL %b", what, env.f_scale, calibration.state, band,
             band_fail);
    check(must_fail, $sformatf("%s: the table must put the target out of reach", what));
    check(band_fail === 1'b1 && calibration.state === S_FAILED, $sformatf("%s: BAND_FAIL", what));
    check(visited[S_BAND_EDGE], $sformatf("%s: the end band was counted again", what));
    check(pden === 1'b0 && lock === 1'b0, $sformatf("%s: PDEN and LOCK low in the stop state", what));
    check(en === 1'b1 && hold === 1'b1 && preset === 2'b01 && fup === 1'b0 && fdn === 1'b0,
          $sformatf("%s: EN and HOLD high, PRESET at vmid in the stop state", what));
  endtask

  // trim alone, with the band written and the search skipped
  task automatic trim_start(input integer n, input integer code, input string what);
    write_register(CTRL, BAND_OVERRIDE | mode_bits(n));
    write_register(BAND, code);
    clear_trim_record;
    visited = '0;
    write_register(CTRL, ENABLE | START | BAND_OVERRIDE | mode_bits(n));
    wait_state(S_ACQUIRE, 1500, what);
    check(!visited[S_BAND_BIT] && band === code, $sformatf("%s: search skipped, band %0d kept", what, band));
    check_trim(n, what);
  endtask

  // f_scale is moved in small steps so that the locked loop carries vint to a given point
  task automatic glide(input real goal);
    real first;
    first = env.f_scale;
    for (int step = 1; step <= 5; step++) begin
      env.f_scale = first + (goal - first) * step / 5.0;
      #100000;
    end
  endtask

  // vint is placed 10 mV inside a window edge with the frequency kept, then carried 10 mV
  // beyond it and back by f_scale
  task automatic window_edge(input bit upper, input integer n, input string what);
    real target;
    real inside_hz;
    real outside_hz;
    integer cycles;
    target = n * REF_HZ;
    inside_hz = upper ? below_vth_hz[band] : above_vtl_hz[band];
    outside_hz = upper ? above_vth_hz[band] : below_vtl_hz[band];
    dut.refresh;
    env.f_scale = target / inside_hz;
    dut.set_state(upper ? dut.VTH - EDGE_OFFSET_V : dut.VTL + EDGE_OFFSET_V, dut.VMID);
    repeat (32) @(posedge ref_clk);
    check(vint_warn === 1'b0 && lock === 1'b1, $sformatf("%s: no warning 10 mV inside", what));

    glide(target / outside_hz);
    cycles = 0;
    while (vint_warn !== 1'b1 && cycles < 100) begin
      @(posedge ref_clk);
      cycles++;
    end
    dut.refresh;
    $display("%s: VINT_WARN %b at vint %.4f V (vtl %.4f V, vth %.4f V)", what, vint_warn, dut.VINT, dut.VTL,
             dut.VTH);
    check(vint_warn === 1'b1, $sformatf("%s: VINT_WARN 10 mV beyond the edge", what));
    check(upper ? whi === 1'b1 && wlo === 1'b0 : wlo === 1'b1 && whi === 1'b0,
          $sformatf("%s: the comparator of that edge fired", what));

    glide(target / inside_hz);
    cycles = 0;
    while (vint_warn !== 1'b0 && cycles < 100) begin
      @(posedge ref_clk);
      cycles++;
    end
    dut.refresh;
    check(vint_warn === 1'b0, $sformatf("%s: VINT_WARN clears when vint returns (vint %.4f V)", what, dut.VINT));
    check(lock === 1'b1 && loss_of_lock === 1'b0, $sformatf("%s: lock held", what));

    env.f_scale = target / band_mid_hz[band];
    dut.set_state(dut.VMID, dut.VMID);
    repeat (32) @(posedge ref_clk);
    check(lock === 1'b1 && loss_of_lock === 1'b0, $sformatf("%s: lock held back at vmid", what));
  endtask

  function automatic logic [7:0] with_trim_fail(input logic [7:0] status);
    with_trim_fail = status | {4'b0000, trim_fail, 3'b000};
  endfunction

  // monitor windows as the logic sees them, one sample at each window end
  localparam integer WINDOW = 256;
  localparam integer DETECT_SPAN = 4 * WINDOW;

  bit     flag_watch = 1'b0;
  integer false_flags = 0;
  integer watched_windows = 0;
  integer lowest_count = 0;
  integer highest_count = 0;
  bit     last_window_far = 1'b0;

  always @(posedge ref_clk)
    if (calibration.monitor.window_end === 1'b1) begin
      last_window_far = !calibration.monitor.near;
      if (flag_watch) begin
        if (watched_windows == 0 || calibration.monitor.window_total < lowest_count)
          lowest_count = calibration.monitor.window_total;
        if (watched_windows == 0 || calibration.monitor.window_total > highest_count)
          highest_count = calibration.monitor.window_total;
        watched_windows++;
        if (!calibration.monitor.near) begin
          false_flags++;
          $display("FAIL monitor flagged a window of %0d counts on a locked loop (at %.3f us)",
                   calibration.monitor.window_total, $realtime / 1.0e6);
        end
      end
    end

  task automatic start_watch;
    watched_windows = 0;
    flag_watch = 1'b1;
  endtask

  // the feedback counter adds or drops one count in N/200 of its cycles
  integer miscount = 0;
  integer miscount_sum = 0;
  bit     miscount_armed = 1'b0;

  // The loop cannot correct this error because it holds FB, not the oscillator, on REF. An
  // added count stretches one FB cycle by two oscillator cycles and the loop makes them up, so
  // the oscillator runs 1% fast (1% slow for a dropped count) for as long as the fault lasts,
  // while FB still gives the logic one edge a REF cycle and the slip check stays quiet.
  always @(negedge dut.Q2)
    if (dut.xcnt.count == 0)
      miscount_armed = 1'b1;
    else if (miscount_armed && dut.xcnt.count == dut.xcnt.modulus - 2) begin
      miscount_armed = 1'b0;
      if (miscount != 0) begin
        miscount_sum += dut.xcnt.modulus;
        if (miscount_sum >= 100) begin
          miscount_sum -= 100;
          dut.xcnt.count = miscount > 0 ? dut.xcnt.modulus - 3 : dut.xcnt.modulus - 1;
        end
      end
    end

  task automatic next_cycle;
    @(posedge ref_clk);
    #1;
  endtask

  task automatic wait_window_start;
    next_cycle;
    while (calibration.monitor.timer !== 8'd255)
      next_cycle;
  endtask

  // a 16-bit register read as its low byte and then its high byte, one cycle apart
  task automatic read_pair(input logic [4:0] low_address, output logic [15:0] value);
    @(negedge ref_clk);
    reg_addr = low_address;
    @(negedge ref_clk);
    value[7:0] = reg_rdata;
    reg_addr = low_address + 5'd1;
    @(negedge ref_clk);
    value[15:8] = reg_rdata;
  endtask

  task automatic read_monitor_count(output integer value);
    logic [15:0] pair;
    read_pair(MON_COUNT_LOW, pair);
    value = pair;
  endtask

  // Copies of the monitor on the same TAP count, started eight cycles apart, so that one onset
  // falls at 32 phases of the window. Copy 0 runs in step with the monitor of the logic.
  localparam integer COPIES = 32;

  logic [COPIES-1:0] copy_run = '0;
  logic              copy_clear = 1'b0;
  bit                copy_clock_on = 1'b0;
  logic              copy_clock;
  logic [COPIES-1:0] copy_far;
  logic [COPIES-1:0] copy_flag;
  logic [15:0]       copy_count [COPIES];
  logic [7:0]        copy_timer [COPIES];

  // The copies are clocked and fed only in the monitor cases, so the other cases and the ramps
  // skip them. Their TAP count is held otherwise, because every change of it runs the adders and
  // comparators of all the copies.
  logic [9:0] copy_tap_count;
  assign copy_clock = ref_clk & copy_clock_on;
  assign copy_tap_count = copy_clock_on ? calibration.tap_count : 10'd0;

  // cycles since the onset, and the cycle in which each copy's flag rose
  integer onset_cycles = 0;
  integer copy_rise [COPIES];

  for (genvar k = 0; k < COPIES; k++) begin : copies
    rajtik_monitor #(.COUNT_WIDTH(10)) monitor (
      .clk(copy_clock), .rst_n(calibration.ref_rst_n), .run(copy_run[k]), .mode(div),
      .tap_count(copy_tap_count), .clear(copy_clear), .far(copy_far[k]), .flag(copy_flag[k]),
      .count(copy_count[k])
    );
    assign copy_timer[k] = monitor.timer;

    always @(posedge copy_flag[k])
      if (copy_rise[k] < 0)
        copy_rise[k] = onset_cycles + 1;
  end

  // The TAP count that the monitor sums, one sample a cycle. Every phase of the window is judged
  // from it after the run, and the copies check that judgement at 32 phases.
  localparam integer TRACE_LENGTH = 2048;

  bit     trace_on = 1'b0;
  integer trace_length = 0;
  integer trace [TRACE_LENGTH];

  always @(negedge ref_clk)
    if (trace_on && trace_length < TRACE_LENGTH) begin
      trace[trace_length] = calibration.tap_count;
      trace_length++;
    end

  task automatic clear_flags;
    write_register(STATUS, 8'h22);
    copy_clear = 1'b1;
    next_cycle;
    copy_clear = 1'b0;
  endtask

  // one onset of the error after a full window of every copy without a flag
  task automatic monitor_onset(input integer n, input integer sign, input integer phase);
    string what;
    integer value;
    integer detect_logic;
    integer onset_sample;
    integer copy_phase [COPIES];
    what = $sformatf("monitor detect: loop, N = %0d, error %s1%%", n, sign > 0 ? "+" : "-");
    clear_flags;
    trace_length = 0;
    trace_on = 1'b1;
    repeat (WINDOW) next_cycle;
    while (calibration.monitor.timer !== 8'(WINDOW - 1 - phase))
      next_cycle;
    check(copy_flag == '0 && mon_flag === 1'b0 && lock === 1'b1,
          $sformatf("%s: locked, every window within one count before the onset", what));

    for (int k = 0; k < COPIES; k++) begin
      copy_rise[k] = -1;
      copy_phase[k] = WINDOW - 1 - copy_timer[k];
    end
    onset_cycles = 0;
    onset_sample = trace_length - 1;
    detect_logic = -1;
    miscount_sum = 100 - n / 2;
    miscount = sign;

    // on to the end of the first whole window at every phase
    while ((detect_logic < 0 || copy_flag != '1 || onset_cycles < 2 * WINDOW + 8)
           && onset_cycles < DETECT_SPAN) begin
      next_cycle;
      onset_cycles++;
      if (detect_logic < 0 && mon_flag === 1'b1)
        detect_logic = onset_cycles;
    end
    miscount = 0;
    trace_on = 1'b0;

    for (int k = 0; k < COPIES; k++)
      if (copy_rise[k] >= 0)
        $display("%s, phase %0d, flag after %0d cycles", what, copy_phase[k], copy_rise[k]);
      else
        $display("%s, phase %0d, no flag within %0d cycles", what, copy_phase[k], onset_cycles);
    $write("monitor trace: loop, N = %0d, error %s1%%, onset at %0d:", n, sign > 0 ? "+" : "-", WINDOW);
    for (int j = onset_sample - WINDOW; j < trace_length; j++)
      $write(" %0d", trace[j]);
    $write("\n");
    check(copy_flag === '1, $sformatf("%s: every copy flagged", what));
    check(detect_logic >= 0 && detect_logic == copy_rise[0],
          $sformatf("%s: MON_FLAG after %0d cycles at phase %0d, its copy after %0d", what, detect_logic, phase,
                    copy_rise[0]));
    read_monitor_count(value);
    check(loss_of_lock === 1'b1, $sformatf("%s: LOSS_OF_LOCK follows MON_FLAG", what));
    check(sign > 0 ? value >= 32 * n + 2 : value <= 32 * n - 2,
          $sformatf("%s: MON_COUNT %0d against %0d", what, value, 32 * n));

    // the loop settles again before the next onset
    repeat (2 * WINDOW) next_cycle;
  endtask

  // a locked loop for four windows, with the copies started during them, then the error of
  // either sign
  task automatic monitor_cases(input integer n, input integer phase);
    string what;
    integer value;
    what = $sformatf("monitor, N = %0d", n);

    // The clock is let through while REF is low, so it gets no extra edge, and every copy takes
    // the TAP count at least once with run low before it starts to sum.
    @(negedge ref_clk);
    copy_clock_on = 1'b1;
    copy_run = '0;
    wait_window_start;
    start_watch;
    fork
      repeat (4 * WINDOW) next_cycle;
      for (int k = 0; k < COPIES; k++) begin
        copy_run[k] = 1'b1;
        repeat (8) next_cycle;
      end
    join
    flag_watch = 1'b0;
    read_monitor_count(value);
    $display("%s: %0d windows locked, counts %0d to %0d, MON_COUNT %0d", what, watched_windows, lowest_count,
             highest_count, value);
    check(watched_windows == 4 && value >= 32 * n - 1 && value <= 32 * n + 1,
          $sformatf("%s: MON_COUNT %0d within one of %0d", what, value, 32 * n));
    check(mon_flag === 1'b0 && lock === 1'b1 && loss_of_lock === 1'b0,
          $sformatf("%s: no flag on the locked loop", what));

    monitor_onset(n, 1, phase);
    monitor_onset(n, -1, phase + 16);
    copy_run = '0;

    // back to a clean lock, with both sticky bits cleared
    clear_flags;
    wait_state(S_LOCKED, 3 * WINDOW, $sformatf("%s: lock again", what));
    expect_register(STATUS, with_trim_fail(8'h01), $sformatf("%s: MON_FLAG and LOSS_OF_LOCK cleared", what));
    copy_clock_on = 1'b0;
  endtask

  // cold start at -40 C, then 165 C in 200 us each way in 2000 steps, as in the model bench
  task automatic ramp_case(input integer n);
    string what;
    integer locked_at;
    what = $sformatf("ramp, N = %0d", n);
    env.temp_c = -40.0;
    #1000;
    rst_n = 1'b0;
    #54000;
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    write_register(CTRL, ENABLE | START | mode_bits(n));
    wait_end(3000, cycles);
    check(lock === 1'b1, $sformatf("%s: LOCK at -40 C", what));
    locked_at = band;
    #2000000;

    start_watch;
    for (int step = 1; step <= 2000; step++) begin
      #100000;
      env.temp_c = -40.0 + 165.0 * step / 2000.0;
    end
    for (int step = 1; step <= 2000; step++) begin
      #100000;
      env.temp_c = 125.0 - 165.0 * step / 2000.0;
    end
    #5000000;
    flag_watch = 1'b0;

    $display("%s: band %0d, trim %0d, %0d windows, counts %0d to %0d", what, band, trim, watched_windows,
             lowest_count, highest_count);
    check(watched_windows >= 78, $sformatf("%s: %0d monitor windows", what, watched_windows));
    check(lock === 1'b1 && loss_of_lock === 1'b0 && mon_flag === 1'b0 && band === locked_at,
          $sformatf("%s: LOCK held, no LOSS_OF_LOCK or MON_FLAG, band kept", what));
  endtask

  task automatic finish_run;
    check(dut.assert_failures == 0, $sformatf("the model's assertions failed %0d times", dut.assert_failures));
    $display("checks: %0d", checks);
    $display("false_flags = %0d", false_flags);
    $display("failures = %0d", failures);
    $display("logic bench end");
    $finish;
  endtask

  initial begin
    // deliberate failure, to show that failures counts
    if ($test$plusargs("selftest"))
      check(1'b0, "deliberate failure of the self-test");

    // temperature ramp alone, run once for each corner's parameters
    if ($value$plusargs("ramp=%d", ramp_n)) begin
      ramp_case(ramp_n);
      finish_run;
    end

    // reset and register defaults, with a falling edge that the stopped TAP and FB domains can see
    #1000;
    rst_n = 1'b0;
    #54000;
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    check(en === 1'b0 && pden === 1'b0 && hold === 1'b1 && preset === 2'b01 && fup === 1'b0 && fdn === 1'b0,
          "reset: idle controls");
    expect_register(CTRL, 8'h00, "reset");
    expect_register(BAND, 8'h04, "reset");
    expect_register(TRIM, 8'h06, "reset");
    expect_register(STATUS, 8'h00, "reset");
    expect_register(STATE, 8'h00, "reset");
    expect_register(COUNT_LOW, 8'h00, "reset");
    expect_register(COUNT_HIGH, 8'h00, "reset");
    expect_register(MON_COUNT_LOW, 8'h00, "reset");
    expect_register(MON_COUNT_HIGH, 8'h00, "reset");
    expect_register(WAIT_BIAS, 8'd64, "reset");
    expect_register(WAIT_PRESET, 8'd38, "reset");
    expect_register(WAIT_PRESET_EDGE, 8'd25, "reset");
    expect_register(WAIT_BAND, 8'd8, "reset");
    expect_register(WAIT_FORCE, 8'd8, "reset");
    expect_register(5'h0E, 8'h00, "reset, unused address");
    expect_register(5'h1F, 8'h00, "reset, unused address");

    // writes, clamps and read-only fields
    write_register(WAIT_BIAS, 8'h00);
    expect_register(WAIT_BIAS, 8'd1, "WAIT_BIAS of 0");
    write_register(WAIT_PRESET, 8'h00);
    expect_register(WAIT_PRESET, 8'd1, "WAIT_PRESET of 0");
    write_register(WAIT_PRESET_EDGE, 8'h00);
    expect_register(WAIT_PRESET_EDGE, 8'd1, "WAIT_PRESET_EDGE of 0");
    write_register(WAIT_BAND, 8'd3);
    expect_register(WAIT_BAND, 8'd4, "WAIT_BAND of 3");
    write_register(WAIT_FORCE, 8'h00);
    expect_register(WAIT_FORCE, 8'd1, "WAIT_FORCE of 0");
    write_register(WAIT_BIAS, 8'hA5);
    expect_register(WAIT_BIAS, 8'hA5, "WAIT_BIAS write");
    write_register(WAIT_BAND, 8'h5A);
    expect_register(WAIT_BAND, 8'h5A, "WAIT_BAND write");
    write_register(WAIT_BIAS, 8'd64);
    write_register(WAIT_PRESET, 8'd38);
    write_register(WAIT_PRESET_EDGE, 8'd25);
    write_register(WAIT_BAND, 8'd8);
    write_register(WAIT_FORCE, 8'd8);

    write_register(CTRL, 8'hFC);
    expect_register(CTRL, 8'h30, "CTRL write of mode 11 and the unused bits");
    expect_register(STATUS, 8'h80, "reserved mode sets CFG_ERROR");
    check(div === 2'b00, "reserved mode leaves DIV unchanged");
    write_register(CTRL, 8'h08);
    expect_register(CTRL, 8'h08, "CTRL write of mode 10 in idle");
    check(div === 2'b10, "DIV follows the mode in idle");
    write_register(STATUS, 8'h80);
    expect_register(STATUS, 8'h00, "CFG_ERROR cleared by writing 1");
    write_register(CTRL, 8'h00);

    write_register(BAND, 8'h02);
    expect_register(BAND, 8'h04, "BAND write without override");
    write_register(TRIM, 8'h0B);
    expect_register(TRIM, 8'h06, "TRIM write without override");
    write_register(CTRL, BAND_OVERRIDE | TRIM_OVERRIDE);
    write_register(BAND, 8'hFA);
    expect_register(BAND, 8'h02, "BAND write with override in idle");
    write_register(TRIM, 8'hFB);
    expect_register(TRIM, 8'h0B, "TRIM write with override in idle");
    check(band === 3'd2 && trim === 4'd11, "BAND and TRIM pins follow the registers");
    write_register(BAND, 8'h04);
    write_register(TRIM, 8'h06);
    write_register(CTRL, 8'h00);

    write_register(STATUS, 8'h7F);
    write_register(STATE, 8'hFF);
    write_register(COUNT_LOW, 8'hFF);
    write_register(COUNT_HIGH, 8'hFF);
    write_register(MON_COUNT_LOW, 8'hFF);
    write_register(MON_COUNT_HIGH, 8'hFF);
    write_register(5'h1F, 8'hFF);
    expect_register(STATUS, 8'h00, "write to STATUS read-only bits");
    expect_register(STATE, 8'h00, "write to STATE");
    expect_register(COUNT_LOW, 8'h00, "write to COUNT");
    expect_register(COUNT_HIGH, 8'h00, "write to COUNT");
    expect_register(MON_COUNT_LOW, 8'h00, "write to MON_COUNT");
    expect_register(MON_COUNT_HIGH, 8'h00, "write to MON_COUNT");
    expect_register(5'h1F, 8'h00, "write to an unused address");
    check(calibration.state === S_IDLE && en === 1'b0, "read-only writes leave the logic idle");

    // what the model's table says
    read_table;

    // N = 12 from cold, then a slip, the window edges and a frequency step
    normal_start(12, "N = 12");
    monitor_cases(12, 0);
    locked_band = band;
    locked_trim = trim;
    step_at_12 = step_counts;

    write_register(CTRL, ENABLE | mode_bits(10));
    expect_register(CTRL, ENABLE | mode_bits(12), "mode write while locked");
    expect_register(STATUS, with_trim_fail(8'h81), "mode write while locked sets CFG_ERROR");
    check(div === 2'b10 && lock === 1'b1, "mode write while locked leaves DIV and LOCK");
    write_register(STATUS, 8'h80);

    @(negedge fb);
    swallow = 1'b1;
    @(negedge fb);
    swallow = 1'b0;
    cycles = 0;
    while (loss_of_lock !== 1'b1 && cycles < 64) begin
      @(posedge ref_clk);
      cycles++;
    end
    $display("slip: LOSS_OF_LOCK after %0d cycles", cycles);
    check(loss_of_lock === 1'b1 && lock === 1'b0, "slip: one swallowed FB pulse sets LOSS_OF_LOCK within 64 cycles");
    cycles = 0;
    while (lock !== 1'b1 && cycles < 3 * WINDOW) begin
      @(posedge ref_clk);
      cycles++;
    end
    $display("slip: LOCK again after %0d cycles", cycles);
    check(lock === 1'b1, "slip: lock again");
    check(loss_of_lock === 1'b1, "slip: LOSS_OF_LOCK stays set");
    write_register(STATUS, 8'h02);
    expect_register(STATUS, with_trim_fail(8'h01), "LOSS_OF_LOCK cleared by writing 1, LOCK kept");

    window_edge(1'b1, 12, "upper edge");
    window_edge(1'b0, 12, "lower edge");
    check(band === locked_band && trim === locked_trim, "window edges: band and trim kept");

    write_register(STATUS, 8'h02);
    check(lock === 1'b1 && loss_of_lock === 1'b0, "jump: locked before the step");
    env.f_scale = env.f_scale * 1.03;
    repeat (256) @(posedge ref_clk);
    env.f_scale = env.f_scale / 1.03;
    repeat (256) @(posedge ref_clk);
    check(lock === 1'b1 && loss_of_lock === 1'b0, "jump: a 3% step and back is absorbed without LOSS_OF_LOCK");
    env.f_scale = env.f_scale * 1.3;
    cycles = 0;
    while (loss_of_lock !== 1'b1 && cycles < 64) begin
      @(posedge ref_clk);
      cycles++;
    end
    $display("jump: f_scale up by 30%%, LOSS_OF_LOCK after %0d cycles", cycles);
    check(loss_of_lock === 1'b1 && lock === 1'b0, "jump: a 30% frequency step sets LOSS_OF_LOCK within 64 cycles");
    check(band === locked_band && trim === locked_trim, "jump: band and trim kept");
    env.f_scale = 1.0;
    disable_logic;

    // reset in the middle of a search, reached early through short waits
    write_register(WAIT_BIAS, 8'd8);
    write_register(WAIT_PRESET, 8'd4);
    write_register(CTRL, ENABLE | START | mode_bits(10));
    wait_state(S_BAND_BIT, 400, "search before reset");
    repeat (40) @(posedge ref_clk);
    #3000;
    rst_n = 1'b0;
    #1000;
    check(en === 1'b0 && pden === 1'b0 && fup === 1'b0 && fdn === 1'b0 && hold === 1'b1
          && calibration.state === S_IDLE && band === 3'd4 && trim === 4'd6 && div === 2'b00,
          "reset in the search: idle at once");
    #100000;
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    expect_register(CTRL, 8'h00, "after reset in the search");
    expect_register(STATUS, 8'h00, "after reset in the search");
    expect_register(WAIT_BIAS, 8'd64, "after reset in the search");
    expect_register(WAIT_PRESET, 8'd38, "after reset in the search");

    // N = 10, with a start and a mode write during the search
    fork
      normal_start(10, "N = 10");
      begin
        wait_state(S_BAND_BIT, 400, "N = 10 search");
        write_register(CTRL, ENABLE | START | mode_bits(10));
        check(calibration.state !== S_BIAS && loss_of_lock === 1'b0, "start while searching is ignored");
        expect_register(STATUS, 8'hC0, "start while searching sets CFG_ERROR");
        write_register(CTRL, ENABLE | mode_bits(12));
        check(div === 2'b01, "mode write while searching leaves DIV");
        write_register(STATUS, 8'h80);
      end
    join
    monitor_cases(10, 88);

    // reset while locked
    #3000;
    rst_n = 1'b0;
    #1000;
    check(en === 1'b0 && pden === 1'b0 && lock === 1'b0 && hold === 1'b1 && calibration.state === S_IDLE
          && band === 3'd4 && trim === 4'd6 && div === 2'b00, "reset while locked: idle at once");
    #100000;
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);

    // reset while FUP is asserted
    write_register(WAIT_BIAS, 8'd8);
    write_register(WAIT_PRESET, 8'd4);
    write_register(CTRL, BAND_OVERRIDE);
    write_register(BAND, 8'h00);
    write_register(CTRL, ENABLE | START | BAND_OVERRIDE);
    wait_state(S_FORCE_UP, 400, "trim before reset");
    repeat (60) @(posedge ref_clk);
    check(fup === 1'b1, "FUP asserted before the reset");
    #3000;
    rst_n = 1'b0;
    #1000;
    check(en === 1'b0 && pden === 1'b0 && fup === 1'b0 && fdn === 1'b0 && hold === 1'b1
          && calibration.state === S_IDLE && band === 3'd4 && trim === 4'd6,
          "reset in the trim: idle at once");
    #100000;
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    expect_register(CTRL, 8'h00, "after reset in the trim");

    // N = 8 from cold, and a start while locked runs the sequence again
    normal_start(8, "N = 8");
    monitor_cases(8, 200);
    write_register(CTRL, ENABLE | START | mode_bits(8));
    check(calibration.state === S_BIAS && lock === 1'b0, "start while locked is taken");
    expect_register(STATUS, 8'h40, "start while locked: busy, no CFG_ERROR");
    disable_logic;

    // overrides skip the search and the trim
    write_register(CTRL, BAND_OVERRIDE | TRIM_OVERRIDE | mode_bits(12));
    write_register(BAND, locked_band);
    write_register(TRIM, locked_trim);
    visited = '0;
    write_register(CTRL, ENABLE | START | BAND_OVERRIDE | TRIM_OVERRIDE | mode_bits(12));
    wait_state(S_ACQUIRE, 500, "overrides");
    repeat (2) @(posedge ref_clk);
    check(pden === 1'b1 && band === locked_band && trim === locked_trim, "overrides: acquire on the written codes");
    check(!visited[S_BAND_BIT] && !visited[S_FORCE_UP] && !visited[S_TRIM_CODE],
          "overrides: search and trim skipped");
    disable_logic;

    // trim beyond either end
    if (step_at_12 > 0.0) begin
      env.kvp_scale = 1.8 * WANTED_STEP * 16.0 * 12.0 / step_at_12;
      trim_start(12, locked_band, "trim, high gain");
      check(trim_fail === 1'b1 && trim === 4'd0, $sformatf("trim, high gain: TRIM_FAIL with code 0 (kvp_scale %.3f)",
                                                           env.kvp_scale));
      disable_logic;
      env.kvp_scale = 0.5 * WANTED_STEP * 16.0 * 12.0 / step_at_12;
      trim_start(12, locked_band, "trim, low gain");
      check(trim_fail === 1'b1 && trim === 4'd15, $sformatf("trim, low gain: TRIM_FAIL with code 15 (kvp_scale %.3f)",
                                                            env.kvp_scale));
      disable_logic;
      env.kvp_scale = 1.0;
    end else
      check(1'b0, "trim cases: no step measured at N = 12");

    // target above band 7 at vth
    env.f_scale = 590.0e6 / band7_vth_hz;
    band_fail_start(12, "band fail, high");
    check(band === 3'd7, "band fail, high: band 7 held");
    write_register(CTRL, ENABLE | START | mode_bits(12));
    check(calibration.state === S_BIAS && band_fail === 1'b0, "start in the stop state is taken");
    disable_logic;

    // target below band 0 at vtl
    env.f_scale = 410.0e6 / band0_vtl_hz;
    band_fail_start(8, "band fail, low");
    check(band === 3'd0, "band fail, low: band 0 held");
    disable_logic;
    env.f_scale = 1.0;

    // lock criterion on ideal TAP and FB clocks, with the model stopped
    probing = 1'b1;
    probe_en = 1'b0;
    synthetic_n = 12;
    synthetic_error = 0.0;
    synthetic = 1'b1;
    write_register(WAIT_BIAS, 8'd4);
    write_register(WAIT_PRESET, 8'd1);
    write_register(CTRL, BAND_OVERRIDE | TRIM_OVERRIDE | mode_bits(12));
    write_register(CTRL, ENABLE | START | BAND_OVERRIDE | TRIM_OVERRIDE | mode_bits(12));
    wait_state(S_LOCKED, 400, "ideal clocks on frequency: LOCK");
    disable_logic;
    synthetic = 1'b0;
    #100000;
    synthetic_error = 0.02;
    synthetic = 1'b1;
    lock_seen = 1'b0;
    write_register(CTRL, ENABLE | START | BAND_OVERRIDE | TRIM_OVERRIDE | mode_bits(12));
    repeat (32 * 30) @(posedge ref_clk);
    check(calibration.state === S_ACQUIRE && !lock_seen, "ideal clocks 2% fast: LOCK never rises in 30 windows");
    disable_logic;
    synthetic = 1'b0;
    probing = 1'b0;

    finish_run;
  end

endmodule
