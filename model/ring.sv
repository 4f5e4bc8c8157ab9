`timescale 1ps/1fs

// The phases advance one stage every eighth of a period. The frequency follows the table of
// band, vint, vprop and temperature through the converter's fitted delay and two poles, and
// is taken again at every step.
module ring (
  input  real  VDD,
  input  real  VSS,
  input  real  VCN,
  input  real  VCP,
  input  logic BAND2,
  input  logic BAND1,
  input  logic BAND0,
  output logic P0,
  output logic P1,
  output logic P2,
  output logic P3,
  output logic N0,
  output logic N1,
  output logic N2,
  output logic N3
);
`include "rajtik_params.svh"
`include "rajtik_common.svh"

  localparam integer VINT_KNOTS = 8;
  localparam integer VPROP_KNOTS = 9;

  integer assert_failures = 0;
  real freq_hz = 0.0;
  real anchor_scale = 1.0;

  // Control through the converter's delay and two poles, normalised to the band's frequency
  // at vmid. New targets wait in a queue until their delay has passed.
  localparam integer QUEUE = 1024;
  real queue_time [0:QUEUE-1];
  real queue_target [0:QUEUE-1];
  integer queue_head = 0;
  integer queue_count = 0;
  real control_target = 0.0;
  real control_first = 0.0;
  real control_second = 0.0;
  realtime control_time = 0;
  logic control_settled = 1'b0;
  logic outside = 1'b0;
  integer current_band = 0;
  integer stage = 0;
  logic [3:0] phases = 4'b0000;

  // tables at the present temperature
  real band_mid_hz [0:7];
  real vint_knot [0:VINT_KNOTS-1];
  real vint_value [0:3*VINT_KNOTS-1];
  real vint_slope [0:3*VINT_KNOTS-1];
  real vprop_knot [0:VPROP_KNOTS-1];
  real vprop_value [0:VPROP_KNOTS-1];
  real vprop_slope [0:VPROP_KNOTS-1];
  real kvp_band [0:2];
  real lowest_hz;
  real highest_hz;
  real pole_first;
  real pole_second;
  real delay_ps;

  task retable;
    integer band;
    integer curve;
    integer k;
    for (band = 0; band < 8; band = band + 1)
      band_mid_hz[band] = tq(ring_band_hz(0, band), ring_band_hz(1, band), ring_band_hz(2, band));
    for (k = 0; k < VINT_KNOTS; k = k + 1)
      vint_knot[k] = ring_vint_knot(k);
    for (curve = 0; curve < 3; curve = curve + 1) begin
      for (k = 0; k < VINT_KNOTS; k = k + 1) begin
        vint_value[curve * VINT_KNOTS + k] = tq(ring_vint_value(0, curve, k), ring_vint_value(1, curve, k),
                                                ring_vint_value(2, curve, k));
        vint_slope[curve * VINT_KNOTS + k] = tq(ring_vint_slope(0, curve, k), ring_vint_slope(1, curve, k),
                                                ring_vint_slope(2, curve, k));
      end
      kvp_band[curve] = tq(ring_kvp_band(0, curve), ring_kvp_band(1, curve), ring_kvp_band(2, curve));
    end
    for (k = 0; k < VPROP_KNOTS; k = k + 1) begin
      vprop_knot[k] = ring_vprop_knot(k);
      vprop_value[k] = tq(ring_vprop_value(0, k), ring_vprop_value(1, k), ring_vprop_value(2, k));
      vprop_slope[k] = tq(ring_vprop_slope(0, k), ring_vprop_slope(1, k), ring_vprop_slope(2, k));
    end
    lowest_hz = `TQ(RING_F_LOWEST_HZ);
    highest_hz = `TQ(RING_F_HIGHEST_HZ);
    delay_ps = seconds_to_ps(`TQ(RING_DELAY_S));
    pole_first = `TQ(RING_POLE1_S);
    pole_second = `TQ(RING_POLE2_S);
    // equal time constants would divide by zero in advance_control
    if (pole_second > 0.999 * pole_first && pole_second < 1.001 * pole_first)
      pole_second = 1.001 * pole_first;
  endtask

  // Bands between the fitted curves of bands 0, 3 and 7 take a linear blend of them. The
  // Hermite segments are written out here, as this runs at every change of the control, and
  // both vint curves share one knot search and one set of basis terms.
  function automatic real table_hz(input integer band, input real vint_fraction, input real vprop_fraction);
    integer k;
    integer lower;
    integer upper;
    real weight;
    real x;
    real h;
    real s;
    real b00;
    real b10;
    real b01;
    real b11;
    real lower_shape;
    real upper_shape;
    real shape;
    real gain;
    real push;
    if (band <= 3) begin
      weight = band / 3.0;
      lower = 0;
    end else begin
      weight = (band - 3) / 4.0;
      lower = 1;
    end

    x = vint_fraction < vint_knot[0] ? vint_knot[0]
      : (vint_fraction > vint_knot[VINT_KNOTS-1] ? vint_knot[VINT_KNOTS-1] : vint_fraction);
    k = 0;
    while (k < VINT_KNOTS - 2 && x > vint_knot[k+1])
      k = k + 1;
    h = vint_knot[k+1] - vint_knot[k];
    s = (x - vint_knot[k]) / h;
    b00 = 2.0 * s * s * s - 3.0 * s * s + 1.0;
    b10 = s * s * s - 2.0 * s * s + s;
    b01 = -2.0 * s * s * s + 3.0 * s * s;
    b11 = s * s * s - s * s;
    lower = lower * VINT_KNOTS + k;
    upper = lower + VINT_KNOTS;
    lower_shape = b00 * vint_value[lower] + b10 * h * vint_slope[lower]
                + b01 * vint_value[lower+1] + b11 * h * vint_slope[lower+1];
    upper_shape = b00 * vint_value[upper] + b10 * h * vint_slope[upper]
                + b01 * vint_value[upper+1] + b11 * h * vint_slope[upper+1];

    x = vprop_fraction < vprop_knot[0] ? vprop_knot[0]
      : (vprop_fraction > vprop_knot[VPROP_KNOTS-1] ? vprop_knot[VPROP_KNOTS-1] : vprop_fraction);
    k = 0;
    while (k < VPROP_KNOTS - 2 && x > vprop_knot[k+1])
      k = k + 1;
    h = vprop_knot[k+1] - vprop_knot[k];
    s = (x - vprop_knot[k]) / h;
    b00 = 2.0 * s * s * s - 3.0 * s * s + 1.0;
    b10 = s * s * s - 2.0 * s * s + s;
    b01 = -2.0 * s * s * s + 3.0 * s * s;
    b11 = s * s * s - s * s;
    push = b00 * vprop_value[k] + b10 * h * vprop_slope[k] + b01 * vprop_value[k+1] + b11 * h * vprop_slope[k+1];

    shape = (1.0 - weight) * lower_shape + weight * upper_shape;
    if (band <= 3)
      gain = (1.0 - weight) * kvp_band[0] + weight * kvp_band[1];
    else
      gain = (1.0 - weight) * kvp_band[1] + weight * kvp_band[2];
    table_hz = band_mid_hz[band] * (shape + tb.env.kvp_scale * gain * push);
  endfunction

  // The poles take each queued target exactly when its delay has passed, and are then
  // advanced to now. Both poles are solved exactly for a target that holds over each interval.
  task advance_control;
    realtime now;
    realtime moment;
    integer oldest;
    logic due;
    real dt;
    real first_decay;
    real second_decay;
    real start_first;
    real start_second;
    now = $realtime;
    do begin
      oldest = (queue_head - queue_count + QUEUE) % QUEUE;
      due = queue_count > 0 && queue_time[oldest] + delay_ps <= now;
      moment = due ? queue_time[oldest] + delay_ps : now;
      dt = (moment - control_time) * 1.0e-12;
      control_time = moment;
      if (dt > 0.0) begin
        start_first = control_first - control_target;
        start_second = control_second - control_target;
        first_decay = $exp(-dt / pole_first);
        second_decay = $exp(-dt / pole_second);
        control_first = control_target + start_first * first_decay;
        control_second = control_target + start_second * second_decay
                       + start_first * pole_first / (pole_first - pole_second) * (first_decay - second_decay);
      end
      if (due) begin
        control_target = queue_target[oldest];
        queue_count = queue_count - 1;
      end
    end while (due);
  endtask

  // Called only from lookup, after advance_control, so the poles are already at now. A full
  // queue hands its oldest target to the poles early rather than drop it.
  task enqueue(input real target);
    if (queue_count == QUEUE) begin
      control_target = queue_target[(queue_head - queue_count + QUEUE) % QUEUE];
      queue_count = queue_count - 1;
    end
    queue_time[queue_head] = $realtime;
    queue_target[queue_head] = target;
    queue_head = (queue_head + 1) % QUEUE;
    queue_count = queue_count + 1;
  endtask

  // the next lookup takes the testbench's new state at once, without the converter's delay
  task settle;
    control_settled = 1'b0;
  endtask

  function automatic integer band_code;
    band_code = {BAND2, BAND1, BAND0};
  endfunction

  task lookup;
    real raw;
    real target;
    integer band;
    if (VCN < 0.0 || ((^{BAND2, BAND1, BAND0}) === 1'bx)) begin
      freq_hz = 0.0;
      control_settled = 1'b0;
    end else begin
      band = band_code();
      advance_control;
      target = table_hz(band, VCN / FIT_VDD, VCP / FIT_VDD) / band_mid_hz[band];
      if (control_settled !== 1'b1) begin
        queue_count = 0;
        control_target = target;
        control_first = target;
        control_second = target;
        control_time = $realtime;
        control_settled = 1'b1;
      end else begin
        enqueue(target);
      end
      current_band = band;
      raw = band_mid_hz[band] * target;
      if (raw < 0.98 * lowest_hz || raw > 1.02 * highest_hz) begin
        if (outside === 1'b0) begin
          assert_failures = assert_failures + 1;
          $display("ASSERTION %m: frequency %.2f MHz outside the fitted %.2f to %.2f MHz at %0t",
                   raw / 1.0e6, lowest_hz / 1.0e6, highest_hz / 1.0e6, $realtime);
        end
        outside = 1'b1;
      end else begin
        outside = 1'b0;
      end
      freq_hz = band_mid_hz[band] * control_second * anchor_scale * tb.env.f_scale;
    end
  endtask

  // scale the table so that the present band gives frequency at vint, vprop at vmid
  task anchor(input real frequency, input real vint);
    anchor_scale = frequency / table_hz(band_code(), vint / FIT_VDD, 0.0);
  endtask

  initial begin
    retable;
    lookup;
    {P3, P2, P1, P0} = 4'b0000;
    {N3, N2, N1, N0} = 4'b1111;
  end

  always @(tb.env.temp_c) retable;

  always @(VCN or VCP or BAND2 or BAND1 or BAND0 or tb.env.f_scale or tb.env.kvp_scale or tb.env.temp_c
           or anchor_scale)
    lookup;

  // stage k rises in step k and falls in step k + 4
  always begin : oscillate
    if (freq_hz > 0.0) begin
      #(1.0e12 / (8.0 * freq_hz));

      // between input changes only the converter's poles move
      if (freq_hz > 0.0) begin
        advance_control;
        freq_hz = band_mid_hz[current_band] * control_second * anchor_scale * tb.env.f_scale;
      end

      if (stage < 4)
        phases[stage] = 1'b1;
      else
        phases[stage - 4] = 1'b0;
      stage = (stage + 1) % 8;
      {P3, P2, P1, P0} = phases;
      {N3, N2, N1, N0} = ~phases;
    end else begin
      @(VCN or VCP or BAND2 or BAND1 or BAND0 or tb.env.f_scale);
      lookup;
    end
  end

  // checks
  always @(BAND2 or BAND1 or BAND0) begin
    if (VCN >= 0.0 && ((^{BAND2, BAND1, BAND0}) === 1'bx)) begin
      assert_failures = assert_failures + 1;
      $display("ASSERTION %m: BAND unknown while running at %0t", $realtime);
    end
  end
endmodule
