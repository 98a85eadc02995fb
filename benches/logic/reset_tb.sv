`timescale 1ns / 1ps

module reset_tb;

  logic        ref_clk = 1'b0;
  logic        cnt_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        run_clocks = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [2:0]  paddr = 3'd0;
  logic [15:0] pwdata = 16'd0;
  logic        upd = 1'b0;
  logic        dnd = 1'b0;
  logic        inwin = 1'b0;

  logic [15:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [4:0]  b;
  logic [3:0]  t;
  logic [1:0]  dz;
  logic [3:0]  p;
  logic        ext;
  logic        en_bias;
  logic        en_sspd;
  logic        en_fll;
  logic        pre;
  logic        kick;
  logic        lock;

  integer unknowns = 0;
  integer samples = 0;

  jasfab_ctrl dut (.*);

  always #2.0 if (run_clocks) ref_clk = ~ref_clk;
  always #0.4 if (run_clocks) cnt_clk = ~cnt_clk;

  task automatic sample(input string where);
    logic [39:0] outputs;
    integer found;
    outputs = {prdata, pready, pslverr, b, t, dz, p, ext, en_bias, en_sspd, en_fll, pre, kick, lock};
    found = 0;
    for (int i = 0; i < 40; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) found++;
    if (found != 0) $display("unknown output bits %0d at %0t ns (%s): %b", found, $time, where, outputs);
    unknowns += found;
    samples++;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // reset with no clock edge yet
    #0.5 rst_n = 1'b0;
    #0.5;
    for (int address = 0; address < 8; address++) begin
      paddr = 3'(address);
      #0.1 sample("reset, clocks stopped");
    end

    // clocks running, reset held, then released
    run_clocks = 1'b1;
    repeat (8) @(posedge ref_clk);
    #0.5 sample("reset, clocks running");
    rst_n = 1'b1;
    repeat (64) begin
      @(posedge ref_clk);
      #0.5 sample("after reset");
    end
    for (int address = 0; address < 8; address++) begin
      paddr = 3'(address);
      #0.1 sample("register read after reset");
    end

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
