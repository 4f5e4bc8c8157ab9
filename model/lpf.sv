`timescale 1ps/1fs

// Both nodes are solved exactly for piecewise-constant pump currents. Between current
// changes the outputs are refreshed whenever either node has moved by REFRESH_QUANTUM_V,
// or after REFRESH_MAX_PS, so that a reader (ring, comparator) is never more than that
// behind. 1 mV moves the ring by at most 1.8 MHz (the largest Kvp fitted); the charge is
// kept exactly, so the quantum only delays what the ring sees, by at most 2 ns against the
// loop's 10 ns (note model-bench-time).
module lpf (
  input  real VDD,
  input  real VSS,
  output real VINT,
  output real VPROP,
  input  real IINT,
  input  real GINT,
  input  real VPRESET,
  input  real IPROP
);
`include "rajtik_params.svh"
`include "rajtik_common.svh"

  localparam real REFRESH_QUANTUM_V = 1.0e-3;
  localparam real REFRESH_MIN_PS = 2.0;
  localparam real REFRESH_MAX_PS = 2000.0;

  integer assert_failures = 0;
  logic outside = 1'b0;

  real vint_state;
  real vprop_state;
  realtime last_update = 0;
  real integral_current = 0.0;
  real preset_conductance = 0.0;
  real preset_voltage = 0.0;
  real proportional_current = 0.0;
  real next_step_ps = REFRESH_MAX_PS;

  // parameters at the present temperature, taken again whenever it has changed
  real parameter_temp = 1.0e9;
  real c2;
  real rp;
  real rest_fraction;

  task retime;
    if (tb.env.temp_c != parameter_temp) begin
      parameter_temp = tb.env.temp_c;
      c2 = `TQ(LPF_C2_F);
      rp = `TQ(LPF_RP_OHM);
      rest_fraction = `TQ(LPF_VREST_FRAC);
    end
  endtask

  function automatic real rest_voltage;
    rest_voltage = VSS + rest_fraction * (VDD - VSS);
  endfunction

  // advance both nodes to now with the currents that held since the last update
  task advance;
    real dt;
    real final_value;
    retime;
    dt = ($realtime - last_update) * 1.0e-12;
    last_update = $realtime;
    if (dt > 0.0) begin
      if (preset_conductance > 0.0) begin
        final_value = preset_voltage + integral_current / preset_conductance;
        vint_state = final_value + (vint_state - final_value) * $exp(-dt * preset_conductance / LPF_C1_F);
      end else begin
        vint_state = vint_state + integral_current * dt / LPF_C1_F;
      end
      final_value = rest_voltage() + proportional_current * rp;
      vprop_state = final_value + (vprop_state - final_value) * $exp(-dt / (rp * c2));
    end
  endtask

  // outputs, always right after advance, which took the parameters at the present temperature
  task publish;
    real vint_rate;
    real vprop_rate;
    real fastest;
    VINT = vint_state;
    VPROP = vprop_state;
    vint_rate = (integral_current + preset_conductance * (preset_voltage - vint_state)) / LPF_C1_F;
    vprop_rate = (proportional_current - (vprop_state - rest_voltage()) / rp) / c2;
    fastest = vint_rate < 0.0 ? -vint_rate : vint_rate;
    if (vprop_rate > fastest || -vprop_rate > fastest)
      fastest = vprop_rate < 0.0 ? -vprop_rate : vprop_rate;
    if (fastest * REFRESH_MAX_PS * 1.0e-12 <= REFRESH_QUANTUM_V)
      next_step_ps = REFRESH_MAX_PS;
    else
      next_step_ps = clip(REFRESH_QUANTUM_V / fastest * 1.0e12, REFRESH_MIN_PS, REFRESH_MAX_PS);
  endtask

  task refresh;
    advance;
    publish;
    disable ticker;
  endtask

  task set_state(input real vint_value, input real vprop_value);
    advance;
    vint_state = vint_value;
    vprop_state = vprop_value;
    publish;
    disable ticker;
  endtask

  initial begin
    vint_state = 0.0;
    vprop_state = 0.0;
    VINT = 0.0;
    VPROP = 0.0;
  end

  always @(IINT or GINT or VPRESET or IPROP or VDD or VSS or tb.env.temp_c) begin
    advance;
    integral_current = IINT;
    preset_conductance = GINT;
    preset_voltage = VPRESET;
    proportional_current = IPROP;
    publish;
    disable ticker;
  end

  always begin : ticker
    #(next_step_ps);
    advance;
    publish;
  end

  // checks
  always @(VINT or VPROP) begin
    if (VDD > 0.0 && (VINT > VDD + 1.0e-3 || VINT < VSS - 1.0e-3
                      || VPROP > VDD + 1.0e-3 || VPROP < VSS - 1.0e-3)) begin
      if (outside === 1'b0) begin
        assert_failures = assert_failures + 1;
        $display("ASSERTION %m: VINT %.4f V or VPROP %.4f V outside the rails at %0t", VINT, VPROP, $realtime);
      end
      outside = 1'b1;
    end else begin
      outside = 1'b0;
    end
  end
endmodule
