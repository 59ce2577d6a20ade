// ------------------------------------------------------------------
// vigla_filter.sv -- real-number biquad, first cut
// ------------------------------------------------------------------

// First cut for the logic bench: an ideal biquad on a binary
// unit-capacitor map. It has no OTA term, noise or bias timing, and the
// model built from block runs replaces it.

module vigla_filter #(
  parameter real FC_MIDDLE_HZ = 2.0e6,  // cutoff at code 16
  parameter real Q            = 0.707,
  parameter real FIXED_UNITS  = 37.7,   // fixed part of the array, in units
  parameter real STEP_NS      = 2.0
) (
  input  real        vin,
  input  logic [1:0] gain,
  input  logic [4:0] code,
  input  logic       pd,
  output real        vout,
  output real        fc_hz
);

  localparam real PI = 3.141592653589793;

  real omega;
  real passband;
  real rate;

  // ----------------------------------------------------------------
  // Cutoff and gain
  // ----------------------------------------------------------------

  always_comb begin
    fc_hz    = FC_MIDDLE_HZ * (FIXED_UNITS + 16.0) / (FIXED_UNITS + real'(code));
    omega    = 2.0 * PI * fc_hz * 1.0e-9;
    passband = 10.0 ** (6.0 * real'(gain) / 20.0);
  end

  // ----------------------------------------------------------------
  // State-variable integration
  // ----------------------------------------------------------------

  // Semi-implicit Euler, stable while omega * STEP_NS stays well below 1
  initial begin
    vout = 0.0;
    rate = 0.0;
  end

  always #(STEP_NS) begin
    if (pd) begin
      vout = 0.0;
      rate = 0.0;
    end else begin
      rate = rate + STEP_NS * (omega * omega * (passband * vin - vout) - omega / Q * rate);
      vout = vout + STEP_NS * rate;
    end
  end

endmodule
