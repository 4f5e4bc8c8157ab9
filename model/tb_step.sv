`timescale 1ps/1fs

module tb;
  rajtik_env env ();

  real vdd = 0.0;
  real vss = 0.0;
  logic ref_clk = 1'b0;
  logic en = 1'b0;
  logic pden = 1'b0;
  logic hold = 1'b1;
  logic [1:0] preset = 2'b01;
  logic cmpck = 1'b0;
  logic [2:0] band;
  logic [1:0] div;
  logic [3:0] trim;
  logic ckp, ckn, fb, tap, wlo, whi;
  integer modulus;
  integer code;
  real target;
  real low;
  real high;
  real vint;
  real ref_shift_ps = 0.0;
  real error_ps;
  realtime ref_edge = 0;
  realtime fb_edge;

  rajtik_pll dut (
    .VDD(vdd), .VSS(vss), .REF(ref_clk), .EN(en), .PDEN(pden), .HOLD(hold),
    .PRESET1(preset[1]), .PRESET0(preset[0]), .FUP(1'b0), .FDN(1'b0), .CMPCK(cmpck),
    .BAND2(band[2]), .BAND1(band[1]), .BAND0(band[0]), .DIV1(div[1]), .DIV0(div[0]),
    .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]), .TRIM0(trim[0]),
    .CKP(ckp), .CKN(ckn), .FB(fb), .TAP(tap), .WLO(wlo), .WHI(whi)
  );

  // reference with a phase that the test moves
  initial begin : reference
    realtime next_rise;
    next_rise = 10000.0;
    forever begin
      #(next_rise - $realtime) ref_clk = 1'b1;
      #10000.0 ref_clk = 1'b0;
      next_rise = next_rise + 20000.0 + ref_shift_ps;
      ref_shift_ps = 0.0;
    end
  end
  always begin
    #80000 cmpck = ~cmpck;
  end

  // edges for the phase error, and FB minus REF wrapped into one period for the alignment
  always @(posedge ref_clk) begin
    ref_edge = $realtime;
    if (pden === 1'b1)
      $display("ref_edge_ps = %.3f", ref_edge);
  end
  always @(posedge fb) begin
    fb_edge = $realtime;
    error_ps = fb_edge - ref_edge;
    if (error_ps > 10000.0)
      error_ps = error_ps - 20000.0;
    if (pden === 1'b1) begin
      dut.refresh;
      $display("fb_edge_ps = %.3f vint = %.5f vprop = %.5f freq_mhz = %.4f", fb_edge, dut.VINT, dut.VPROP,
               dut.xring.freq_hz / 1.0e6);
    end
  end

  initial begin
    if (!$value$plusargs("band=%d", code))
      code = 3;
    if (!$value$plusargs("divide=%d", modulus))
      modulus = 12;
    band = code;
    div = modulus == 8 ? 2'b00 : (modulus == 10 ? 2'b01 : 2'b10);
    trim = 4'd6;
    if ($value$plusargs("trim=%d", code))
      trim = code;
    target = 50.0e6 * modulus;
    vdd = dut.xbias.FIT_VDD;
    #1000 en = 1'b1;
    #3000000;

    // vint that gives the target in this band, by bisection on the table
    low = 0.15 * vdd;
    high = vdd;
    repeat (40) begin
      vint = 0.5 * (low + high);
      if (dut.xring.table_hz(band, vint / vdd, 0.0) * env.f_scale > target)
        high = vint;
      else
        low = vint;
    end
    $display("band %0d, vint %.5f V for %.1f MHz", band, vint, target / 1.0e6);
    preset = 2'b00;
    dut.set_state(vint, dut.VMID);

    // REF moved onto FB, detector on, then REF 1 ns late
    dut.align_divider;
    @(posedge fb);
    @(posedge fb);
    @(posedge ref_clk);
    #1000;
    ref_shift_ps = error_ps;
    repeat (2) @(posedge ref_clk);
    #5000;
    hold = 1'b0;
    pden = 1'b1;
    repeat (5) @(posedge ref_clk);
    #1000;
    ref_shift_ps = 1000.0;
    repeat (80) @(posedge ref_clk);
    $display("assert_failures = %0d", dut.assert_failures);
    $finish;
  end
endmodule
