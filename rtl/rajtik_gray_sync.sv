`timescale 1ps/1fs

module rajtik_gray_sync #(
  parameter int WIDTH = 12,
  parameter bit FALLING = 1'b0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] binary
);

  logic [WIDTH-1:0] stage1;
  logic [WIDTH-1:0] stage2;
  logic [WIDTH-1:0] decoded;

  // two flip-flops on the chosen edge of clk
  generate
    if (FALLING) begin : g_falling
      always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
          stage1 <= '0;
          stage2 <= '0;
        end else begin
          stage1 <= gray;
          stage2 <= stage1;
        end
    end else begin : g_rising
      always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
          stage1 <= '0;
          stage2 <= '0;
        end else begin
          stage1 <= gray;
          stage2 <= stage1;
        end
    end
  endgenerate

  // gray to binary
  always_comb
    for (int i = 0; i < WIDTH; i++)
      decoded[i] = ^(stage2 >> i);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      binary <= '0;
    else
      binary <= decoded;

endmodule
