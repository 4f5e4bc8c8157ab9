`timescale 1ps/1fs

module tb;
  rajtik_env env ();

  localparam real REF_HALF_PS = 10000.0;

  real vdd;
  real vss = 0.0;

  // reference with a one-off extra delay for the phase step
  logic ref_clk = 1'b0;
  logic ref_running = 1'b0;
  real ref_extra_ps = 0.0;

  initial begin
    wait (ref_running === 1'b1);
    forever begin
      ref_clk = 1'b1;
      #(REF_HALF_PS);
      ref_clk = 1'b0;
      #(REF_HALF_PS + ref_extra_ps);
      ref_extra_ps = 0.0;
    end
  end

  // register port
  logic rst_n = 1'b1;
  logic [4:0] reg_addr = 5'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic reg_write = 1'b0;
  wire [7:0] reg_rdata;

  // pins from the logic, or driven directly for the open-loop cases
  wire logic_en, logic_pden, logic_hold, logic_fup, logic_fdn, logic_cmpck;
  wire [1:0] logic_preset, logic_div;
  wire [2:0] logic_band;
  wire [3:0] logic_trim;
  wire lock, loss_of_lock, band_fail, trim_fail, vint_warn, mon_flag;

  logic direct = 1'b0;
  logic direct_en = 1'b0, direct_pden = 1'b0, direct_hold = 1'b1;
  logic [1:0] direct_preset = 2'b01, direct_div = 2'b10;
  logic [2:0] direct_band = 3'd0;
  logic [3:0] direct_trim = 4'd6;

  wire en = direct ? direct_en : logic_en;
  wire pden = direct ? direct_pden : logic_pden;
  wire hold = direct ? direct_hold : logic_hold;
  wire fup = direct ? 1'b0 : logic_fup;
  wire fdn = direct ? 1'b0 : logic_fdn;
  wire cmpck = direct ? 1'b0 : logic_cmpck;
  wire [1:0] preset = direct ? direct_preset : logic_preset;
  wire [1:0] div = direct ? direct_div : logic_div;
  wire [2:0] band = direct ? direct_band : logic_band;
  wire [3:0] trim = direct ? direct_trim : logic_trim;

  wire ckp, ckn, fb, tap, wlo, whi;

  rajtik_pll dut (
    .VDD(vdd), .VSS(vss), .REF(ref_clk), .EN(en), .PDEN(pden), .HOLD(hold),
    .PRESET1(preset[1]), .PRESET0(preset[0]), .FUP(fup), .FDN(fdn), .CMPCK(cmpck),
    .BAND2(band[2]), .BAND1(band[1]), .BAND0(band[0]), .DIV1(div[1]), .DIV0(div[0]),
    .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]), .TRIM0(trim[0]),
    .CKP(ckp), .CKN(ckn), .FB(fb), .TAP(tap), .WLO(wlo), .WHI(whi)
  );

`ifdef NO_LOGIC
  assign {logic_en, logic_pden, logic_hold, logic_fup, logic_fdn, logic_cmpck} = 6'b0;
  assign {logic_preset, logic_div, logic_band, logic_trim} = 11'b0;
  assign {lock, loss_of_lock, band_fail, trim_fail, vint_warn, mon_flag} = 6'b0;
  assign reg_rdata = 8'd0;
`else
  rajtik_logic calibration (
    .ref_clk(ref_clk), .rst_n(rst_n), .tap(tap), .fb(fb), .wlo(wlo), .whi(whi),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
    .en(logic_en), .pden(logic_pden), .hold(logic_hold), .preset(logic_preset),
    .fup(logic_fup), .fdn(logic_fdn), .cmpck(logic_cmpck), .band(logic_band), .div(logic_div),
    .trim(logic_trim), .lock(lock), .loss_of_lock(loss_of_lock), .band_fail(band_fail),
    .trim_fail(trim_fail), .vint_warn(vint_warn), .mon_flag(mon_flag)
  );
`endif

  // settings
  string case_name;
  string log_name;
  string points_name;
  integer log_file;
  integer divide;
  real temp_start, temp_end, f_scale;
  real lock_limit_us, settle_us, step_ps, record_us, ramp_us, after_ramp_us;
  integer expect_band;
  integer vdd_start;
  integer filters_settled;
  real start_vint, start_vprop, anchor_hz, first_error_ps, run_us;

  function automatic real plus_real(input string name, input real fallback);
    real value;
    string pattern;
    pattern = {name, "=%f"};
    if (!$value$plusargs(pattern, value)) value = fallback;
    return value;
  endfunction

  function automatic integer plus_int(input string name, input integer fallback);
    integer value;
    string pattern;
    pattern = {name, "=%d"};
    if (!$value$plusargs(pattern, value)) value = fallback;
    return value;
  endfunction

  function automatic [1:0] divide_bits(input integer n);
    case (n)
      8: divide_bits = 2'b00;
      10: divide_bits = 2'b01;
      default: divide_bits = 2'b10;
    endcase
  endfunction

  // records
  logic logging = 1'b0;

  task mark(input string name);
    $fdisplay(log_file, "M %.3f %s", $realtime, name);
  endtask

  always @(posedge ref_clk) begin
    if (logging) begin
      dut.refresh;
      $fdisplay(log_file, "R %.3f %.6f %.6f %.3f", $realtime, dut.VINT, dut.VPROP, env.temp_c);
    end
  end

  always @(posedge fb) begin
    if (logging) $fdisplay(log_file, "F %.3f", $realtime);
  end

  always @(lock or loss_of_lock or band_fail or trim_fail or vint_warn or band or trim or pden or hold) begin
    if (logging)
      $fdisplay(log_file, "S %.3f %b %b %b %b %b %0d %0d %b %b", $realtime, lock, loss_of_lock, band_fail,
                trim_fail, vint_warn, band, trim, pden, hold);
  end

  task write_register(input [4:0] address, input [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task wait_us(input real us);
    #(us * 1.0e6);
  endtask

  // cold start with the logic in the loop, then the ramp and the REF step
  task closed_loop;
    integer cycles, limit, steps, index;
    logic trim_seen, kicked, stopped;
    logic [1:0] mode;

    mode = divide_bits(divide);

    // the converter's filters charged to the settled bias, as after a long run
    if (filters_settled != 0) begin
      dut.xvctl.precharge;
      $fdisplay(log_file, "V filters_settled 1");
    end

    // reset needs a falling edge, since TAP and FB are stopped and only the edge clears their domains
    #1000.0 rst_n = 1'b0;
    #4000.0 ref_running = 1'b1;
    repeat (4) @(posedge ref_clk);
    logging = 1'b1;
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    write_register(5'h00, {4'b0000, mode, 2'b01});
    write_register(5'h00, {4'b0000, mode, 2'b11});
    mark("start");

    limit = $rtoi(lock_limit_us * 50.0);
    cycles = 0;
    trim_seen = 1'b0;
    kicked = 1'b0;
    stopped = 1'b0;
    while (lock !== 1'b1 && band_fail !== 1'b1 && cycles < limit && !stopped) begin
      @(posedge ref_clk);
      cycles = cycles + 1;
      if (!trim_seen && fup === 1'b1) begin
        trim_seen = 1'b1;
        mark("trim");
        if (expect_band >= 0 && band != expect_band) begin
          mark("wrong_band");
          stopped = 1'b1;
        end
      end
      if (vdd_start != 0 && !kicked && pden === 1'b1 && hold === 1'b0) begin
        dut.set_state(vdd, dut.VMID);
        kicked = 1'b1;
        mark("vdd_start");
      end
    end
    if (stopped) return;
    if (lock !== 1'b1) begin
      mark(band_fail === 1'b1 ? "band_fail" : "no_lock");
      return;
    end
    mark("lock");
    wait_us(settle_us);

    // temperature ramp in 2000 steps, far slower than the loop
    if (ramp_us > 0.0) begin
      mark("ramp_start");
      steps = 2000;
      for (index = 1; index <= steps; index = index + 1) begin
        #(ramp_us * 1.0e6 / steps);
        env.temp_c = temp_start + (temp_end - temp_start) * index / steps;
      end
      mark("ramp_end");
      wait_us(after_ramp_us);
    end

    if (step_ps > 0.0) begin
      @(posedge ref_clk);
      mark("step");
      ref_extra_ps = step_ps;
      wait_us(record_us);
    end
    mark("done");
  endtask

  // oscillator frequency at the preset taps with the integral pump held
  task probe;
    integer index, band_code;
    real temps [0:2];

    temps[0] = -40.0;
    temps[1] = 27.0;
    temps[2] = 125.0;
    direct = 1'b1;
    direct_div = divide_bits(divide);
    direct_en = 1'b1;
    direct_hold = 1'b1;
    wait_us(2.0);
    for (index = 0; index < 3; index = index + 1) begin
      env.temp_c = temps[index];
      for (band_code = 0; band_code < 8; band_code = band_code + 1) begin
        direct_band = band_code;
        direct_preset = 2'b01;
        #1000.0 dut.set_state(dut.VPRESET, dut.VMID);
        #30000.0 $fdisplay(log_file, "P %.1f %0d vmid %.6e %.6f", env.temp_c, band_code, dut.xring.freq_hz,
                           dut.VPRESET);
      end
      direct_band = 3'd0;
      direct_preset = 2'b10;
      #1000.0 dut.set_state(dut.VPRESET, dut.VMID);
      #30000.0 $fdisplay(log_file, "P %.1f 0 vtl %.6e %.6f", env.temp_c, dut.xring.freq_hz, dut.VPRESET);
      direct_band = 3'd7;
      direct_preset = 2'b11;
      #1000.0 dut.set_state(dut.VPRESET, dut.VMID);
      #30000.0 $fdisplay(log_file, "P %.1f 7 vth %.6e %.6f", env.temp_c, dut.xring.freq_hz, dut.VPRESET);
    end
    env.temp_c = temp_start;
    mark("done");
  endtask

  // small-signal gains and pump currents at given operating points
  task gains;
    integer points_file, band_code, trim_code, found;
    real temp, vint, scale, kvi, kvp, integral_up, integral_down, proportional_up, proportional_down;

    direct = 1'b1;
    direct_div = divide_bits(divide);
    direct_en = 1'b1;
    direct_hold = 1'b1;
    direct_preset = 2'b00;
    wait_us(2.0);
    points_file = $fopen(points_name, "r");
    if (points_file == 0) begin
      $display("model_tb: cannot open %s", points_name);
      $finish;
    end
    found = $fscanf(points_file, "%d %d %f %f %f", band_code, trim_code, temp, vint, scale);
    while (found == 5) begin
      env.temp_c = temp;
      env.f_scale = scale;
      direct_band = band_code;
      direct_trim = trim_code;
      direct_hold = 1'b1;

      // static slopes of the fitted table, since the ring follows its control through the converter's poles
      #1000.0 kvi = (dut.xring.table_hz(band_code, (vint + 0.005) / vdd, 0.0)
                    - dut.xring.table_hz(band_code, (vint - 0.005) / vdd, 0.0)) / 0.01;
      kvp = (dut.xring.table_hz(band_code, vint / vdd, 0.005 / vdd)
             - dut.xring.table_hz(band_code, vint / vdd, -0.005 / vdd)) / 0.01;
      kvi = kvi * dut.xring.anchor_scale * env.f_scale;
      kvp = kvp * dut.xring.anchor_scale * env.f_scale;

      // pump currents with the detector's outputs forced
      dut.set_state(vint, dut.VMID);
      direct_hold = 1'b0;
      #1000.0 force dut.xcpi.UP = 1'b1;
      force dut.xcpp.UP = 1'b1;
      #1.0 integral_up = dut.IINT;
      proportional_up = dut.IPROP;
      release dut.xcpi.UP;
      release dut.xcpp.UP;
      #1.0 force dut.xcpi.DN = 1'b1;
      force dut.xcpp.DN = 1'b1;
      #1.0 integral_down = -dut.IINT;
      proportional_down = -dut.IPROP;
      release dut.xcpi.DN;
      release dut.xcpp.DN;
      #1.0 direct_hold = 1'b1;
      $fdisplay(log_file, "G %0d %0d %.2f %.6f %.6e %.6e %.6e %.6e %.6e %.6e", band_code, trim_code, temp, vint,
                kvi, kvp, integral_up, integral_down, proportional_up, proportional_down);
      found = $fscanf(points_file, "%d %d %f %f %f", band_code, trim_code, temp, vint, scale);
    end
    $fclose(points_file);
    mark("done");
  endtask

  // the loop bench's phase step, from the transistor run's state
  task compare;
    real measured, previous, period, next_fb;

    direct = 1'b1;
    direct_div = divide_bits(divide);
    direct_band = expect_band;
    direct_trim = 4'd6;
    direct_preset = 2'b00;
    direct_hold = 1'b0;
    direct_pden = 1'b0;
    direct_en = 1'b1;
    wait_us(2.0);
    dut.set_state(start_vint, start_vprop);

    // anchor the tuning to the transistors' open-loop frequency
    wait_us(0.3);
    measured = dut.xring.freq_hz;
    env.f_scale = env.f_scale * anchor_hz / measured;
    wait_us(0.1);
    $fdisplay(log_file, "V anchor_error_ppm %.3f", (dut.xring.freq_hz / anchor_hz - 1.0) * 1.0e6);

    // REF one step late on a predicted FB edge, detector on 5 ns before it
    @(posedge fb);
    @(posedge fb) previous = $realtime;
    @(posedge fb) period = $realtime - previous;
    next_fb = $realtime + period;
    logging = 1'b1;
    #(next_fb - 5000.0 - $realtime) direct_pden = 1'b1;
    mark("pden");
    #(next_fb - first_error_ps - $realtime) ref_running = 1'b1;
    mark("first_ref");
    wait_us(run_us);
    mark("done");
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "closed";
    if (!$value$plusargs("log=%s", log_name)) log_name = "model_tb.log";
    if (!$value$plusargs("points=%s", points_name)) points_name = "points.txt";
    vdd = plus_real("vdd", 1.2);
    divide = plus_int("divide", 12);
    temp_start = plus_real("temp", 27.0);
    temp_end = plus_real("temp_end", temp_start);
    f_scale = plus_real("f_scale", 1.0);
    lock_limit_us = plus_real("lock_limit_us", 80.0);
    settle_us = plus_real("settle_us", 8.0);
    step_ps = plus_real("step_ps", 0.0);
    record_us = plus_real("record_us", 12.0);
    ramp_us = plus_real("ramp_us", 0.0);
    after_ramp_us = plus_real("after_ramp_us", 10.0);
    expect_band = plus_int("expect_band", -1);
    vdd_start = plus_int("vdd_start", 0);
    filters_settled = plus_int("filters_settled", 0);
    start_vint = plus_real("vint", 0.6);
    start_vprop = plus_real("vprop", 0.6);
    anchor_hz = plus_real("anchor_hz", 600.0e6);
    first_error_ps = plus_real("first_error_ps", -1000.0);
    run_us = plus_real("run_us", 1.5);

    log_file = $fopen(log_name, "w");
    if (log_file == 0) begin
      $display("model_tb: cannot open %s", log_name);
      $finish;
    end
    env.temp_c = temp_start;
    env.f_scale = f_scale;
    $fdisplay(log_file, "V vdd %.4f", vdd);
    $fdisplay(log_file, "V divide %0d", divide);

    if (case_name == "closed")
      closed_loop;
    else if (case_name == "probe")
      probe;
    else if (case_name == "gains")
      gains;
    else if (case_name == "compare")
      compare;
    else begin
      $display("model_tb: unknown case %s", case_name);
      $finish;
    end

    logging = 1'b0;
    $fdisplay(log_file, "V assertions %0d", dut.assert_failures);
    $fdisplay(log_file, "END");
    $fclose(log_file);
    $finish;
  end
endmodule
