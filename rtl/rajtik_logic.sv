`timescale 1ps/1fs

module rajtik_logic (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       tap,
  input  logic       fb,
  input  logic       wlo,
  input  logic       whi,
  input  logic [4:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  output logic       en,
  output logic       pden,
  output logic       hold,
  output logic [1:0] preset,
  output logic       fup,
  output logic       fdn,
  output logic       cmpck,
  output logic [2:0] band,
  output logic [1:0] div,
  output logic [3:0] trim,
  output logic       lock,
  output logic       loss_of_lock,
  output logic       band_fail,
  output logic       trim_fail,
  output logic       vint_warn,
  output logic       mon_flag
);

  localparam int COUNT_WIDTH = 10;

  // resets, asserted at once and released through two flip-flops in each domain
  logic ref_rst_n;
  logic tap_rst_n;
  logic fb_rst_n;

  rajtik_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
  rajtik_reset_sync tap_reset (.clk(tap),     .rst_n(rst_n), .rst_sync_n(tap_rst_n));
  rajtik_reset_sync fb_reset  (.clk(fb),      .rst_n(rst_n), .rst_sync_n(fb_rst_n));

  // TAP and FB counters and their crossings into REF
  logic [COUNT_WIDTH-1:0] tap_gray;
  logic [COUNT_WIDTH-1:0] fb_gray;
  logic [COUNT_WIDTH-1:0] tap_count;
  logic [COUNT_WIDTH-1:0] fb_count;

  rajtik_gray_counter #(.WIDTH(COUNT_WIDTH)) tap_counter (
    .clk(tap), .rst_n(tap_rst_n), .gray(tap_gray)
  );

  rajtik_gray_counter #(.WIDTH(COUNT_WIDTH)) fb_counter (
    .clk(fb), .rst_n(fb_rst_n), .gray(fb_gray)
  );

  rajtik_gray_sync #(.WIDTH(COUNT_WIDTH), .FALLING(1'b0)) tap_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .gray(tap_gray), .binary(tap_count)
  );

  // FB is sampled on the falling edge of REF, half a period from its own edges in lock
  rajtik_gray_sync #(.WIDTH(COUNT_WIDTH), .FALLING(1'b1)) fb_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .gray(fb_gray), .binary(fb_count)
  );

  // comparator clock and window flags
  logic wlo_held;
  logic whi_held;

  rajtik_comparator_clock comparator_clock (
    .clk(ref_clk), .rst_n(ref_rst_n), .wlo(wlo), .whi(whi),
    .cmpck(cmpck), .wlo_held(wlo_held), .whi_held(whi_held)
  );

  // registers and sequencer
  logic        enable;
  logic [1:0]  mode;
  logic        start;
  logic        run_band_override;
  logic        run_trim_override;
  logic        band_write;
  logic        trim_write;
  logic        clear_loss;
  logic        clear_monitor;
  logic [7:0]  wait_bias;
  logic [7:0]  wait_preset;
  logic [7:0]  wait_preset_edge;
  logic [7:0]  wait_band;
  logic [7:0]  wait_force;
  logic [3:0]  state;
  logic        idle;
  logic        start_allowed;
  logic        busy;
  logic [15:0] count;
  logic        watch;
  logic        monitor_far;
  logic        monitor_good;
  logic [15:0] mon_count;

  rajtik_registers registers (
    .clk               (ref_clk),
    .rst_n             (ref_rst_n),
    .reg_addr          (reg_addr),
    .reg_wdata         (reg_wdata),
    .reg_write         (reg_write),
    .reg_rdata         (reg_rdata),
    .state             (state),
    .idle              (idle),
    .start_allowed     (start_allowed),
    .busy              (busy),
    .band              (band),
    .trim              (trim),
    .count             (count),
    .lock              (lock),
    .loss_of_lock      (loss_of_lock),
    .band_fail         (band_fail),
    .trim_fail         (trim_fail),
    .vint_warn         (vint_warn),
    .mon_flag          (mon_flag),
    .mon_count         (mon_count),
    .enable            (enable),
    .mode              (mode),
    .start             (start),
    .run_band_override (run_band_override),
    .run_trim_override (run_trim_override),
    .band_write        (band_write),
    .trim_write        (trim_write),
    .clear_loss        (clear_loss),
    .clear_monitor     (clear_monitor),
    .wait_bias         (wait_bias),
    .wait_preset       (wait_preset),
    .wait_preset_edge  (wait_preset_edge),
    .wait_band         (wait_band),
    .wait_force        (wait_force)
  );

  rajtik_sequencer #(.COUNT_WIDTH(COUNT_WIDTH)) sequencer (
    .clk              (ref_clk),
    .rst_n            (ref_rst_n),
    .enable           (enable),
    .start            (start),
    .mode             (mode),
    .band_override    (run_band_override),
    .trim_override    (run_trim_override),
    .band_write       (band_write),
    .trim_write       (trim_write),
    .write_data       (reg_wdata[3:0]),
    .clear_loss       (clear_loss),
    .wait_bias        (wait_bias),
    .wait_preset      (wait_preset),
    .wait_preset_edge (wait_preset_edge),
    .wait_band        (wait_band),
    .wait_force       (wait_force),
    .tap_count        (tap_count),
    .fb_count         (fb_count),
    .wlo              (wlo_held),
    .whi              (whi_held),
    .monitor_far      (monitor_far),
    .monitor_good     (monitor_good),
    .state            (state),
    .idle             (idle),
    .start_allowed    (start_allowed),
    .busy             (busy),
    .en               (en),
    .pden             (pden),
    .hold             (hold),
    .preset           (preset),
    .fup              (fup),
    .fdn              (fdn),
    .band             (band),
    .trim             (trim),
    .lock             (lock),
    .watch            (watch),
    .loss_of_lock     (loss_of_lock),
    .band_fail        (band_fail),
    .trim_fail        (trim_fail),
    .vint_warn        (vint_warn),
    .count            (count)
  );

  // frequency monitor on the same TAP count
  rajtik_monitor #(.COUNT_WIDTH(COUNT_WIDTH)) monitor (
    .clk       (ref_clk),
    .rst_n     (ref_rst_n),
    .run       (watch),
    .mode      (mode),
    .tap_count (tap_count),
    .clear     (clear_monitor),
    .far       (monitor_far),
    .good      (monitor_good),
    .flag      (mon_flag),
    .count     (mon_count)
  );

  assign div = mode;

endmodule
