`timescale 1ps/1fs

module obuf (
  input  real  VDD,
  input  real  VSS,
  input  logic INP,
  input  logic INN,
  output logic OUTP,
  output logic OUTN
);
`include "rajtik_params.svh"
`include "rajtik_common.svh"

  integer assert_failures = 0;

  // delays at the present temperature
  real obuf_rise_ps;
  real obuf_fall_ps;

  task retime;
    obuf_rise_ps = seconds_to_ps(`TQ(OBUF_RISE_S));
    obuf_fall_ps = seconds_to_ps(`TQ(OBUF_FALL_S));
  endtask

  initial retime;
  always @(tb.env.temp_c) retime;

  initial begin
    OUTP = 1'b0;
    OUTN = 1'b1;
  end

  always @(INP) OUTP <= #(INP === 1'b1 ? obuf_rise_ps : obuf_fall_ps) INP;
  always @(INN) OUTN <= #(INN === 1'b1 ? obuf_rise_ps : obuf_fall_ps) INN;
endmodule
