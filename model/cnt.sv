`timescale 1ps/1fs

// FB rises on the count's wrap and stays high for half the modulus, rounded down
module cnt (
  input  real  VDD,
  input  real  VSS,
  input  logic CK,
  input  logic DIV1,
  input  logic DIV0,
  output logic FB
);
`include "rajtik_params.svh"
`include "rajtik_common.svh"

  integer assert_failures = 0;

  // delays at the present temperature
  real cnt_delay_ps;

  task retime;
    cnt_delay_ps = seconds_to_ps(`TQ(CNT_DELAY_S));
  endtask

  initial retime;
  always @(tb.env.temp_c) retime;
  integer count = 0;
  integer modulus;
  logic invalid = 1'b0;

  initial FB = 1'b0;

  always @(posedge CK) begin
    case ({DIV1, DIV0})
      2'b00: modulus = 4;
      2'b01: modulus = 5;
      2'b10: modulus = 6;
      default: begin
        modulus = 6;
        if (invalid === 1'b0) begin
          assert_failures = assert_failures + 1;
          $display("ASSERTION %m: DIV %b is not a modulus at %0t", {DIV1, DIV0}, $realtime);
        end
      end
    endcase
    invalid = {DIV1, DIV0} === 2'b00 || {DIV1, DIV0} === 2'b01 || {DIV1, DIV0} === 2'b10 ? 1'b0 : 1'b1;
    count = count + 1 >= modulus ? 0 : count + 1;
    FB <= #(cnt_delay_ps) (count < modulus / 2);
  end

  task clear;
    count = 0;
    FB = 1'b0;
  endtask
endmodule
