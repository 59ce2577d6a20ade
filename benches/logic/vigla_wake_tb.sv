// ------------------------------------------------------------------
// vigla_wake_tb.sv -- wake-up trace of vigla_ctrl and the model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module vigla_wake_tb;

  localparam real CLOCK_NS    = 31.25;
  localparam real POR_NS      = 100.0;
  localparam real EN_NS       = 500.0;
  localparam real STOP_NS     = 8000.0;
  localparam real SAMPLE_NS   = 2.0;
  localparam real FC_GOAL_HZ  = 2.0e6;
  localparam real DECISION_NS = 2.0;
  localparam real VIN         = 0.1;

  logic       clk, en, por_n, cmp;
  logic       pd, pd_tune, rst_rep, strobe, ready;
  logic [4:0] code;
  logic [1:0] gain;
  real        vin, vout, fc_hz;

  vigla_ctrl dut (.*);

  vigla_filter #(.STEP_NS(0.5), .NOISE_ON(1'b0)) filter (.*);

  initial begin
    clk = 1'b0;
    forever #(CLOCK_NS / 2.0) clk = !clk;
  end

  // ----------------------------------------------------------------
  // Ideal replica and comparator
  // ----------------------------------------------------------------

  // The replica tracks the filter's capacitance, so its ramp passes vref
  // within the window exactly when the trial code's cutoff is above the
  // goal. The model's own cutoff stands in for the ramp.
  always @(posedge strobe) begin
    automatic logic decision = fc_hz > FC_GOAL_HZ;
    #(DECISION_NS);
    cmp = decision;
  end

  // ----------------------------------------------------------------
  // Trace
  // ----------------------------------------------------------------

  // por_n falls after time zero, because the reset acts on its edge
  initial begin
    cmp   = 1'b0;
    en    = 1'b0;
    por_n = 1'b1;
    gain  = 2'd0;
    vin   = VIN;
    #1.0 por_n = 1'b0;
    #(POR_NS - 1.0) por_n = 1'b1;
    #(EN_NS - POR_NS) en = 1'b1;
  end

  int    trace;
  string trace_path;

  initial begin
    if (!$value$plusargs("trace=%s", trace_path))
      $fatal(1, "no +trace=FILE given");
    trace = $fopen(trace_path, "w");
    if (trace == 0)
      $fatal(1, "can't write %s", trace_path);
    $fdisplay(trace, "time_ns en pd pd_tune rst_rep strobe cmp code ready vout");
    #(POR_NS);
    while ($realtime <= STOP_NS) begin
      $fdisplay(trace, "%.1f %0d %0d %0d %0d %0d %0d %0d %0d %.6f", $realtime, en, pd,
                pd_tune, rst_rep, strobe, cmp, code, ready, vout);
      #(SAMPLE_NS);
    end
    $fclose(trace);
    $finish;
  end

endmodule
