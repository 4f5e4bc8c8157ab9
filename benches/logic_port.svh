  // logic pins
  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [4:0] reg_addr = 5'h00;
  logic [7:0] reg_wdata = 8'h00;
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

  // checks
  integer failures = 0;
  integer checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s (at %.3f us)", what, $realtime / 1.0e6);
    end
  endtask

  // register port
  task automatic write_register(input logic [4:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [4:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    @(negedge ref_clk);
    data = reg_rdata;
  endtask

  function automatic logic [7:0] mode_bits(input integer n);
    mode_bits = n == 10 ? 8'h04 : (n == 12 ? 8'h08 : 8'h00);
  endfunction

  task automatic wait_state(input logic [3:0] wanted, input integer limit, input string what);
    integer cycles;
    cycles = 0;
    while (calibration.state !== wanted && cycles < limit) begin
      @(posedge ref_clk);
      cycles++;
    end
    check(calibration.state === wanted, $sformatf("%s: state %0d not reached in %0d cycles", what, wanted,
                                                  limit));
  endtask

  // a run that hangs never prints its end line
  initial begin
    #(4.0e9);
    $display("FAIL the bench ran past 4 ms of simulated time");
    $finish;
  end
