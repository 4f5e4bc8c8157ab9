`timescale 1ps/1fs

// OUT is high when INP (VINT) is above INN (VTH) by more than the offset
module cmph (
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
    OUT <= #(seconds_to_ps(`TQ(CMPH_DELAY_S))) (INP - INN > `TQ(CMPH_OFFSET_V));
  end
endmodule
