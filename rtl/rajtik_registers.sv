`timescale 1ps/1fs

module rajtik_registers (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [4:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_write,
  output logic [7:0]  reg_rdata,

  input  logic [3:0]  state,
  input  logic        idle,
  input  logic        start_allowed,
  input  logic        busy,
  input  logic [2:0]  band,
  input  logic [3:0]  trim,
  input  logic [15:0] count,
  input  logic        lock,
  input  logic        loss_of_lock,
  input  logic        band_fail,
  input  logic        trim_fail,
  input  logic        vint_warn,
  input  logic        mon_flag,
  input  logic [15:0] mon_count,

  output logic        enable,
  output logic [1:0]  mode,
  output logic        start,
  output logic        run_band_override,
  output logic        run_trim_override,
  output logic        band_write,
  output logic        trim_write,
  output logic        clear_loss,
  output logic        clear_monitor,
  output logic [7:0]  wait_bias,
  output logic [7:0]  wait_preset,
  output logic [7:0]  wait_preset_edge,
  output logic [7:0]  wait_band,
  output logic [7:0]  wait_force
);

  localparam logic [4:0] ADDR_CTRL             = 5'h00;
  localparam logic [4:0] ADDR_BAND             = 5'h01;
  localparam logic [4:0] ADDR_TRIM             = 5'h02;
  localparam logic [4:0] ADDR_STATUS           = 5'h03;
  localparam logic [4:0] ADDR_STATE            = 5'h04;
  localparam logic [4:0] ADDR_COUNT_LOW        = 5'h05;
  localparam logic [4:0] ADDR_COUNT_HIGH       = 5'h06;
  localparam logic [4:0] ADDR_MON_COUNT_LOW    = 5'h07;
  localparam logic [4:0] ADDR_MON_COUNT_HIGH   = 5'h08;
  localparam logic [4:0] ADDR_WAIT_BIAS        = 5'h09;
  localparam logic [4:0] ADDR_WAIT_PRESET      = 5'h0A;
  localparam logic [4:0] ADDR_WAIT_PRESET_EDGE = 5'h0B;
  localparam logic [4:0] ADDR_WAIT_BAND        = 5'h0C;
  localparam logic [4:0] ADDR_WAIT_FORCE       = 5'h0D;

  logic       band_override;
  logic       trim_override;
  logic       ctrl_write;
  logic       start_request;
  logic       mode_change;
  logic       mode_refused;
  logic       start_refused;
  logic       cfg_error;
  logic [7:0] read_value;

  // control writes
  assign ctrl_write    = reg_write && reg_addr == ADDR_CTRL;
  assign start_request = ctrl_write && reg_wdata[1] && reg_wdata[0];
  assign start         = start_request && start_allowed;
  assign start_refused = start_request && !start_allowed;
  assign mode_change   = ctrl_write && reg_wdata[3:2] != mode;
  assign mode_refused  = mode_change && (reg_wdata[3:2] == 2'b11 || !idle);

  // band and trim reach the sequencer only in idle and under their override
  assign band_write = reg_write && reg_addr == ADDR_BAND && idle && band_override;
  assign trim_write = reg_write && reg_addr == ADDR_TRIM && idle && trim_override;

  // sticky status bits are cleared by writing 1
  assign clear_loss    = reg_write && reg_addr == ADDR_STATUS && reg_wdata[1];
  assign clear_monitor = reg_write && reg_addr == ADDR_STATUS && reg_wdata[5];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable <= 1'b0;
      mode <= 2'b00;
      band_override <= 1'b0;
      trim_override <= 1'b0;
      run_band_override <= 1'b0;
      run_trim_override <= 1'b0;
      cfg_error <= 1'b0;
      wait_bias <= 8'd64;
      wait_preset <= 8'd38;
      wait_preset_edge <= 8'd25;
      wait_band <= 8'd8;
      wait_force <= 8'd8;
    end else begin
      if (ctrl_write) begin
        enable <= reg_wdata[0];
        band_override <= reg_wdata[4];
        trim_override <= reg_wdata[5];
        if (mode_change && !mode_refused)
          mode <= reg_wdata[3:2];
      end

      // overrides are taken at the start, like the mode
      if (start) begin
        run_band_override <= reg_wdata[4];
        run_trim_override <= reg_wdata[5];
      end

      if (mode_refused || start_refused)
        cfg_error <= 1'b1;
      else if (reg_write && reg_addr == ADDR_STATUS && reg_wdata[7])
        cfg_error <= 1'b0;

      // waits are clamped as they are written, so a read shows the value used
      if (reg_write)
        case (reg_addr)
          ADDR_WAIT_BIAS:        wait_bias <= reg_wdata == 8'd0 ? 8'd1 : reg_wdata;
          ADDR_WAIT_PRESET:      wait_preset <= reg_wdata == 8'd0 ? 8'd1 : reg_wdata;
          ADDR_WAIT_PRESET_EDGE: wait_preset_edge <= reg_wdata == 8'd0 ? 8'd1 : reg_wdata;
          ADDR_WAIT_BAND:        wait_band <= reg_wdata < 8'd4 ? 8'd4 : reg_wdata;
          ADDR_WAIT_FORCE:       wait_force <= reg_wdata == 8'd0 ? 8'd1 : reg_wdata;
          default: ;
        endcase
    end

  // read multiplexer
  logic [7:0] count_low;
  logic [7:0] count_high;
  logic [7:0] mon_count_low;
  logic [7:0] mon_count_high;
  logic [7:0] count_high_held;
  logic [7:0] mon_count_high_held;

  assign {count_high, count_low} = count;
  assign {mon_count_high, mon_count_low} = mon_count;

  // a read of a low byte holds the high byte of the same value for the read that follows
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count_high_held <= 8'h00;
      mon_count_high_held <= 8'h00;
    end else begin
      if (reg_addr == ADDR_COUNT_LOW)
        count_high_held <= count_high;
      if (reg_addr == ADDR_MON_COUNT_LOW)
        mon_count_high_held <= mon_count_high;
    end

  always_comb begin
    read_value = 8'h00;
    case (reg_addr)
      ADDR_CTRL:             read_value = {2'b00, trim_override, band_override, mode, 1'b0, enable};
      ADDR_BAND:             read_value = {5'b00000, band};
      ADDR_TRIM:             read_value = {4'b0000, trim};
      ADDR_STATUS:           read_value = {cfg_error, busy, mon_flag, vint_warn, trim_fail, band_fail, loss_of_lock, lock};
      ADDR_STATE:            read_value = {4'b0000, state};
      ADDR_COUNT_LOW:        read_value = count_low;
      ADDR_COUNT_HIGH:       read_value = count_high_held;
      ADDR_MON_COUNT_LOW:    read_value = mon_count_low;
      ADDR_MON_COUNT_HIGH:   read_value = mon_count_high_held;
      ADDR_WAIT_BIAS:        read_value = wait_bias;
      ADDR_WAIT_PRESET:      read_value = wait_preset;
      ADDR_WAIT_PRESET_EDGE: read_value = wait_preset_edge;
      ADDR_WAIT_BAND:        read_value = wait_band;
      ADDR_WAIT_FORCE:       read_value = wait_force;
      default:               read_value = 8'h00;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reg_rdata <= 8'h00;
    else
      reg_rdata <= read_value;

endmodule
