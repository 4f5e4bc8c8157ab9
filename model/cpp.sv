`timescale 1ps/1fs

// IPROP (A) is the pump current into the VPROP node, integrated by lpf
module cpp (
  input  real  VDD,
  input  real  VSS,
  input  logic UP,
  input  logic UPB,
  input  logic DN,
  input  logic DNB,
  input  logic FUP,
  input  logic FDN,
  input  logic TRIM3,
  input  logic TRIM2,
  input  logic TRIM1,
  input  logic TRIM0,
  input  real  IREF,
  input  real  VPROP,
  output real  IPROP
);
`include "rajtik_params.svh"
`include "rajtik_common.svh"

  integer assert_failures = 0;
  logic outside = 1'b0;

  // parameters at the present temperature, kept until it changes, as update runs at every filter step
  real parameter_temp = 1.0e9;
  real trim0_ratio;
  real trim15_ratio;
  real pulse_gain;
  real up_low;
  real up_mid;
  real up_high;
  real down_low;
  real down_mid;
  real down_high;

  task retime;
    if (tb.env.temp_c != parameter_temp) begin
      parameter_temp = tb.env.temp_c;
      trim0_ratio = `TQ(CPP_TRIM0_RATIO);
      trim15_ratio = `TQ(CPP_TRIM15_RATIO);
      pulse_gain = `TQ(CPP_PULSE_GAIN);
      up_low = `TQ(CPP_UP_A_LOW);
      up_mid = `TQ(CPP_UP_A_MID);
      up_high = `TQ(CPP_UP_A_HIGH);
      down_low = `TQ(CPP_DN_A_LOW);
      down_mid = `TQ(CPP_DN_A_MID);
      down_high = `TQ(CPP_DN_A_HIGH);
    end
  endtask

  initial IPROP = 0.0;

  // current at trim 6 and the bench reference, over vmid -0.3 V to +0.3 V
  function automatic real compliance_current(input real offset, input real low, input real middle,
                                             input real high);
    real position;
    position = clip(offset, -0.3, 0.3) / 0.3;
    if (position < 0.0)
      compliance_current = middle + (middle - low) * position;
    else
      compliance_current = middle + (high - middle) * position;
  endfunction

  function automatic real trim_scale(input integer code, input real at_0, input real at_15);
    if (code <= 6)
      trim_scale = at_0 + (1.0 - at_0) * code / 6.0;
    else
      trim_scale = 1.0 + (at_15 - 1.0) * (code - 6) / 9.0;
  endfunction

  task update;
    real offset;
    real scale;
    real headroom;
    real up_drive;
    real down_drive;
    integer code;
    retime;
    offset = VPROP - VSS - 0.5 * FIT_VDD;
    code = {TRIM3, TRIM2, TRIM1, TRIM0};
    scale = IREF / FIT_IREF_A * trim_scale(code, trim0_ratio, trim15_ratio);
    IPROP = 0.0;
    if (IREF > 0.0) begin
      // Detector pulses deliver less charge than the static current over their width, while
      // the forced steps are static. Beyond the compliance range the sources fade toward the rails.
      up_drive = FUP === 1'b1 ? 1.0 : (UP === 1'b1 ? pulse_gain : 0.0);
      down_drive = FDN === 1'b1 ? 1.0 : (DN === 1'b1 ? pulse_gain : 0.0);
      if (up_drive > 0.0) begin
        headroom = clip((VDD - VPROP) / (0.5 * FIT_VDD - 0.3), 0.0, 1.0);
        IPROP = IPROP + up_drive * scale * headroom
                * compliance_current(offset, up_low, up_mid, up_high);
      end
      if (down_drive > 0.0) begin
        headroom = clip((VPROP - VSS) / (0.5 * FIT_VDD - 0.3), 0.0, 1.0);
        IPROP = IPROP - down_drive * scale * headroom
                * compliance_current(offset, down_low, down_mid, down_high);
      end
    end
  endtask

  always @(UP or DN or FUP or FDN or TRIM3 or TRIM2 or TRIM1 or TRIM0 or IREF or VPROP or VDD
           or tb.env.temp_c)
    update;

  // checks
  always @(UP or DN or UPB or DNB or FUP or FDN or TRIM3 or TRIM2 or TRIM1 or TRIM0) begin
    if (IREF > 0.0 && ((^{UP, UPB, DN, DNB, FUP, FDN, TRIM3, TRIM2, TRIM1, TRIM0}) === 1'bx)) begin
      assert_failures = assert_failures + 1;
      $display("ASSERTION %m: digital input unknown while biased at %0t", $realtime);
    end
  end

  always @(VPROP or IPROP) begin
    if (IPROP != 0.0 && (VPROP - VSS - 0.5 * VDD > 0.3 || VPROP - VSS - 0.5 * VDD < -0.3)) begin
      if (outside === 1'b0) begin
        assert_failures = assert_failures + 1;
        $display("ASSERTION %m: VPROP %.4f V outside vmid +/- 0.3 V while pumping at %0t", VPROP, $realtime);
      end
      outside = 1'b1;
    end else begin
      outside = 1'b0;
    end
  end
endmodule
