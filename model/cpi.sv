`timescale 1ps/1fs

// The pump hands the filter a Norton pair instead of driving VINT: IINT (A) plus GINT (S)
// toward VPRESET (V), so that the filter can integrate the preset exactly.
module cpi (
  input  real  VDD,
  input  real  VSS,
  input  logic UP,
  input  logic UPB,
  input  logic DN,
  input  logic DNB,
  input  logic HOLD,
  input  logic PRESET1,
  input  logic PRESET0,
  input  logic TRIM3,
  input  logic TRIM2,
  input  logic TRIM1,
  input  logic TRIM0,
  input  real  IREF,
  input  real  VTL,
  input  real  VMID,
  input  real  VTH,
  input  real  VINT,
  output real  IINT,
  output real  GINT,
  output real  VPRESET
);
`include "rajtik_params.svh"
`include "rajtik_common.svh"

  integer assert_failures = 0;
  logic outside = 1'b0;

  // parameters at the present temperature, kept until it changes, as update runs at every filter step
  real parameter_temp = 1.0e9;
  real up_k [0:4];
  real down_k [0:4];
  real aligned_k [0:4];
  real trim0_ratio;
  real trim15_ratio;
  real pulse_gain;
  real preset_tau_s;

  task retime;
    if (tb.env.temp_c != parameter_temp) begin
      parameter_temp = tb.env.temp_c;
      up_k[0] = `TQ(CPI_UP_A_K0);
      up_k[1] = `TQ(CPI_UP_A_K1);
      up_k[2] = `TQ(CPI_UP_A_K2);
      up_k[3] = `TQ(CPI_UP_A_K3);
      up_k[4] = `TQ(CPI_UP_A_K4);
      down_k[0] = `TQ(CPI_DN_A_K0);
      down_k[1] = `TQ(CPI_DN_A_K1);
      down_k[2] = `TQ(CPI_DN_A_K2);
      down_k[3] = `TQ(CPI_DN_A_K3);
      down_k[4] = `TQ(CPI_DN_A_K4);
      aligned_k[0] = `TQ(CPI_ALIGNED_A_K0);
      aligned_k[1] = `TQ(CPI_ALIGNED_A_K1);
      aligned_k[2] = `TQ(CPI_ALIGNED_A_K2);
      aligned_k[3] = `TQ(CPI_ALIGNED_A_K3);
      aligned_k[4] = `TQ(CPI_ALIGNED_A_K4);
      trim0_ratio = `TQ(CPI_TRIM0_RATIO);
      trim15_ratio = `TQ(CPI_TRIM15_RATIO);
      pulse_gain = `TQ(CPI_PULSE_GAIN);
      preset_tau_s = `TQ(CPI_PRESET_TAU_S);
    end
  endtask

  initial begin
    IINT = 0.0;
    GINT = 0.0;
    VPRESET = 0.0;
  end

  // current at trim 6 and the bench reference, over the integral window
  function automatic real window_current(input real fraction, input real k0, input real k1,
                                         input real k2, input real k3, input real k4);
    real position;
    integer segment;
    position = (clip(fraction, 0.30, 0.70) - 0.30) / 0.10;
    segment = position >= 4.0 ? 3 : $rtoi(position);
    case (segment)
      0: window_current = k0 + (k1 - k0) * (position - 0.0);
      1: window_current = k1 + (k2 - k1) * (position - 1.0);
      2: window_current = k2 + (k3 - k2) * (position - 2.0);
      default: window_current = k3 + (k4 - k3) * (position - 3.0);
    endcase
  endfunction

  // switch charge of the both-on time against vint, knots at 0.30, 0.34, 0.50, 0.66 and 0.70
  function automatic real aligned_current(input real fraction);
    real position;
    position = clip(fraction, 0.30, 0.70);
    if (position < 0.34)
      aligned_current = aligned_k[0] + (aligned_k[1] - aligned_k[0]) * (position - 0.30) / 0.04;
    else if (position < 0.50)
      aligned_current = aligned_k[1] + (aligned_k[2] - aligned_k[1]) * (position - 0.34) / 0.16;
    else if (position < 0.66)
      aligned_current = aligned_k[2] + (aligned_k[3] - aligned_k[2]) * (position - 0.50) / 0.16;
    else
      aligned_current = aligned_k[3] + (aligned_k[4] - aligned_k[3]) * (position - 0.66) / 0.04;
  endfunction

  function automatic real trim_scale(input integer code, input real at_0, input real at_15);
    if (code <= 6)
      trim_scale = at_0 + (1.0 - at_0) * code / 6.0;
    else
      trim_scale = 1.0 + (at_15 - 1.0) * (code - 6) / 9.0;
  endfunction

  function automatic real up_current(input real fraction);
    up_current = window_current(fraction, up_k[0], up_k[1], up_k[2], up_k[3], up_k[4]);
    // the up source loses its headroom between the window's top and VDD
    if (fraction > 0.70)
      up_current = up_current * clip((1.0 - fraction) / 0.30, 0.0, 1.0);
  endfunction

  function automatic real down_current(input real fraction);
    down_current = window_current(fraction, down_k[0], down_k[1], down_k[2], down_k[3], down_k[4]);
    if (fraction < 0.30)
      down_current = down_current * clip(fraction / 0.30, 0.0, 1.0);
  endfunction

  task update;
    real fraction;
    real scale;
    integer code;
    retime;
    fraction = (VINT - VSS) / FIT_VDD;
    code = {TRIM3, TRIM2, TRIM1, TRIM0};
    scale = IREF / FIT_IREF_A * trim_scale(code, trim0_ratio, trim15_ratio);
    IINT = 0.0;
    // detector pulses deliver less charge than the static current times their width
    if (HOLD === 1'b0 && IREF > 0.0) begin
      if (UP === 1'b1)
        IINT = IINT + pulse_gain * scale * up_current(fraction);
      if (DN === 1'b1)
        IINT = IINT - pulse_gain * scale * down_current(fraction);
      if (UP === 1'b1 && DN === 1'b1)
        IINT = IINT + aligned_current(fraction);
    end

    // preset through the ladder tap, with the fitted settling time constant
    case ({PRESET1, PRESET0})
      2'b01: VPRESET = VMID;
      2'b10: VPRESET = VTL;
      2'b11: VPRESET = VTH;
      default: VPRESET = VINT;
    endcase
    if ({PRESET1, PRESET0} == 2'b00 || ((^{PRESET1, PRESET0}) === 1'bx) || VDD <= 0.0)
      GINT = 0.0;
    else
      GINT = LPF_C1_F / preset_tau_s;
  endtask

  always @(UP or DN or HOLD or PRESET1 or PRESET0 or TRIM3 or TRIM2 or TRIM1 or TRIM0 or IREF
           or VTL or VMID or VTH or VINT or VDD or tb.env.temp_c)
    update;

  // checks
  always @(UP or DN or UPB or DNB or HOLD or PRESET1 or PRESET0 or TRIM3 or TRIM2 or TRIM1 or TRIM0) begin
    if (IREF > 0.0 && ((^{UP, UPB, DN, DNB, HOLD, PRESET1, PRESET0, TRIM3, TRIM2, TRIM1, TRIM0}) === 1'bx)) begin
      assert_failures = assert_failures + 1;
      $display("ASSERTION %m: digital input unknown while biased at %0t", $realtime);
    end
  end

  always @(VINT or IINT) begin
    if (IINT != 0.0 && (VINT > VDD + 1.0e-3 || VINT < VSS - 1.0e-3)) begin
      if (outside === 1'b0) begin
        assert_failures = assert_failures + 1;
        $display("ASSERTION %m: VINT %.4f V outside the rails while pumping at %0t", VINT, $realtime);
      end
      outside = 1'b1;
    end else begin
      outside = 1'b0;
    end
  end
endmodule
