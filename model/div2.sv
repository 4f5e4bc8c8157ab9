`timescale 1ps/1fs

module div2 (
  input  real  VDD,
  input  real  VSS,
  input  logic CK,
  output logic Q,
  output logic QB
);
`include "rajtik_params.svh"
`include "rajtik_common.svh"

  integer assert_failures = 0;

  // delays at the present temperature
  real div2_delay_ps;

  task retime;
    div2_delay_ps = seconds_to_ps(`TQ(DIV2_DELAY_S));
  endtask

  initial retime;
  always @(tb.env.temp_c) retime;
  logic state = 1'b0;

  initial begin
    Q = 1'b0;
    QB = 1'b1;
  end

  always @(posedge CK) begin
    state = ~state;
    Q <= #(div2_delay_ps) state;
    QB <= #(div2_delay_ps) ~state;
  end

  task clear;
    state = 1'b0;
    Q = 1'b0;
    QB = 1'b1;
  endtask
endmodule
