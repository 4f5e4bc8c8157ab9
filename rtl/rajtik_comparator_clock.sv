`timescale 1ps/1fs

module rajtik_comparator_clock (
  input  logic clk,
  input  logic rst_n,
  input  logic wlo,
  input  logic whi,
  output logic cmpck,
  output logic wlo_held,
  output logic whi_held
);

  logic [2:0] phase;
  logic [1:0] wlo_sync;
  logic [1:0] whi_sync;

  // cmpck rises at phase 4 and falls at phase 0
  assign cmpck = phase[2];

  // the comparators evaluate on the rising edge of cmpck, so their outputs are
  // sampled after the falling edge and held for one period
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= '0;
      wlo_sync <= '0;
      whi_sync <= '0;
      wlo_held <= 1'b0;
      whi_held <= 1'b0;
    end else begin
      phase <= phase + 1'b1;
      wlo_sync <= {wlo_sync[0], wlo};
      whi_sync <= {whi_sync[0], whi};
      if (phase == 3'd2) begin
        wlo_held <= wlo_sync[1];
        whi_held <= whi_sync[1];
      end
    end

endmodule
