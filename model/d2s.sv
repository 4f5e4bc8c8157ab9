`timescale 1ps/1fs

module d2s (
  input  real  VDD,
  input  real  VSS,
  input  logic INP,
  input  logic INN,
  output logic OUT
);
`include "rajtik_params.svh"
`include "rajtik_common.svh"

  integer assert_failures = 0;

  // delays at the present temperature
  real d2s_rise_ps;
  real d2s_fall_ps;

  task retime;
    d2s_rise_ps = seconds_to_ps(`TQ(D2S_RISE_S));
    d2s_fall_ps = seconds_to_ps(`TQ(D2S_FALL_S));
  endtask

  initial retime;
  always @(tb.env.temp_c) retime;

  initial OUT = 1'b0;

  always @(INP or INN) begin
    if (INP === 1'b1 && INN === 1'b0)
      OUT <= #(d2s_rise_ps) 1'b1;
    else if (INP === 1'b0 && INN === 1'b1)
      OUT <= #(d2s_fall_ps) 1'b0;
  end
endmodule
