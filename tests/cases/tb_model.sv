`timescale 1ns / 1ps

module tb_model #(
    parameter real IN_FREQ = 20.0e9,
    parameter real IN_POWER_DBM = 0.0,
    parameter real F0 = 60.0e9,
    parameter real Q = 4.0,
    parameter real K_RATED = 0.5,
    parameter real T_START = 3.3e-9,
    parameter real EN_NS = 0.1,
    parameter real FROM_NS = 2.0,
    parameter real STOP_NS = 3.0,
    parameter real EVERY_NS = 0.001
);

  real in_freq = IN_FREQ;
  real in_power_dbm = IN_POWER_DBM;
  real ibias = 100e-6;
  logic en = 1'b0;
  real outp, outn, out_freq, out_phase_deg;
  logic oscillating;

  // code 1 carries the case's tone and Q
  tripler_model #(
      .F0_CODE1(F0),
      .Q_CODE1(Q),
      .K_RATED(K_RATED),
      .T_START(T_START)
  ) model (
      .in_freq(in_freq),
      .in_power_dbm(in_power_dbm),
      .ibias(ibias),
      .en(en),
      .trim1(1'b0),
      .trim0(1'b1),
      .outp(outp),
      .outn(outn),
      .out_freq(out_freq),
      .out_phase_deg(out_phase_deg),
      .oscillating(oscillating)
  );

  always @(outp)
    if ($realtime >= FROM_NS && $realtime <= STOP_NS) $display("wave %.6f %.9f", $realtime, outp);

  initial begin
    #(EN_NS);
    en = 1'b1;
    #(FROM_NS - EN_NS);
    while ($realtime <= STOP_NS) begin
      $display("sample %.4f %.6f %.9e %b", $realtime, out_phase_deg, out_freq, oscillating);
      #(EVERY_NS);
    end
    $finish;
  end

endmodule
