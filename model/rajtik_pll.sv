`timescale 1ps/1fs

// Leaf models joined as in the SPICE top level. The pumps do not drive VINT and VPROP
// themselves: cpi passes IINT, GINT and VPRESET and cpp passes IPROP to lpf, which solves
// both nodes. Ring, d2s and the dividers carry the phases as logic.
// Tasks for a testbench:
//   set_state(vint, vprop)     start the loop filter, the converter's own filters and the
//                              converter from the given voltages and the present bias
//   anchor(frequency, vint)    scale the tuning table so that the present band runs at
//                              frequency (Hz) at vint, with vprop at vmid
//   align_divider()            wait for the next rising P0 and restart the counter
//                              and the three dividers from their reset state
//   refresh()                  bring VINT and VPROP up to date before reading them
// assert_failures counts the failed checks of the pins and of every leaf. The leaves read the
// temperature and the knobs f_scale and kvp_scale from tb.env (rajtik_env).
module rajtik_pll (
  input  real  VDD,
  input  real  VSS,
  input  logic REF,
  input  logic EN,
  input  logic PDEN,
  input  logic HOLD,
  input  logic PRESET1,
  input  logic PRESET0,
  input  logic FUP,
  input  logic FDN,
  input  logic CMPCK,
  input  logic BAND2,
  input  logic BAND1,
  input  logic BAND0,
  input  logic DIV1,
  input  logic DIV0,
  input  logic TRIM3,
  input  logic TRIM2,
  input  logic TRIM1,
  input  logic TRIM0,
  output logic CKP,
  output logic CKN,
  output logic FB,
  output logic TAP,
  output logic WLO,
  output logic WHI
);
  real VINT, VPROP, VTL, VMID, VTH, IREF, NBIAS, PBIAS, VCN, VCP;
  real IINT, GINT, VPRESET, IPROP;
  logic UP, UPB, DN, DNB;
  logic P0, P1, P2, P3, N0, N1, N2, N3;
  logic CKD, Q2, Q2B, Q4, Q4B, TAPB;

  // bias and ladder
  bias xbias (.VDD(VDD), .VSS(VSS), .EN(EN), .NBIAS(NBIAS), .PBIAS(PBIAS), .IREF(IREF),
              .VTL(VTL), .VMID(VMID), .VTH(VTH));

  // detector, pumps and filter
  pfd xpfd (.VDD(VDD), .VSS(VSS), .REF(REF), .FB(FB), .EN(PDEN), .UP(UP), .UPB(UPB), .DN(DN), .DNB(DNB));
  cpi xcpi (.VDD(VDD), .VSS(VSS), .UP(UP), .UPB(UPB), .DN(DN), .DNB(DNB), .HOLD(HOLD),
            .PRESET1(PRESET1), .PRESET0(PRESET0), .TRIM3(TRIM3), .TRIM2(TRIM2), .TRIM1(TRIM1),
            .TRIM0(TRIM0), .IREF(IREF), .VTL(VTL), .VMID(VMID), .VTH(VTH), .VINT(VINT),
            .IINT(IINT), .GINT(GINT), .VPRESET(VPRESET));
  cpp xcpp (.VDD(VDD), .VSS(VSS), .UP(UP), .UPB(UPB), .DN(DN), .DNB(DNB), .FUP(FUP), .FDN(FDN),
            .TRIM3(TRIM3), .TRIM2(TRIM2), .TRIM1(TRIM1), .TRIM0(TRIM0), .IREF(IREF), .VPROP(VPROP),
            .IPROP(IPROP));
  lpf xlpf (.VDD(VDD), .VSS(VSS), .VINT(VINT), .VPROP(VPROP), .IINT(IINT), .GINT(GINT),
            .VPRESET(VPRESET), .IPROP(IPROP));

  // oscillator
  vctl xvctl (.VDD(VDD), .VSS(VSS), .VINT(VINT), .VPROP(VPROP), .NBIAS(NBIAS), .HOLD(HOLD),
              .VCN(VCN), .VCP(VCP));
  ring xring (.VDD(VDD), .VSS(VSS), .VCN(VCN), .VCP(VCP), .BAND2(BAND2), .BAND1(BAND1), .BAND0(BAND0),
              .P0(P0), .P1(P1), .P2(P2), .P3(P3), .N0(N0), .N1(N1), .N2(N2), .N3(N3));

  // feedback divider and monitor tap
  d2s xd2s (.VDD(VDD), .VSS(VSS), .INP(P0), .INN(N0), .OUT(CKD));
  div2 xdiv (.VDD(VDD), .VSS(VSS), .CK(CKD), .Q(Q2), .QB(Q2B));
  cnt xcnt (.VDD(VDD), .VSS(VSS), .CK(Q2), .DIV1(DIV1), .DIV0(DIV0), .FB(FB));
  div2 xtap1 (.VDD(VDD), .VSS(VSS), .CK(Q2), .Q(Q4), .QB(Q4B));
  div2 xtap2 (.VDD(VDD), .VSS(VSS), .CK(Q4), .Q(TAP), .QB(TAPB));

  // integral window
  cmpl xcmpl (.VDD(VDD), .VSS(VSS), .CK(CMPCK), .INP(VTL), .INN(VINT), .OUT(WLO));
  cmph xcmph (.VDD(VDD), .VSS(VSS), .CK(CMPCK), .INP(VINT), .INN(VTH), .OUT(WHI));

  // output
  obuf xobuf (.VDD(VDD), .VSS(VSS), .INP(P2), .INN(N2), .OUTP(CKP), .OUTN(CKN));

  // checks on the pins
  integer pin_failures = 0;
  logic enabled = 1'b0;
  logic unknown_seen = 1'b0;

  always @(posedge EN) enabled = 1'b1;

  always @(REF or EN or PDEN or HOLD or PRESET1 or PRESET0 or FUP or FDN or CMPCK or BAND2 or BAND1
           or BAND0 or DIV1 or DIV0 or TRIM3 or TRIM2 or TRIM1 or TRIM0) begin
    if (enabled === 1'b1 && ((^{REF, EN, PDEN, HOLD, PRESET1, PRESET0, FUP, FDN, CMPCK, BAND2,
                                         BAND1, BAND0, DIV1, DIV0, TRIM3, TRIM2, TRIM1, TRIM0}) === 1'bx)) begin
      if (unknown_seen === 1'b0) begin
        pin_failures = pin_failures + 1;
        $display("ASSERTION %m: digital input unknown after EN rose at %0t", $realtime);
      end
      unknown_seen = 1'b1;
    end else begin
      unknown_seen = 1'b0;
    end
  end

  always @(BAND2 or BAND1 or BAND0) begin
    if (PDEN === 1'b1) begin
      pin_failures = pin_failures + 1;
      $display("ASSERTION %m: BAND changed to %b while PDEN is high at %0t", {BAND2, BAND1, BAND0}, $realtime);
    end
  end

  wire [31:0] assert_failures = pin_failures + xbias.assert_failures + xpfd.assert_failures
                              + xcpi.assert_failures + xcpp.assert_failures + xlpf.assert_failures
                              + xvctl.assert_failures + xring.assert_failures + xd2s.assert_failures
                              + xdiv.assert_failures + xcnt.assert_failures + xtap1.assert_failures
                              + xtap2.assert_failures + xcmpl.assert_failures + xcmph.assert_failures
                              + xobuf.assert_failures;

  real freq_hz;
  always @(xring.freq_hz) freq_hz = xring.freq_hz;

  task set_state(input real vint, input real vprop);
    xlpf.set_state(vint, vprop);
    xvctl.settle;
    xring.settle;
  endtask

  task anchor(input real frequency, input real vint);
    xring.anchor(frequency, vint);
  endtask

  task refresh;
    xlpf.refresh;
  endtask

  task align_divider;
    @(posedge P0);
    xdiv.clear;
    xcnt.clear;
    xtap1.clear;
    xtap2.clear;
  endtask
endmodule
