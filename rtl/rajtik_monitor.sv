`timescale 1ps/1fs

module rajtik_monitor #(
  parameter int COUNT_WIDTH = 10
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   run,
  input  logic [1:0]             mode,
  input  logic [COUNT_WIDTH-1:0] tap_count,
  input  logic                   clear,
  output logic                   far,
  output logic                   good,
  output logic                   flag,
  output logic [15:0]            count
);

  localparam int TOTAL_WIDTH = 12;

  // 32·N for the chosen N
  logic [TOTAL_WIDTH-1:0] target;
  always_comb
    case (mode)
      2'b01:   target = 320;
      2'b10:   target = 384;
      default: target = 256;
    endcase

  // TAP steps of every REF cycle, summed over windows of 256 cycles
  logic [COUNT_WIDTH-1:0] tap_previous;
  logic [COUNT_WIDTH-1:0] step;
  logic [7:0]             timer;
  logic [TOTAL_WIDTH-1:0] total;
  logic [TOTAL_WIDTH:0]   sum;
  logic [TOTAL_WIDTH-1:0] window_total;
  logic                   window_end;
  logic                   near;

  assign step = tap_count - tap_previous;
  assign sum = {1'b0, total} + {{(TOTAL_WIDTH + 1 - COUNT_WIDTH){1'b0}}, step};

  // the sum saturates, so an oscillator far too fast still reads as far off
  assign window_total = sum[TOTAL_WIDTH] ? '1 : sum[TOTAL_WIDTH-1:0];
  assign window_end = run && timer == '0;
  assign near = window_total == target
             || window_total == target + 1'b1
             || window_total == target - 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tap_previous <= '0;
      timer <= 8'd255;
      total <= '0;
      far <= 1'b0;
      good <= 1'b0;
      flag <= 1'b0;
      count <= '0;
    end else begin
      tap_previous <= tap_count;
      far <= window_end && !near;
      good <= window_end && near;

      if (!run) begin
        timer <= 8'd255;
        total <= '0;
      end else if (window_end) begin
        timer <= 8'd255;
        total <= '0;
        count <= {{(16 - TOTAL_WIDTH){1'b0}}, window_total};
      end else begin
        timer <= timer - 1'b1;
        total <= window_total;
      end

      // a flag raised in the cycle of a clear is kept
      if (window_end && !near)
        flag <= 1'b1;
      else if (clear)
        flag <= 1'b0;
    end

endmodule
