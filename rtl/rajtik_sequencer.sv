`timescale 1ps/1fs

module rajtik_sequencer #(
  parameter int COUNT_WIDTH = 12
) (
  input  logic                   clk,
  input  logic                   rst_n,

  input  logic                   enable,
  input  logic                   start,
  input  logic [1:0]             mode,
  input  logic                   band_override,
  input  logic                   trim_override,
  input  logic                   band_write,
  input  logic                   trim_write,
  input  logic [3:0]             write_data,
  input  logic                   clear_loss,
  input  logic [7:0]             wait_bias,
  input  logic [7:0]             wait_preset,
  input  logic [7:0]             wait_preset_edge,
  input  logic [7:0]             wait_band,
  input  logic [7:0]             wait_force,

  input  logic [COUNT_WIDTH-1:0] tap_count,
  input  logic [COUNT_WIDTH-1:0] fb_count,
  input  logic                   wlo,
  input  logic                   whi,
  input  logic                   monitor_far,
  input  logic                   monitor_good,

  output logic [3:0]             state,
  output logic                   idle,
  output logic                   start_allowed,
  output logic                   busy,
  output logic                   en,
  output logic                   pden,
  output logic                   hold,
  output logic [1:0]             preset,
  output logic                   fup,
  output logic                   fdn,
  output logic [2:0]             band,
  output logic [3:0]             trim,
  output logic                   lock,
  output logic                   watch,
  output logic                   loss_of_lock,
  output logic                   band_fail,
  output logic                   trim_fail,
  output logic                   vint_warn,
  output logic [15:0]            count
);

  localparam logic [3:0] IDLE        = 4'd0;
  localparam logic [3:0] BIAS        = 4'd1;
  localparam logic [3:0] PRESET      = 4'd2;
  localparam logic [3:0] BAND_BIT    = 4'd3;
  localparam logic [3:0] BAND_NEAR   = 4'd4;
  localparam logic [3:0] BAND_NEXT   = 4'd5;
  localparam logic [3:0] BAND_CHOOSE = 4'd6;
  localparam logic [3:0] BAND_EDGE   = 4'd7;
  localparam logic [3:0] FORCE_UP    = 4'd8;
  localparam logic [3:0] FORCE_DOWN  = 4'd9;
  localparam logic [3:0] TRIM_CODE   = 4'd10;
  localparam logic [3:0] ACQUIRE     = 4'd11;
  localparam logic [3:0] LOCKED      = 4'd12;
  localparam logic [3:0] FAILED      = 4'd13;

  localparam logic [1:0] TAP_OFF  = 2'b00;
  localparam logic [1:0] TAP_VMID = 2'b01;
  localparam logic [1:0] TAP_VTL  = 2'b10;
  localparam logic [1:0] TAP_VTH  = 2'b11;

  localparam logic [COUNT_WIDTH-1:0] SHORT_WINDOW = 32;
  localparam logic [9:0]             SHORT_TIMER  = 10'd31;
  localparam logic [9:0]             LONG_TIMER   = 10'd127;

  logic [3:0] current;

  function automatic logic [15:0] wide(input logic [COUNT_WIDTH-1:0] value);
    wide = '0;
    wide[COUNT_WIDTH-1:0] = value;
  endfunction

  // targets for the chosen N
  logic [COUNT_WIDTH-1:0] target_short;
  logic [COUNT_WIDTH-1:0] target_long;
  always_comb
    case (mode)
      2'b01:   begin target_short = 40; target_long = 160; end
      2'b10:   begin target_short = 48; target_long = 192; end
      default: begin target_short = 32; target_long = 128; end
    endcase

  // measurement: settle, then count TAP over a window
  logic [9:0]             timer;
  logic                   settling;
  logic [COUNT_WIDTH-1:0] tap_mark;
  logic [COUNT_WIDTH-1:0] fb_mark;
  logic [COUNT_WIDTH-1:0] fb_previous;
  logic [COUNT_WIDTH-1:0] tap_window;
  logic [COUNT_WIDTH-1:0] fb_window;
  logic [COUNT_WIDTH-1:0] fb_step;
  logic                   window_end;
  logic                   settle_end;

  assign tap_window = tap_count - tap_mark;
  assign fb_window  = fb_count - fb_mark;
  assign fb_step    = fb_count - fb_previous;
  assign settle_end = settling && timer == '0;
  assign window_end = !settling && timer == '0;

  // search
  logic [1:0]               bit_index;
  logic [2:0]               search_code;
  logic [2:0]               trial_code;
  logic [2:0]               lower_code;
  logic [COUNT_WIDTH-1:0]   lower_count;
  logic [COUNT_WIDTH-1:0]   upper_count;
  logic                     single;
  logic [2*COUNT_WIDTH-1:0] target_square;
  logic [2*COUNT_WIDTH-1:0] count_product;
  logic                     take_upper;
  logic [2:0]               result_code;
  logic [COUNT_WIDTH-1:0]   result_count;
  logic                     edge_low;
  logic                     edge_kept;

  assign trial_code = search_code | (3'b001 << bit_index);

  // the upper code wins when the target lies above the geometric mean of the two counts
  assign target_square = target_long * target_long;
  assign count_product = lower_count * upper_count;
  assign take_upper    = !single && target_square > count_product;
  assign result_code   = take_upper ? lower_code + 1'b1 : lower_code;
  assign result_count  = take_upper ? upper_count : lower_count;

  // an end band is kept only with 10% left for drift
  assign edge_kept = edge_low ? 11 * tap_window <= 10 * target_long
                              : 10 * tap_window >= 11 * target_long;

  // trim
  logic [COUNT_WIDTH-1:0] up_count;
  logic [COUNT_WIDTH-1:0] down_count;
  logic                   solver_go;
  logic                   solver_done;
  logic [3:0]             solver_code;
  logic                   solver_fail;

  rajtik_trim_solver #(.COUNT_WIDTH(COUNT_WIDTH)) solver (
    .clk        (clk),
    .rst_n      (rst_n),
    .go         (solver_go),
    .mode       (mode),
    .up_count   (up_count),
    .down_count (down_count),
    .done       (solver_done),
    .code       (solver_code),
    .fail       (solver_fail)
  );

  // lock
  logic [1:0]             discard;
  logic [1:0]             good_windows;
  logic                   window_warned;
  logic                   relock_wait;
  logic                   relock_partial;
  logic                   tap_near;
  logic                   tap_far;
  logic                   fb_exact;

  assign tap_near = tap_window == target_short
                 || tap_window == target_short + 1'b1
                 || tap_window == target_short - 1'b1;
  assign tap_far  = !tap_near;
  assign fb_exact = fb_window == SHORT_WINDOW;

  // state flags
  assign state         = current;
  assign idle          = current == IDLE;
  assign start_allowed = current == IDLE || current == FAILED || current == LOCKED;
  assign busy          = !start_allowed;
  assign lock          = current == LOCKED;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      current <= IDLE;
      en <= 1'b0;
      pden <= 1'b0;
      hold <= 1'b1;
      preset <= TAP_VMID;
      fup <= 1'b0;
      fdn <= 1'b0;
      band <= 3'd4;
      trim <= 4'd6;
      loss_of_lock <= 1'b0;
      band_fail <= 1'b0;
      trim_fail <= 1'b0;
      vint_warn <= 1'b0;
      watch <= 1'b0;
      count <= '0;
      timer <= '0;
      settling <= 1'b0;
      tap_mark <= '0;
      fb_mark <= '0;
      fb_previous <= '0;
      bit_index <= '0;
      search_code <= '0;
      lower_code <= '0;
      lower_count <= '0;
      upper_count <= '0;
      single <= 1'b0;
      edge_low <= 1'b0;
      up_count <= '0;
      down_count <= '0;
      solver_go <= 1'b0;
      discard <= '0;
      good_windows <= '0;
      window_warned <= 1'b0;
      relock_wait <= 1'b0;
      relock_partial <= 1'b0;
    end else begin
      solver_go <= 1'b0;
      fb_previous <= fb_count;
      if (timer != '0)
        timer <= timer - 1'b1;

      if (clear_loss)
        loss_of_lock <= 1'b0;

      if (start) begin
        current <= BIAS;
        en <= 1'b1;
        pden <= 1'b0;
        hold <= 1'b1;
        preset <= TAP_VMID;
        fup <= 1'b0;
        fdn <= 1'b0;
        band_fail <= 1'b0;
        trim_fail <= 1'b0;
        vint_warn <= 1'b0;
        watch <= 1'b0;
        relock_wait <= 1'b0;
        timer <= {2'b00, wait_bias} - 1'b1;
        settling <= 1'b1;

      end else if (!enable) begin
        current <= IDLE;
        en <= 1'b0;
        pden <= 1'b0;
        hold <= 1'b1;
        preset <= TAP_VMID;
        fup <= 1'b0;
        fdn <= 1'b0;
        vint_warn <= 1'b0;
        watch <= 1'b0;
        relock_wait <= 1'b0;
        if (band_write)
          band <= write_data[2:0];
        if (trim_write)
          trim <= write_data[3:0];

      end else begin
        case (current)
          IDLE: begin
            if (band_write)
              band <= write_data[2:0];
            if (trim_write)
              trim <= write_data[3:0];
          end

          BIAS:
            if (settle_end) begin
              current <= PRESET;
              if (!band_override)
                band <= 3'd4;
              timer <= {wait_preset, 2'b00} - 1'b1;
            end

          PRESET:
            if (settle_end) begin
              if (band_override)
                current <= trim_override ? ACQUIRE : FORCE_UP;
              else begin
                current <= BAND_BIT;
                bit_index <= 2'd2;
                search_code <= '0;
                band <= 3'b100;
                timer <= {2'b00, wait_band} - 1'b1;
              end
            end

          // binary part over 32 cycles
          BAND_BIT:
            if (settle_end) begin
              settling <= 1'b0;
              tap_mark <= tap_count;
              timer <= SHORT_TIMER;
            end else if (window_end) begin
              count <= wide(tap_window);
              settling <= 1'b1;
              timer <= {2'b00, wait_band} - 1'b1;
              if (bit_index == 2'd0) begin
                current <= BAND_NEAR;
                band <= tap_window <= target_short ? trial_code : search_code;
                search_code <= tap_window <= target_short ? trial_code : search_code;
              end else begin
                bit_index <= bit_index - 1'b1;
                if (tap_window <= target_short) begin
                  search_code <= trial_code;
                  band <= trial_code | (3'b001 << (bit_index - 1'b1));
                end else begin
                  band <= search_code | (3'b001 << (bit_index - 1'b1));
                end
              end
            end

          // chosen code over 128 cycles, then its neighbour
          BAND_NEAR:
            if (settle_end) begin
              settling <= 1'b0;
              tap_mark <= tap_count;
              timer <= LONG_TIMER;
            end else if (window_end) begin
              count <= wide(tap_window);
              settling <= 1'b1;
              timer <= {2'b00, wait_band} - 1'b1;
              single <= 1'b0;
              if (tap_window > target_long && search_code != 3'd0) begin
                current <= BAND_NEXT;
                lower_code <= search_code - 1'b1;
                upper_count <= tap_window;
                band <= search_code - 1'b1;
              end else if (tap_window <= target_long && search_code != 3'd7) begin
                current <= BAND_NEXT;
                lower_code <= search_code;
                lower_count <= tap_window;
                band <= search_code + 1'b1;
              end else begin
                current <= BAND_CHOOSE;
                single <= 1'b1;
                lower_code <= search_code;
                lower_count <= tap_window;
              end
            end

          BAND_NEXT:
            if (settle_end) begin
              settling <= 1'b0;
              tap_mark <= tap_count;
              timer <= LONG_TIMER;
            end else if (window_end) begin
              count <= wide(tap_window);
              if (band == lower_code)
                lower_count <= tap_window;
              else
                upper_count <= tap_window;
              current <= BAND_CHOOSE;
            end

          // keep the nearer code, and recount an end band at its window edge
          BAND_CHOOSE: begin
            band <= result_code;
            settling <= 1'b1;
            if (result_code == 3'd7 && result_count < target_long) begin
              current <= BAND_EDGE;
              edge_low <= 1'b0;
              preset <= TAP_VTH;
              timer <= {wait_preset_edge, 2'b00} - 1'b1;
            end else if (result_code == 3'd0 && result_count > target_long) begin
              current <= BAND_EDGE;
              edge_low <= 1'b1;
              preset <= TAP_VTL;
              timer <= {wait_preset_edge, 2'b00} - 1'b1;
            end else
              current <= trim_override ? ACQUIRE : FORCE_UP;
          end

          BAND_EDGE:
            if (settle_end) begin
              settling <= 1'b0;
              tap_mark <= tap_count;
              timer <= LONG_TIMER;
            end else if (window_end) begin
              count <= wide(tap_window);
              if (edge_kept) begin
                current <= trim_override ? ACQUIRE : FORCE_UP;
                settling <= 1'b1;
              end else begin
                current <= FAILED;
                band_fail <= 1'b1;
                preset <= TAP_VMID;
              end
            end

          FORCE_UP:
            if (settling && !fup) begin
              fup <= 1'b1;
              trim <= 4'd6;
              timer <= {2'b00, wait_force} - 1'b1;
            end else if (settle_end) begin
              settling <= 1'b0;
              tap_mark <= tap_count;
              timer <= LONG_TIMER;
            end else if (window_end) begin
              count <= wide(tap_window);
              up_count <= tap_window;
              current <= FORCE_DOWN;
              fup <= 1'b0;
              fdn <= 1'b1;
              settling <= 1'b1;
              timer <= {2'b00, wait_force} - 1'b1;
            end

          FORCE_DOWN:
            if (settle_end) begin
              settling <= 1'b0;
              tap_mark <= tap_count;
              timer <= LONG_TIMER;
            end else if (window_end) begin
              count <= wide(tap_window);
              down_count <= tap_window;
              current <= TRIM_CODE;
              fdn <= 1'b0;
              solver_go <= 1'b1;
            end

          TRIM_CODE:
            if (solver_done) begin
              trim <= solver_code;
              trim_fail <= solver_fail;
              current <= ACQUIRE;
              settling <= 1'b1;
            end

          // back-to-back windows of 32 cycles, the first two discarded
          ACQUIRE, LOCKED: begin
            if (settling) begin
              settling <= 1'b0;
              pden <= 1'b1;
              hold <= 1'b0;
              preset <= TAP_OFF;
              tap_mark <= tap_count;
              fb_mark <= fb_count;
              timer <= SHORT_TIMER;
              discard <= 2'd2;
              good_windows <= '0;
              window_warned <= 1'b0;
            end else begin
              if (wlo || whi)
                window_warned <= 1'b1;

              // a monitor window that began before a loss does not count towards the relock
              if (monitor_good || monitor_far) begin
                relock_partial <= 1'b0;
                if (monitor_good && !relock_partial)
                  relock_wait <= 1'b0;
              end

              if (current == LOCKED) begin
                vint_warn <= wlo || whi;
                if (fb_step != 1) begin
                  current <= ACQUIRE;
                  loss_of_lock <= 1'b1;
                  vint_warn <= 1'b0;
                  good_windows <= '0;
                  relock_wait <= 1'b1;
                  relock_partial <= !monitor_good;
                end
              end

              if (window_end) begin
                tap_mark <= tap_count;
                fb_mark <= fb_count;
                timer <= SHORT_TIMER;
                window_warned <= wlo || whi;
                if (discard != '0)
                  discard <= discard - 1'b1;
                else if (current == ACQUIRE) begin
                  if (tap_near && fb_exact && !window_warned && !(wlo || whi)) begin
                    if (good_windows != 2'd3)
                      good_windows <= good_windows + 1'b1;
                    else if (!relock_wait)
                      current <= LOCKED;
                  end else
                    good_windows <= '0;
                end else if (tap_far || !fb_exact) begin
                  current <= ACQUIRE;
                  loss_of_lock <= 1'b1;
                  vint_warn <= 1'b0;
                  good_windows <= '0;
                  relock_wait <= 1'b1;
                  relock_partial <= !monitor_good;
                end
              end

              // A monitor window off by 2 or more counts as a loss too. Its successor begins in
              // this cycle, so it is a whole window for the relock.
              if (monitor_far) begin
                loss_of_lock <= 1'b1;
                good_windows <= '0;
                relock_wait <= 1'b1;
                relock_partial <= 1'b0;
                if (current == LOCKED) begin
                  current <= ACQUIRE;
                  vint_warn <= 1'b0;
                end
              end
            end

            // the monitor runs from the first lock until the next start or disable
            if (current == LOCKED)
              watch <= 1'b1;
          end

          FAILED: ;

          default: current <= IDLE;
        endcase
      end
    end

endmodule
