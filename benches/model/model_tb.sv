// ------------------------------------------------------------------
// model_tb.sv -- tone and step testbench around vigla_filter
// ------------------------------------------------------------------
`timescale 1ns/1ps

module model_tb;

  `include "model_params.svh"

  localparam int  TONES_MAX = 64;
  localparam real PI        = 3.14159265358979;

  // stimulus and run settings, from plusargs
  string      stimulus_file, record_file;
  int         code_value, gain_value;
  real        settle_ns, record_ns, sample_ns, powerdown_ns, level;
  int         average;
  real        frequency [TONES_MAX];
  real        amplitude [TONES_MAX];
  real        phase     [TONES_MAX];
  int         tones;

  real        vin, vout, fc_hz;
  logic [1:0] gain;
  logic [4:0] code;
  logic       pd;

  vigla_filter #(
    .R_SOURCE     (R_SOURCE),
    .R_IN_0DB     (R_IN_0DB),
    .R_IN_6DB     (R_IN_6DB),
    .R_IN_12DB    (R_IN_12DB),
    .R_IN_18DB    (R_IN_18DB),
    .R2           (R2),
    .R3           (R3),
    .RQ           (RQ),
    .C_FIXED      (C_FIXED),
    .C_UNIT       (C_UNIT),
    .OTA1_GAIN    (OTA1_GAIN),
    .OTA1_POLE_HZ (OTA1_POLE_HZ),
    .OTA2_GAIN    (OTA2_GAIN),
    .OTA2_POLE_HZ (OTA2_POLE_HZ),
    .OTA_CUBIC    (OTA_CUBIC),
    .NOISE_ON     (NOISE_ON),
    .OTA_NOISE    (OTA_NOISE),
    .TEMP_C       (TEMP_C),
    .NOISE_SEED   (NOISE_SEED),
    .START_NS     (START_NS),
    .STEP_NS      (STEP_NS)
  ) dut (
    .vin   (vin),
    .gain  (gain),
    .code  (code),
    .pd    (pd),
    .vout  (vout),
    .fc_hz (fc_hz)
  );

  // ----------------------------------------------------------------
  // settings
  // ----------------------------------------------------------------
  task automatic read_settings();
    int handle, count;
    real f, a, p;
    if (!$value$plusargs("code=%d", code_value))       code_value   = 16;
    if (!$value$plusargs("gain=%d", gain_value))       gain_value   = 0;
    if (!$value$plusargs("settle_ns=%f", settle_ns))   settle_ns    = 5000.0;
    if (!$value$plusargs("record_ns=%f", record_ns))   record_ns    = 10000.0;
    if (!$value$plusargs("sample_ns=%f", sample_ns))   sample_ns    = 2.5;
    if (!$value$plusargs("pd_ns=%f", powerdown_ns))    powerdown_ns = 0.0;
    if (!$value$plusargs("level=%f", level))           level        = 0.0;
    if (!$value$plusargs("average=%d", average))       average      = 0;
    if (!$value$plusargs("record=%s", record_file))    record_file  = "record.txt";

    tones = 0;
    if ($value$plusargs("stimulus=%s", stimulus_file)) begin
      handle = $fopen(stimulus_file, "r");
      if (handle == 0) $fatal(1, "cannot open %s", stimulus_file);
      while (!$feof(handle)) begin
        count = $fscanf(handle, "%f %f %f\n", f, a, p);
        if (count == 3) begin
          if (tones == TONES_MAX) $fatal(1, "more than %0d tones", TONES_MAX);
          frequency[tones] = f;
          amplitude[tones] = a;
          phase[tones]     = p;
          tones++;
        end else if (count > 0) $fatal(1, "unparsed line in %s", stimulus_file);
        else if (!$feof(handle)) $fatal(1, "unparsed line in %s", stimulus_file);
      end
      $fclose(handle);
    end
  endtask

  function automatic real stimulus(real t_ns);
    real sum;
    sum = level;
    for (int k = 0; k < tones; k++)
      sum += amplitude[k] * $cos(2.0 * PI * frequency[k] * t_ns * 1.0e-9 + phase[k]);
    return sum;
  endfunction

  // ----------------------------------------------------------------
  // run
  // ----------------------------------------------------------------
  initial begin
    read_settings();
    code = 5'(code_value);
    gain = 2'(gain_value);
    pd   = (powerdown_ns > 0.0);
    vin  = stimulus(0.0);
  end

  initial forever begin
    #(STEP_NS);
    vin = stimulus($realtime);
    if (pd && $realtime >= powerdown_ns) pd = 1'b0;
  end

  // With +average=1 each sample is the mean of vout over its interval, a
  // sinc filter whose nulls fall on the aliases of the band, so wideband
  // noise does not fold into a spectrum taken from the record.
  initial begin
    int handle, steps;
    real next_ns, sum;
    #(STEP_NS / 2.0);
    handle = $fopen(record_file, "w");
    if (handle == 0) $fatal(1, "cannot open %s", record_file);
    #(settle_ns);
    steps = int'(sample_ns / STEP_NS);
    for (next_ns = settle_ns; next_ns < settle_ns + record_ns + sample_ns / 2.0;
         next_ns += sample_ns) begin
      if (average != 0) begin
        sum = 0.0;
        for (int k = 0; k < steps; k++) begin
          sum += vout;
          #(STEP_NS);
        end
        $fwrite(handle, "%.9e %.9e\n", next_ns * 1.0e-9, sum / real'(steps));
      end else begin
        $fwrite(handle, "%.9e %.9e\n", next_ns * 1.0e-9, vout);
        #(sample_ns);
      end
    end
    $fclose(handle);
    $display("fc_hz = %.6e", fc_hz);
    $finish;
  end

endmodule
