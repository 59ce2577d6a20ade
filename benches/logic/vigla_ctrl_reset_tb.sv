// ------------------------------------------------------------------
// vigla_ctrl_reset_tb.sv -- power-on reset test of vigla_ctrl
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module vigla_ctrl_reset_tb;

  localparam real CLOCK_NS     = 31.25;
  localparam int  TRIALS       = 12;
  localparam int  WATCH_CYCLES = 300;

  logic       clk, en, por_n, cmp;
  logic       pd, pd_tune, rst_rep, strobe, ready;
  logic [4:0] code;

  vigla_ctrl dut (.*);

  initial begin
    clk = 1'b0;
    forever #(CLOCK_NS / 2.0) clk = !clk;
  end

  // ----------------------------------------------------------------
  // Unknown outputs
  // ----------------------------------------------------------------

  int   unknowns;
  int   samples;
  int   trial;
  logic watching;

  task automatic sample(input string where);
    logic [9:0] outputs;
    outputs = {pd, pd_tune, rst_rep, strobe, code, ready};
    samples++;
    for (int bit_number = 0; bit_number < 10; bit_number++)
      if ($isunknown(outputs[bit_number])) begin
        unknowns++;
        if (unknowns <= 20)
          $display("UNKNOWN %12.3f ns  trial %0d, %s: outputs %b", $realtime, trial, where, outputs);
      end
  endtask

  always @(posedge clk) begin
    #0.001;
    if (watching)
      sample("rising edge");
  end

  always @(negedge clk) if (watching) sample("falling edge");
  always @(pd, pd_tune, rst_rep, strobe, code, ready) if (watching) sample("output change");

  // ----------------------------------------------------------------
  // Register state before reset
  // ----------------------------------------------------------------

  // Trial 0 keeps the simulator's unknown start, trial 1 sets every
  // register to x, and the others draw random values from the trial
  // number as seed.
  int          stream;
  logic [11:0][31:0] draw;

  task preset(input int seed);
    stream = seed;
    for (int index = 0; index < 12; index++)
      draw[index] = seed == 1 ? 'x : $random(stream);
    dut.state                     = draw[0];
    dut.count                     = draw[1];
    dut.bit_index                 = draw[2];
    dut.code                      = draw[3];
    dut.pd                        = draw[4];
    dut.pd_tune                   = draw[5];
    dut.rst_rep                   = draw[6];
    dut.strobe                    = draw[7];
    dut.ready                     = draw[8];
    dut.en_meta                   = draw[9];
    dut.en_sync                   = draw[10];
    dut.clock_gate.enable_latched = draw[11];
  endtask

  // ----------------------------------------------------------------
  // Trials
  // ----------------------------------------------------------------

  int stimulus;

  task automatic random_inputs();
    en  = ($random(stimulus) & 7) != 0;
    cmp = $random(stimulus);
  endtask

  initial begin
    unknowns = 0;
    samples  = 0;
    watching = 1'b0;
    stimulus = 7;
    en       = 1'b1;
    cmp      = 1'b0;
    por_n    = 1'b1;

    for (trial = 0; trial < TRIALS; trial++) begin
      if (trial > 0)
        preset(trial);

      // free running from the preset state
      repeat ($random(stimulus) & 15) begin
        @(posedge clk);
        random_inputs();
      end

      // por_n asserted at a random point in the cycle
      #(0.001 * ($random(stimulus) & 16383));
      por_n = 1'b0;
      #0.001;
      watching = 1'b1;
      sample("por_n asserted");
      repeat (1 + ($random(stimulus) & 7)) begin
        @(posedge clk);
        random_inputs();
      end

      #(0.001 * ($random(stimulus) & 16383));
      por_n = 1'b1;
      repeat (WATCH_CYCLES) begin
        @(posedge clk);
        if (($random(stimulus) & 31) == 0)
          random_inputs();
        cmp = $random(stimulus);
      end
      watching = 1'b0;
      #1.0;
    end

    $display("vigla_ctrl_reset_tb: %0d trials, %0d samples", TRIALS, samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
