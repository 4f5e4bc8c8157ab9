`timescale 1ps/1fs

module tb;
  rajtik_env env ();

  real vdd = 0.0;
  real vss = 0.0;
  logic ref_clk = 1'b0;
  logic en = 1'b0;
  logic pden = 1'b0;
  logic fup = 1'b0;
  logic [2:0] band = 3'd3;
  logic [1:0] div = 2'b10;
  logic ckp, ckn, fb, tap, wlo, whi;
  integer mismatches = 0;

  rajtik_pll dut (
    .VDD(vdd), .VSS(vss), .REF(ref_clk), .EN(en), .PDEN(pden), .HOLD(1'b1),
    .PRESET1(1'b0), .PRESET0(1'b1), .FUP(fup), .FDN(1'b0), .CMPCK(1'b0),
    .BAND2(band[2]), .BAND1(band[1]), .BAND0(band[0]), .DIV1(div[1]), .DIV0(div[0]),
    .TRIM3(1'b0), .TRIM2(1'b1), .TRIM1(1'b1), .TRIM0(1'b0),
    .CKP(ckp), .CKN(ckn), .FB(fb), .TAP(tap), .WLO(wlo), .WHI(whi)
  );

  always #10000 ref_clk = ~ref_clk;

  task check_count(input integer count, input string what);
    if (dut.assert_failures != count) begin
      mismatches = mismatches + 1;
      $display("MISMATCH %s: %0d failed checks, %0d expected", what, dut.assert_failures, count);
    end else begin
      $display("ok %s: %0d failed checks", what, count);
    end
  endtask

  // the running count after each case; every check counts once as it starts to fail
  initial begin
    vdd = dut.xbias.FIT_VDD;
    #1000 en = 1'b1;
    #3000000 check_count(0, "clean start");
    pden = 1'b1;
    #1000 band = 3'd4;
    #1000 check_count(1, "band change while PDEN is high");
    pden = 1'b0;
    #1000 div = 2'bx1;
    #100000 check_count(3, "unknown DIV, seen by the pins and by the counter");
    div = 2'b10;
    #1000 dut.set_state(vdd + 0.1, 0.5 * vdd);
    #1000 check_count(4, "vint above VDD");
    dut.set_state(0.5 * vdd, 0.5 * vdd + 0.35);
    fup = 1'b1;
    #1000 check_count(5, "vprop outside the proportional pump's compliance");
    fup = 1'b0;
    dut.set_state(0.5 * vdd, 0.5 * vdd);
    #10000 check_count(5, "back inside");
    $display("mismatches = %0d", mismatches);
    $finish;
  end
endmodule
