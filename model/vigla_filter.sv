// ------------------------------------------------------------------
// vigla_filter.sv -- real-number model of the Vigla biquad
// ------------------------------------------------------------------
`timescale 1ns/1ps

module vigla_filter #(
  // passives, per side
  parameter real R_SOURCE     = 1.0e3,
  parameter real R_IN_0DB     = 31.0e3,
  parameter real R_IN_6DB     = 15.04e3,
  parameter real R_IN_12DB    = 7.04e3,
  parameter real R_IN_18DB    = 3.03e3,
  parameter real R2           = 32.0e3,
  parameter real R3           = 32.0e3,
  parameter real RQ           = 22.6e3,
  parameter real C_FIXED      = 1.79e-12,
  parameter real C_UNIT       = 48.25e-15,

  // OTAs in place, single pole with output compression
  parameter real OTA1_GAIN    = 2000.0,
  parameter real OTA1_POLE_HZ = 200.0e3,
  parameter real OTA2_GAIN    = 2000.0,
  parameter real OTA2_POLE_HZ = 200.0e3,
  parameter real OTA_CUBIC    = 0.1,

  // noise densities, differential
  parameter bit  NOISE_ON     = 1'b1,
  parameter real OTA_NOISE    = 5.0e-9,
  parameter real TEMP_C       = 27.0,
  parameter int  NOISE_SEED   = 1,

  // timing
  parameter real START_NS     = 300.0,
  parameter real STEP_NS      = 0.01
) (
  input  real        vin,    // differential input at the mixer, V
  input  logic [1:0] gain,   // {g1, g0}: 0, 6, 12, 18 dB
  input  logic [4:0] code,   // capacitor code
  input  logic       pd,     // power-down, active high
  output real        vout,   // differential output, V
  output real        fc_hz   // cutoff at the present code and gain, from the model's equations
);

  localparam real PI        = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real KELVIN    = TEMP_C + 273.15;
  localparam real STEP      = STEP_NS * 1.0e-9;

  // ----------------------------------------------------------------
  // element values at the present setting
  // ----------------------------------------------------------------
  function automatic real input_resistance(logic [1:0] setting);
    case (setting)
      2'd0:    return R_IN_0DB;
      2'd1:    return R_IN_6DB;
      2'd2:    return R_IN_12DB;
      default: return R_IN_18DB;
    endcase
  endfunction

  function automatic real capacitance(logic [4:0] setting);
    return C_FIXED + C_UNIT * real'(setting);
  endfunction

  // Output stage compression, v = u - k3 u^3. The state is held below the
  // turning point of the cubic so that the output saturates and never folds.
  function automatic real ota_output(real state);
    real limit;
    limit = 1.0 / $sqrt(3.0 * OTA_CUBIC);
    if (state > limit)  state = limit;
    if (state < -limit) state = -limit;
    return state - OTA_CUBIC * state * state * state;
  endfunction

  // ----------------------------------------------------------------
  // small-signal response
  // ----------------------------------------------------------------
  // H = (1/Rt) / (1/R3 + M N), with A(s) = A0 / (1 + s/wp) and
  //   M = 1/A2 + s C2 R2 (1 + 1/A2)
  //   N = (1/A1) (1/Rt + 1/R3) + (1 + 1/A1) (1/RQ + s C1)
  function automatic real response(real frequency, logic [1:0] setting_gain,
                                   logic [4:0] setting_code);
    real w, rt, c, a1_re, a1_im, a2_re, a2_im;
    real m_re, m_im, n_re, n_im, d_re, d_im;
    w  = 2.0 * PI * frequency;
    rt = R_SOURCE + input_resistance(setting_gain);
    c  = capacitance(setting_code);

    a1_re = 1.0 / OTA1_GAIN;
    a1_im = frequency / (OTA1_POLE_HZ * OTA1_GAIN);
    a2_re = 1.0 / OTA2_GAIN;
    a2_im = frequency / (OTA2_POLE_HZ * OTA2_GAIN);

    m_re = a2_re - w * c * R2 * a2_im;
    m_im = a2_im + w * c * R2 * (1.0 + a2_re);

    n_re = a1_re * (1.0 / rt + 1.0 / R3) + (1.0 + a1_re) / RQ - a1_im * w * c;
    n_im = a1_im * (1.0 / rt + 1.0 / R3) + a1_im / RQ + (1.0 + a1_re) * w * c;

    d_re = 1.0 / R3 + m_re * n_re - m_im * n_im;
    d_im = m_re * n_im + m_im * n_re;
    return (1.0 / rt) / $sqrt(d_re * d_re + d_im * d_im);
  endfunction

  // -3 dB against the 200 kHz gain, by bisection between 200 kHz and 200 MHz
  function automatic real cutoff(logic [1:0] setting_gain, logic [4:0] setting_code);
    real target, low, high, middle;
    target = response(200.0e3, setting_gain, setting_code) / $sqrt(2.0);
    low    = 200.0e3;
    high   = 200.0e6;
    for (int i = 0; i < 60; i++) begin
      middle = $sqrt(low * high);
      if (response(middle, setting_gain, setting_code) > target) low = middle;
      else high = middle;
    end
    return $sqrt(low * high);
  endfunction

  always_comb fc_hz = cutoff(gain, code);

  // ----------------------------------------------------------------
  // noise sources
  // ----------------------------------------------------------------
  // White noise held for one step carries a density of sigma * sqrt(2 STEP).
  bit [63:0] random_state = 64'h9E37_79B9_7F4A_7C15 ^ 64'(NOISE_SEED);

  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real first, second;
    first  = uniform();
    second = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

  function automatic real sample(real density);
    if (!NOISE_ON) return 0.0;
    return density * $sqrt(1.0 / (2.0 * STEP)) * gaussian();
  endfunction

  function automatic real resistor_noise(real resistance);
    return $sqrt(8.0 * BOLTZMANN * KELVIN * resistance);
  endfunction

  // ----------------------------------------------------------------
  // integrators
  // ----------------------------------------------------------------
  // q1, q2: voltages across C1 and C2; u1, u2: OTA states before compression
  real q1, q2, u1, u2;
  real v1, vx1, vx2, rt, c1, c2;
  real dq1, dq2, du1, du2;
  real e_in, e_q, e_2, e_3, n_1, n_2;
  real woke_ns;

  initial begin
    q1 = 0.0; q2 = 0.0; u1 = 0.0; u2 = 0.0;
    vout    = 0.0;
    woke_ns = 0.0;
  end

  always @(negedge pd) woke_ns <= $realtime;

  initial forever begin
    #(STEP_NS);

    // power-down, and bias start after it
    if (pd || $realtime - woke_ns < START_NS) begin
      q1 = 0.0; q2 = 0.0; u1 = 0.0; u2 = 0.0;
      vout = 0.0;
    end else begin
      rt = R_SOURCE + input_resistance(gain);
      c1 = capacitance(code);
      c2 = c1;

      e_in = sample(resistor_noise(input_resistance(gain)));
      e_q  = sample(resistor_noise(RQ));
      e_2  = sample(resistor_noise(R2));
      e_3  = sample(resistor_noise(R3));
      n_1  = sample(OTA_NOISE);
      n_2  = sample(OTA_NOISE);

      // virtual grounds
      v1  = ota_output(u1);
      vx1 = v1 - q1;
      vx2 = vout - q2;

      // lossy integrator: Rin, crossed R3 and RQ into C1
      dq1 = -((vin + e_in - vx1) / rt + (-vout + e_3 - vx1) / R3 + (q1 + e_q) / RQ) / c1;

      // second integrator: R2 into C2
      dq2 = -((v1 + e_2 - vx2) / R2) / c2;

      // OTAs
      du1 = 2.0 * PI * OTA1_POLE_HZ * (-OTA1_GAIN * (vx1 + n_1) - u1);
      du2 = 2.0 * PI * OTA2_POLE_HZ * (-OTA2_GAIN * (vx2 + n_2) - u2);

      q1 += dq1 * STEP;
      q2 += dq2 * STEP;
      u1 += du1 * STEP;
      u2 += du2 * STEP;
      vout = ota_output(u2);
    end
  end

endmodule
