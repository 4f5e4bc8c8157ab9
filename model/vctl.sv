`timescale 1ps/1fs

// The ring model holds the whole tuning table, so VCN carries vint and VCP carries
// vprop - vmid as the converter sees them. Both are -1.0 while NBIAS carries no current,
// which stops the ring.
module vctl (
  input  real VDD,
  input  real VSS,
  input  real VINT,
  input  real VPROP,
  input  real VMID,
  input  real NBIAS,
  output real VCN,
  output real VCP
);
  integer assert_failures = 0;

  initial begin
    VCN = -1.0;
    VCP = -1.0;
  end

  always @(VINT or VPROP or VMID or NBIAS or VSS) begin
    if (NBIAS > 0.0) begin
      VCN = VINT - VSS;
      VCP = VPROP - VMID;
    end else begin
      VCN = -1.0;
      VCP = -1.0;
    end
  end
endmodule
