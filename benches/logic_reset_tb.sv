`timescale 1ps/1fs

module tb;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       tap = 1'b0;
  logic       fb = 1'b0;
  logic       wlo = 1'b0;
  logic       whi = 1'b0;
  logic [4:0] reg_addr = 5'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_write = 1'b0;

  logic [7:0] reg_rdata;
  logic       en;
  logic       pden;
  logic       hold;
  logic [1:0] preset;
  logic       fup;
  logic       fdn;
  logic       cmpck;
  logic [2:0] band;
  logic [1:0] div;
  logic [3:0] trim;
  logic       lock;
  logic       loss_of_lock;
  logic       band_fail;
  logic       trim_fail;
  logic       vint_warn;
  logic       mon_flag;

  rajtik_logic dut (.*);

  bit ref_running = 1'b1;
  bit tap_running = 1'b0;
  bit fb_running = 1'b0;

  integer unknown_outputs = 0;
  integer failures = 0;
  integer checks = 0;

  // clocks: REF 50 MHz, TAP 75 MHz and FB 50 MHz as at N = 12, FB offset from REF
  always #10000 if (ref_running) ref_clk = ~ref_clk;
  always #6667 if (tap_running) tap = ~tap;
  initial begin
    #3000;
    forever #10000 if (fb_running) fb = ~fb;
  end

  function automatic integer unknown_bits(input logic [30:0] outputs);
    unknown_bits = 0;
    for (int i = 0; i < 31; i++)
      if ($isunknown(outputs[i]))
        unknown_bits++;
  endfunction

  task automatic check_outputs(input string label, input bit idle_controls);
    integer unknown;
    logic [30:0] outputs;
    outputs = {reg_rdata, en, pden, hold, preset, fup, fdn, cmpck, band, div, trim,
               lock, loss_of_lock, band_fail, trim_fail, vint_warn, mon_flag};
    unknown = unknown_bits(outputs);
    unknown_outputs += unknown;
    checks++;
    if (unknown != 0)
      $display("unknown: %s, %0d output bits unknown (%b)", label, unknown, outputs);
    if (idle_controls && (fup !== 1'b0 || fdn !== 1'b0 || pden !== 1'b0)) begin
      failures++;
      $display("FAIL %s: FUP %b FDN %b PDEN %b, all must be 0", label, fup, fdn, pden);
    end
  endtask

  task automatic write_register(input logic [4:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic wait_state(input logic [3:0] wanted, input integer cycles);
    reg_addr = 5'h04;
    for (int i = 0; i < cycles; i++) begin
      @(posedge ref_clk);
      if (reg_rdata[3:0] == wanted)
        return;
    end
    failures++;
    $display("FAIL state %0d not reached within %0d cycles", wanted, cycles);
  endtask

  task automatic pulse_reset(input string label);
    #3300;
    rst_n = 1'b0;
    @(posedge ref_clk);
    check_outputs({label, ", first REF edge in reset"}, 1'b1);
    repeat (3) @(posedge ref_clk);
    #4100;
    rst_n = 1'b1;
    repeat (6) @(posedge ref_clk);
    check_outputs({label, ", six REF edges after release"}, 1'b1);
  endtask

  initial begin
    // cold reset with TAP and FB stopped
    #5000;
    rst_n = 1'b0;
    @(posedge ref_clk);
    check_outputs("power-up, first REF edge in reset", 1'b1);
    repeat (4) @(posedge ref_clk);
    #3700;
    rst_n = 1'b1;
    repeat (6) @(posedge ref_clk);
    check_outputs("power-up, six REF edges after release", 1'b1);

    // reset during the preset, with the oscillator running
    tap_running = 1'b1;
    fb_running = 1'b1;
    write_register(5'h09, 8'd4);
    write_register(5'h00, 8'h0B);
    wait_state(4'd2, 200);
    repeat (10) @(posedge ref_clk);
    pulse_reset("preset");

    // reset during the search
    tap_running = 1'b1;
    fb_running = 1'b1;
    write_register(5'h09, 8'd4);
    write_register(5'h0A, 8'd2);
    write_register(5'h00, 8'h0B);
    wait_state(4'd3, 200);
    pulse_reset("search");

    // reset while FUP is asserted
    write_register(5'h09, 8'd4);
    write_register(5'h0A, 8'd2);
    write_register(5'h00, 8'h0B);
    wait_state(4'd8, 2000);
    repeat (20) @(posedge ref_clk);
    if (fup !== 1'b1) begin
      failures++;
      $display("FAIL FUP not asserted before the reset during the trim");
    end
    pulse_reset("trim");

    // reset with REF stopped while TAP and FB run
    ref_running = 1'b0;
    #50000;
    rst_n = 1'b0;
    #2000;
    check_outputs("REF stopped, 2 ns into reset", 1'b1);
    #50000;
    rst_n = 1'b1;
    #10000;
    ref_running = 1'b1;
    repeat (6) @(posedge ref_clk);
    check_outputs("REF restarted, six REF edges after release", 1'b1);

    // reset with REF running and TAP and FB stopped mid-count
    write_register(5'h00, 8'h0B);
    wait_state(4'd3, 2000);
    tap_running = 1'b0;
    fb_running = 1'b0;
    pulse_reset("oscillator stopped");

    // reset while locked on the written codes, with the monitor counting
    tap_running = 1'b1;
    fb_running = 1'b1;
    write_register(5'h09, 8'd4);
    write_register(5'h0A, 8'd1);
    write_register(5'h00, 8'h38);
    write_register(5'h00, 8'h3B);
    wait_state(4'd12, 1000);
    repeat (300) @(posedge ref_clk);
    reg_addr = 5'h07;
    repeat (2) @(posedge ref_clk);
    if (reg_rdata < 8'h7F || reg_rdata > 8'h81 || mon_flag !== 1'b0) begin
      failures++;
      $display("FAIL monitor count low byte 0x%02h and MON_FLAG %b at N = 12", reg_rdata, mon_flag);
    end
    pulse_reset("monitor running");

    $display("reset checks: %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset test end");
    $finish;
  end

endmodule
