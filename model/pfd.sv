`timescale 1ps/1fs

module pfd (
  input  real  VDD,
  input  real  VSS,
  input  logic REF,
  input  logic FB,
  input  logic EN,
  output logic UP,
  output logic UPB,
  output logic DN,
  output logic DNB
);
`include "rajtik_params.svh"
`include "rajtik_common.svh"

  integer assert_failures = 0;
  integer generation = 0;
  logic up_set = 1'b0;
  logic dn_set = 1'b0;
  realtime up_rise;
  realtime dn_rise;

  initial begin
    UP = 1'b0;
    DN = 1'b0;
  end

  always @(UP) UPB = ~UP;
  always @(DN) DNB = ~DN;

  // an edge scheduled before EN fell is dropped
  task automatic drive_up(input logic value, input realtime at, input integer mine);
    #(at - $realtime);
    if (mine == generation) begin
      UP = value;
      if (value == 1'b0)
        up_set = 1'b0;
    end
  endtask

  task automatic drive_dn(input logic value, input realtime at, input integer mine);
    #(at - $realtime);
    if (mine == generation) begin
      DN = value;
      if (value == 1'b0)
        dn_set = 1'b0;
    end
  endtask

  // both outputs fall a fitted time after the later of the two rises
  task reset_both;
    realtime later;
    later = up_rise > dn_rise ? up_rise : dn_rise;
    fork
      drive_up(1'b0, later + seconds_to_ps(`TQ(PFD_UP_RESET_S)), generation);
      drive_dn(1'b0, later + seconds_to_ps(`TQ(PFD_DN_RESET_S)), generation);
    join_none
  endtask

  always @(posedge REF) begin
    if (EN === 1'b1 && up_set === 1'b0) begin
      up_set = 1'b1;
      up_rise = $realtime + seconds_to_ps(`TQ(PFD_UP_DELAY_S));
      fork
        drive_up(1'b1, up_rise, generation);
      join_none
      if (dn_set === 1'b1)
        reset_both;
    end
  end

  always @(posedge FB) begin
    if (EN === 1'b1 && dn_set === 1'b0) begin
      dn_set = 1'b1;
      dn_rise = $realtime + seconds_to_ps(`TQ(PFD_DN_DELAY_S));
      fork
        drive_dn(1'b1, dn_rise, generation);
      join_none
      if (up_set === 1'b1)
        reset_both;
    end
  end

  always @(EN) begin
    if (EN !== 1'b1) begin
      generation = generation + 1;
      up_set = 1'b0;
      dn_set = 1'b0;
      UP = 1'b0;
      DN = 1'b0;
    end
  end

  // checks
  always @(REF or FB) begin
    if (EN === 1'b1 && ((^{REF, FB}) === 1'bx)) begin
      assert_failures = assert_failures + 1;
      $display("ASSERTION %m: REF or FB unknown while enabled at %0t", $realtime);
    end
  end
endmodule
