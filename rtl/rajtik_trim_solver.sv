`timescale 1ps/1fs

module rajtik_trim_solver #(
  parameter int COUNT_WIDTH = 12
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   go,
  input  logic [1:0]             mode,
  input  logic [COUNT_WIDTH-1:0] up_count,
  input  logic [COUNT_WIDTH-1:0] down_count,
  output logic                   done,
  output logic [3:0]             code,
  output logic                   fail
);

  localparam int ACC_WIDTH = COUNT_WIDTH + 15;

  // 21 units at code 6 times D* = 0.465·16·N, all scaled by 100
  logic signed [ACC_WIDTH-1:0] target;
  always_comb
    case (mode)
      2'b01:   target = 156240;
      2'b10:   target = 187488;
      default: target = 124992;
    endcase

  logic signed [ACC_WIDTH-1:0] difference;
  logic signed [ACC_WIDTH-1:0] offset;
  logic        [ACC_WIDTH-1:0] error;
  logic        [ACC_WIDTH-1:0] best_error;
  logic        [3:0]           step;
  logic        [3:0]           best_code;
  logic                        running;
  logic                        no_gain;
  logic                        too_much;
  logic                        too_little;

  assign difference = $signed(ACC_WIDTH'({1'b0, up_count})) - $signed(ACC_WIDTH'({1'b0, down_count}));
  assign error = offset < 0 ? -offset : offset;

  // outside -0.5 to 15.5 the nearest end code is kept and the trim fails
  assign no_gain    = difference <= 0;
  assign too_much   = 1450 * difference > target;
  assign too_little = 3050 * difference < target;

  // offset is (15 + step)·100·D6 - target, stepped one code a cycle
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running <= 1'b0;
      done <= 1'b0;
      step <= '0;
      offset <= '0;
      best_error <= '0;
      best_code <= '0;
      code <= '0;
      fail <= 1'b0;
    end else begin
      done <= 1'b0;
      if (go) begin
        running <= 1'b1;
        step <= '0;
        offset <= 1500 * difference - target;
        best_error <= '1;
        best_code <= '0;
      end else if (running) begin
        if (error < best_error) begin
          best_error <= error;
          best_code <= step;
        end
        offset <= offset + 100 * difference;
        step <= step + 1'b1;
        if (step == 4'd15) begin
          running <= 1'b0;
          done <= 1'b1;
          if (no_gain)
            code <= 4'd15;
          else if (error < best_error)
            code <= step;
          else
            code <= best_code;
          fail <= no_gain || too_much || too_little;
        end
      end
    end

endmodule
