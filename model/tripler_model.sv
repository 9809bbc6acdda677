`timescale 1ns / 1fs

// the defaults are first-cut values whose lock edges lie well off the transistors'; pass the fit bench's values for the corner (make model-corners prints them)
module tripler_model #(
    // free-running frequency of each trim code, code 0 highest; 0 for a code that does not start
    parameter real F0_CODE0 = 62.6e9,
    parameter real F0_CODE1 = 61.0e9,
    parameter real F0_CODE2 = 59.4e9,
    parameter real F0_CODE3 = 57.8e9,
    // loaded tank Q of each code
    parameter real Q_CODE0 = 3.6,
    parameter real Q_CODE1 = 3.5,
    parameter real Q_CODE2 = 3.4,
    parameter real Q_CODE3 = 3.3,
    // injection ratio at the rated input power, and its growth in dB per dB of input
    parameter real K_RATED = 0.38,
    parameter real POWER_RATED_DBM = 0.0,
    parameter real K_SLOPE = 1.0,
    // move of the free-running frequency with input power, in Hz per dB about the rated power
    parameter real F0_PULL = 0.0,
    // differential output swing and start-up, enable to within 10% of the swing
    parameter real SWING_PPD = 0.73,
    parameter real T_START = 3.3e-9,
    // the least reference current that biases the core
    parameter real IBIAS_MIN = 50e-6,
    parameter real STEP = 0.5e-12
) (
    input  real  in_freq,
    input  real  in_power_dbm,
    input  real  ibias,
    input  logic en,
    input  logic trim1,
    input  logic trim0,
    output real  outp,
    output real  outn,
    output real  out_freq,
    output real  out_phase_deg,
    output logic oscillating
);

  localparam real PI = 3.14159265358979;
  localparam real SECOND = 1e9;  // time units in a second

  real f0, q, k, lock_half_range, detuning;
  real phi, theta, injection, envelope, t_enable;

  // parameters of the present code and input
  always @* begin
    case ({trim1, trim0})
      2'd0: begin f0 = F0_CODE0; q = Q_CODE0; end
      2'd1: begin f0 = F0_CODE1; q = Q_CODE1; end
      2'd2: begin f0 = F0_CODE2; q = Q_CODE2; end
      default: begin f0 = F0_CODE3; q = Q_CODE3; end
    endcase
    k = in_freq > 0.0 ? K_RATED * 10.0 ** (K_SLOPE * (in_power_dbm - POWER_RATED_DBM) / 20.0) : 0.0;

    // the generator's current under drive loads the tank, so the frequency that the injection
    // sees is the rated one moved along the fitted pull
    if (in_freq > 0.0 && f0 > 0.0) f0 = f0 + F0_PULL * (in_power_dbm - POWER_RATED_DBM);
  end

  // Adler's lock half-range at the output, and the injection's offset from the free-running tone
  always @* begin
    lock_half_range = k < 1.0 ? f0 / (2.0 * q) * k / $sqrt(1.0 - k * k) : 0.0;
    detuning = 3.0 * in_freq - f0;
  end

  always @(k) if (k >= 1.0) $fatal(1, "tripler_model: injection ratio K = %0.3f, Adler's relation needs K < 1", k);

  // start-up from the moment that enable, reference and a starting code are all present
  wire running = en && ibias >= IBIAS_MIN && f0 > 0.0;

  always @(posedge running) t_enable = $realtime / SECOND;

  initial begin
    phi = 0.0;
    theta = 0.0;
    injection = 0.0;
    envelope = 0.0;
    t_enable = 0.0;
    forever begin
      #(STEP * SECOND);
      injection = injection + 2.0 * PI * STEP * 3.0 * in_freq;
      if (running) begin
        envelope = 1.0 - $exp(-($realtime / SECOND - t_enable) * $ln(10.0) / T_START);

        // phase of the injection against the output: d(phi)/dt = 2 pi (detuning - fL sin(phi)),
        // so in lock sin(phi) = (3 fin - f0) / fL, and out of lock the output beats
        out_freq = 3.0 * in_freq - (detuning - lock_half_range * $sin(phi));
        phi = phi + 2.0 * PI * STEP * (detuning - lock_half_range * $sin(phi));
        // the wave sits phi behind three times the input, whatever its phase at enable
        theta = injection - phi;
      end else begin
        envelope = 0.0;
        out_freq = 0.0;
        phi = 0.0;
      end
      out_phase_deg = -phi * 180.0 / PI;
      outp = 0.25 * SWING_PPD * envelope * $cos(theta);
      outn = -outp;
    end
  end

  assign oscillating = envelope >= 0.9;

endmodule
