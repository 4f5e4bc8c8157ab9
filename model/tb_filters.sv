`timescale 1ps/1fs

module tb;
  rajtik_env env ();

  localparam real TAU_S = 2.0e-6;
  localparam real TAU_PS = TAU_S * 1.0e12;

  real vdd = 1.2;
  real vss = 0.0;
  real vint = 0.6;
  real vprop = 0.65;
  real nbias = 0.0;
  logic hold = 1'b1;
  real vcn, vcp;
  real nominal_a;
  real expected;
  realtime started;
  integer mismatches = 0;

  vctl #(.FILTER_TAU_S(TAU_S)) dut (
    .VDD(vdd), .VSS(vss), .VINT(vint), .VPROP(vprop), .NBIAS(nbias), .HOLD(hold),
    .VCN(vcn), .VCP(vcp)
  );

  task check(input logic good, input string what);
    if (good !== 1'b1) begin
      mismatches = mismatches + 1;
      $display("MISMATCH %s: vcn %.6f, vcp %.6f at %0t", what, vcn, vcp, $realtime);
    end else begin
      $display("ok %s", what);
    end
  endtask

  function automatic logic near(input real value, input real target, input real tolerance);
    near = value - target <= tolerance && target - value <= tolerance;
  endfunction

  initial begin
    nominal_a = dut.tq(dut.BIAS_NBIAS_A_0, dut.BIAS_NBIAS_A_1, dut.BIAS_NBIAS_A_2);

    // shorted: the converter follows the bias at once
    #1000 nbias = nominal_a;
    #1 check(vcn == vint && near(vcp, vprop - 0.5 * vdd, 1.0e-12), "HOLD high follows the bias at once");

    // released: no step, and the filter stays put
    hold = 1'b0;
    #1 check(near(vcp, vprop - 0.5 * vdd, 1.0e-12), "release of HOLD gives no step");
    #(10.0 * TAU_PS) check(dut.moving === 1'b0 && near(vcp, vprop - 0.5 * vdd, 1.0e-12), "settled filter stays");

    // a bias step through the filter, read at a vprop event and on a quiet vprop
    nbias = 0.5 * nominal_a;
    started = $realtime;
    #(TAU_PS - 1) vprop = 0.66;
    #1 expected = 0.5 * nominal_a + 0.5 * nominal_a * $exp(-1.0);
    check(near(dut.nbias_filtered, expected, 1.0e-6 * nominal_a), "one time constant after the step");
    #(TAU_PS - 1);
    expected = 0.5 * nominal_a + 0.5 * nominal_a * $exp(-($realtime - started) * 1.0e-12 / TAU_S);
    check(near(dut.nbias_filtered, expected, 0.5 * nominal_a * $exp(-2.0) / 15.0), "refresh on a quiet vprop");
    #(30.0 * TAU_PS) check(dut.moving === 1'b0 && near(dut.nbias_filtered, 0.5 * nominal_a, 1.0e-9),
                           "filter settles and rests");
    nbias = nominal_a;

    // HOLD high in the middle of a step takes the new bias at once
    #(0.5 * TAU_PS) hold = 1'b1;
    #1 check(dut.nbias_filtered == nominal_a, "HOLD high during a step");
    hold = 1'b0;

    // the bias off, then on again with HOLD low: the ring stops until half the current is back
    nbias = 0.0;
    #(0.5 * TAU_PS) check(vcn >= 0.0, "filtered bias still up half a time constant after it went");
    #(0.5 * TAU_PS) check(vcn < 0.0 && vcp < 0.0, "converter off once the filtered bias is below half");
    #(20.0 * TAU_PS) nbias = nominal_a;
    started = $realtime;
    wait (vcn >= 0.0);
    check(near(($realtime - started) * 1.0e-12, TAU_S * $ln(2.0), TAU_S / 16.0),
          "converter on after ln 2 of a time constant");

    // precharge with the bias off: the filter starts at its settled output
    nbias = 0.0;
    #1 dut.precharge;
    #1 check(vcn >= 0.0 && near(dut.nbias_filtered, nominal_a, 1.0e-12), "precharge starts the filter settled");
    hold = 1'b1;
    #1 check(vcn < 0.0, "HOLD high drops the precharge to the bias off");

    $display("mismatches = %0d", mismatches);
    $finish;
  end
endmodule
