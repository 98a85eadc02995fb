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
  integer misses = 0;
  integer rounds = 0;
  integer busy = 0;
  integer windows = 0;
  logic   upset = 1'b0;

  jasfab_ctrl dut (.*);

  always #2.0 if (run_clocks) ref_clk = ~ref_clk;
  always #0.4 if (run_clocks) cnt_clk = ~cnt_clk;

  // register values at reset, by address
  function automatic logic [15:0] reset_word(input int address);
    case (address)
      0:       reset_word = 16'h1000;
      1:       reset_word = 16'h200f;
      2:       reset_word = 16'h0008;
      3:       reset_word = 16'h2200;
      5:       reset_word = 16'h0010;
      default: reset_word = 16'h0000;
    endcase
  endfunction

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

  task automatic expect_reset(input string where);
    logic [23:0] outputs;
    outputs = {pready, pslverr, b, t, dz, p, ext, en_bias, en_sspd, en_fll, pre, kick, lock};
    if (outputs !== {1'b1, 1'b0, 5'd16, 4'd8, 2'd0, 4'd0, 1'b0, 5'd0, 1'b0}) begin
      $display("miss: outputs not at reset %s: %b", where, outputs);
      misses++;
    end
    for (int address = 0; address < 8; address++) begin
      paddr = 3'(address);
      #0.05;
      if (prdata !== reset_word(address)) begin
        $display("miss: register %0d reads %h, not %h, %s", address, prdata, reset_word(address), where);
        misses++;
      end
    end
  endtask

  // apb write in two ref_clk cycles
  task automatic write(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
    @(negedge ref_clk);
    penable = 1'b1;
    @(negedge ref_clk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  // helper pulses and inwin at random times while the sequence runs
  always begin
    #($urandom_range(6000, 200) / 1000.0);
    if (upset) begin
      if ($urandom_range(1, 0)) begin
        upd = 1'b1; #100ps upd = 1'b0;
      end else begin
        dnd = 1'b1; #100ps dnd = 1'b0;
      end
      if ($urandom_range(3, 0) == 0) inwin = ~inwin;
    end
  end

  always @(posedge ref_clk) begin
    if (upset && en_bias) busy++;
    if (upset && dut.u_counter.window) windows++;
  end

  // random writes with a START in every round, then reset at a random instant
  task automatic random_round(input int cycles);
    logic [15:0] data;
    integer n;
    rounds++;
    busy = 0;
    windows = 0;
    upset = 1'b1;
    n = $urandom_range(20, 10);
    write(3'd0, 16'((n << 8) | 3'b111));
    repeat (cycles) begin
      @(negedge ref_clk);
      if ($urandom_range(15, 0) == 0) begin
        data = 16'($urandom);
        case ($urandom_range(3, 0))
          0: write(3'd0, 16'(($urandom_range(20, 10) << 8) | ($urandom_range(7, 0) | 3'b001)));
          1: write(3'(data[15:13]), data);
          default: ;
        endcase
      end
    end
    #($urandom_range(3999, 1) / 1000.0);
    if (busy == 0 || windows == 0) begin
      $display("miss: round %0d never ran the sequence (%0d cycles biased, %0d in a window)", rounds, busy,
               windows);
      misses++;
    end
    $display("round %0d: %0d cycles biased, %0d in a count window, reset at %0t", rounds, busy, windows,
             $realtime);
    rst_n = 1'b0;
    upset = 1'b0;
    upd   = 1'b0;
    dnd   = 1'b0;
    psel  = 1'b0;
    penable = 1'b0;
    #0.2 expect_reset($sformatf("at once, round %0d", rounds));
    sample("reset in operation");
    repeat (6) @(posedge ref_clk);
    #0.5 expect_reset($sformatf("with clocks running, round %0d", rounds));
    rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);
    #0.5 expect_reset($sformatf("after release, round %0d", rounds));
    sample("after reset in operation");
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);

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

    #0.2 expect_reset("after the first release");

    // operation with random inputs, cut by reset
    random_round(400);
    random_round(1500);
    random_round(3000);
    random_round(250);

    $display("rounds = %0d", rounds);
    $display("reset_misses = %0d", misses);
    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
