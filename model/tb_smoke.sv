`timescale 1ps/1fs

module tb;
  rajtik_env env ();

  real vdd = 0.0;
  real vss = 0.0;
  logic ref_clk = 1'b0;
  logic en = 1'b0;
  logic cmpck = 1'b0;
  logic [2:0] band = 3'd3;
  logic [3:0] trim = 4'd6;
  logic ckp, ckn, fb, tap, wlo, whi;
  integer tap_edges = 0;
  realtime tap_last = 0;
  integer band_index;
  real frequency;
  real vmid;
  real fraction;
  real edge_low [0:7];
  real edge_high [0:7];
  real nearest;
  integer chosen;
  real up;
  real down;
  logic [1:0] preset = 2'b01;

  rajtik_pll dut (
    .VDD(vdd), .VSS(vss), .REF(ref_clk), .EN(en), .PDEN(1'b0), .HOLD(1'b1),
    .PRESET1(preset[1]), .PRESET0(preset[0]), .FUP(1'b0), .FDN(1'b0), .CMPCK(cmpck),
    .BAND2(band[2]), .BAND1(band[1]), .BAND0(band[0]), .DIV1(1'b1), .DIV0(1'b0),
    .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]), .TRIM0(trim[0]),
    .CKP(ckp), .CKN(ckn), .FB(fb), .TAP(tap), .WLO(wlo), .WHI(whi)
  );

  always #10000 ref_clk = ~ref_clk;
  always #80000 cmpck = ~cmpck;
  always @(posedge tap) begin
    tap_edges = tap_edges + 1;
    tap_last = $realtime;
  end

  // oscillator frequency from the TAP edges of 1 us, TAP being the oscillator over 8
  task count_tap(output real measured);
    integer first_count;
    realtime first_time;
    @(posedge tap);
    first_count = tap_edges;
    first_time = tap_last;
    #1000000;
    measured = (tap_edges - first_count) * 8.0 / ((tap_last - first_time) * 1.0e-12);
  endtask

  initial begin
    vdd = dut.xbias.FIT_VDD;
    if ($value$plusargs("temp=%f", frequency))
      env.temp_c = frequency;
    #1000 en = 1'b1;

    // preset to vmid settles within a few microseconds
    #6000000;
    dut.refresh;
    vmid = dut.VMID;
    $display("vint = %.5f V, vprop = %.5f V, vmid = %.5f V", dut.VINT, dut.VPROP, vmid);
    count_tap(frequency);
    $display("band 3: model %.3f MHz, from TAP %.3f MHz", dut.xring.freq_hz / 1.0e6, frequency / 1.0e6);

    for (band_index = 0; band_index < 8; band_index = band_index + 1) begin
      band = band_index;
      #200000;
      count_tap(frequency);
      $display("band_%0d_mhz = %.3f tap_mhz = %.3f", band_index, dut.xring.freq_hz / 1.0e6, frequency / 1.0e6);
    end

    // window edges with the preset off and C1 held
    preset = 2'b00;
    for (band_index = 0; band_index < 8; band_index = band_index + 1) begin
      band = band_index;
      for (fraction = 0.30; fraction < 0.8; fraction = fraction + 0.40) begin
        dut.set_state(fraction * vdd, dut.xlpf.rest_voltage());
        #100000;
        count_tap(frequency);
        $display("band_%0d_at_%.2f_mhz = %.3f tap_mhz = %.3f", band_index, fraction, dut.xring.freq_hz / 1.0e6,
                 frequency / 1.0e6);
        if (fraction < 0.5)
          edge_low[band_index] = frequency;
        else
          edge_high[band_index] = frequency;
      end
    end

    // gains at vmid in the band whose window centre is nearest 600 MHz, as the osc bench takes them
    chosen = 0;
    nearest = 1.0e12;
    for (band_index = 0; band_index < 8; band_index = band_index + 1) begin
      if ((edge_low[band_index] + edge_high[band_index]) / 2.0 - 600.0e6 < nearest
          && (edge_low[band_index] + edge_high[band_index]) / 2.0 - 600.0e6 > -nearest) begin
        nearest = (edge_low[band_index] + edge_high[band_index]) / 2.0 - 600.0e6;
        nearest = nearest < 0.0 ? -nearest : nearest;
        chosen = band_index;
      end
    end
    band = chosen;
    dut.set_state(0.52 * vdd, dut.xlpf.rest_voltage());
    #1000 up = dut.xring.freq_hz;
    dut.set_state(0.48 * vdd, dut.xlpf.rest_voltage());
    #1000 down = dut.xring.freq_hz;
    $display("band_vmid = %0d", chosen);
    $display("f_vmid_mhz = %.3f", (up + down) / 2.0e6);
    $display("kvi_mhz_v = %.2f", (up - down) / (0.04 * vdd) / 1.0e6);
    dut.set_state(0.50 * vdd, dut.xlpf.rest_voltage() + 0.02 * vdd);
    #1000 up = dut.xring.freq_hz;
    dut.set_state(0.50 * vdd, dut.xlpf.rest_voltage() - 0.02 * vdd);
    #1000 down = dut.xring.freq_hz;
    $display("kvp_mhz_v = %.2f", (up - down) / (0.04 * vdd) / 1.0e6);
    $display("assert_failures = %0d", dut.assert_failures);
    $finish;
  end
endmodule
