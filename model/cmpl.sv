`timescale 1ps/1fs

// OUT is high when INP (VTL) is above INN (VINT) by more than the offset
module cmpl (
  input  real  VDD,
  input  real  VSS,
  input  logic CK,
  input  real  INP,
  input  real  INN,
  output logic OUT
);
`include "rajtik_params.svh"
`include "rajtik_common.svh"

  integer assert_failures = 0;

  initial OUT = 1'b0;

  always @(posedge CK) begin
    OUT <= #(seconds_to_ps(`TQ(CMPL_DELAY_S))) (INP - INN > `TQ(CMPL_OFFSET_V));
  end
endmodule
