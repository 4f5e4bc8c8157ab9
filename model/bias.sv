`timescale 1ps/1fs

// NBIAS, PBIAS and IREF carry currents in amperes, the ladder taps carry volts
module bias (
  input  real  VDD,
  input  real  VSS,
  input  logic EN,
  output real  NBIAS,
  output real  PBIAS,
  output real  IREF,
  output real  VTL,
  output real  VMID,
  output real  VTH
);
`include "rajtik_params.svh"
`include "rajtik_common.svh"

  integer assert_failures = 0;
  logic ready = 1'b0;

  initial begin
    NBIAS = 0.0;
    PBIAS = 0.0;
    IREF = 0.0;
    VTL = 0.0;
    VMID = 0.0;
    VTH = 0.0;
  end

  task publish;
    if (ready === 1'b1) begin
      NBIAS = `TQ(BIAS_NBIAS_A);
      PBIAS = NBIAS;
      IREF = `TQ(BIAS_IREF_A);
    end else begin
      NBIAS = 0.0;
      PBIAS = 0.0;
      IREF = 0.0;
    end
    if (EN === 1'b1) begin
      VTL = VSS + `TQ(BIAS_VTL_FRAC) * (VDD - VSS);
      VMID = VSS + `TQ(BIAS_VMID_FRAC) * (VDD - VSS);
      VTH = VSS + `TQ(BIAS_VTH_FRAC) * (VDD - VSS);
    end else begin
      VTL = VSS;
      VMID = VSS;
      VTH = VSS;
    end
  endtask

  // start-up after EN, cancelled when EN falls first
  always @(posedge EN) begin : start_up
    #(seconds_to_ps(`TQ(BIAS_START_S)));
    ready = 1'b1;
    publish;
  end

  always @(EN) begin
    if (EN !== 1'b1) begin
      disable start_up;
      ready = 1'b0;
    end
    publish;
  end

  always @(VDD or VSS or tb.env.temp_c) publish;

  // checks
  always @(VDD) begin
    if (VDD > 0.5 && (VDD > 1.02 * FIT_VDD || VDD < 0.98 * FIT_VDD)) begin
      assert_failures = assert_failures + 1;
      $display("ASSERTION %m: VDD %.3f V differs from the fit supply %.3f V at %0t", VDD, FIT_VDD, $realtime);
    end
  end
endmodule
