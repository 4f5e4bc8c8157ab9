`timescale 1ps/1fs

// The ring model holds the whole tuning table, so VCN carries vint and VCP carries vprop less
// half the supply, as the converter sees them. Both are -1.0 while the converter's bias is not
// up, which stops the ring.
//
// nbias reaches the converter through an RC low-pass whose resistor is shorted while HOLD is
// high. The filter is solved in closed form from its last update. Updates run on port events,
// and while HOLD is low and the filter still moves, also every sixteenth of its time constant.
module vctl #(
  parameter real FILTER_TAU_S = 2.1e-6  // corner near 75 kHz
) (
  input  real  VDD,
  input  real  VSS,
  input  real  VINT,
  input  real  VPROP,
  input  real  NBIAS,
  input  logic HOLD,
  output real  VCN,
  output real  VCP
);
`include "rajtik_params.svh"
`include "rajtik_common.svh"

  // the converter runs once its filtered bias current passes half the fitted one
  localparam real BIAS_UP_FRACTION = 0.5;
  localparam real SETTLED_A = 1.0e-9;
  localparam real REFRESH_PS = FILTER_TAU_S * 1.0e12 / 16.0;

  integer assert_failures = 0;
  real nbias_filtered = 0.0;
  real nbias_input = 0.0;
  logic shorted = 1'b0;
  logic moving = 1'b0;
  realtime filter_time = 0;
  real bias_up_a = 0.0;

  task publish;
    if (nbias_filtered > bias_up_a) begin
      VCN = VINT - VSS;
      VCP = VPROP - 0.5 * (VDD + VSS);
    end else begin
      VCN = -1.0;
      VCP = -1.0;
    end
    moving = shorted !== 1'b1
             && (nbias_filtered - nbias_input > SETTLED_A || nbias_input - nbias_filtered > SETTLED_A);
  endtask

  // Advance the filter to now on the input it had, then take the present one. A filter within
  // the settled limit is taken as equal to its input, so that a locked loop pays no exponential
  // at each vprop event.
  task update;
    real decay;
    if (moving === 1'b1 && $realtime > filter_time) begin
      decay = $exp(-($realtime - filter_time) * 1.0e-12 / FILTER_TAU_S);
      nbias_filtered = nbias_input + (nbias_filtered - nbias_input) * decay;
    end else if (moving !== 1'b1) begin
      nbias_filtered = nbias_input;
    end
    filter_time = $realtime;
    nbias_input = NBIAS;
    shorted = HOLD === 1'b1;
    if (shorted) begin
      nbias_filtered = nbias_input;
    end
    publish;
  endtask

  // start the filter from its input, as after a long wait
  task settle;
    update;
    nbias_filtered = nbias_input;
    publish;
  endtask

  // charge the filter to the bias's settled output, as after a long run with the bias on
  task precharge;
    update;
    nbias_filtered = `TQ(BIAS_NBIAS_A);
    publish;
  endtask

  initial begin
    VCN = -1.0;
    VCP = -1.0;
    bias_up_a = BIAS_UP_FRACTION * `TQ(BIAS_NBIAS_A);
  end

  always @(tb.env.temp_c) begin
    bias_up_a = BIAS_UP_FRACTION * `TQ(BIAS_NBIAS_A);
    update;
  end

  always @(VINT or VPROP or NBIAS or VDD or VSS or HOLD) update;

  always begin : refresh
    wait (moving === 1'b1);
    #(REFRESH_PS);
    update;
  end
endmodule
