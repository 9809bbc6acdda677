`timescale 1ns / 1fs

module tb_model_edges;

  parameter real F0_CODE0 = 62.6e9;
  parameter real F0_CODE1 = 61.0e9;
  parameter real F0_CODE2 = 59.4e9;
  parameter real F0_CODE3 = 57.8e9;
  parameter real Q_CODE0 = 3.6;
  parameter real Q_CODE1 = 3.5;
  parameter real Q_CODE2 = 3.4;
  parameter real Q_CODE3 = 3.3;
  parameter real K_RATED = 0.38;
  parameter real K_SLOPE = 1.0;
  parameter real F0_PULL = 0.0;
  parameter real T_START = 3.3e-9;
  parameter int CODE = 1;
  parameter real POWER_DBM = 0.0;

  // the transistor runs' timing: enable at 0.2 ns, lock judged over the last two 1 ns windows of 7.2 ns
  localparam real T_RUN = 7.0;
  localparam real SAMPLE = 0.002;
  localparam real COARSE = 50e6;
  localparam real FINE = 1e6;

  real in_freq, in_power_dbm, ibias;
  logic en;
  real outp, outn, out_freq, out_phase_deg;
  logic oscillating;

  tripler_model #(
      .F0_CODE0(F0_CODE0), .F0_CODE1(F0_CODE1), .F0_CODE2(F0_CODE2), .F0_CODE3(F0_CODE3),
      .Q_CODE0(Q_CODE0), .Q_CODE1(Q_CODE1), .Q_CODE2(Q_CODE2), .Q_CODE3(Q_CODE3),
      .K_RATED(K_RATED), .K_SLOPE(K_SLOPE), .F0_PULL(F0_PULL), .T_START(T_START)
  ) dut (
      .in_freq, .in_power_dbm, .ibias, .en, .trim1(CODE[1]), .trim0(CODE[0]),
      .outp, .outn, .out_freq, .out_phase_deg, .oscillating
  );

  // drift of the output phase in each of the last two 1 ns windows, from enable
  task automatic trial(input real frequency, output bit locked);
    real low[2], high[2];
    en = 1'b0;
    in_freq = frequency;
    #1;
    en = 1'b1;
    #(T_RUN - 2.0);
    for (int window = 0; window < 2; window++) begin
      low[window] = out_phase_deg;
      high[window] = out_phase_deg;
      repeat (int'(1.0 / SAMPLE)) begin
        #SAMPLE;
        if (out_phase_deg < low[window]) low[window] = out_phase_deg;
        if (out_phase_deg > high[window]) high[window] = out_phase_deg;
      end
    end
    locked = oscillating && high[0] - low[0] < 10.0 && high[1] - low[1] < 10.0;
  endtask

  // from the centre outwards in coarse steps, then halving to the fine step
  task automatic find_edge(input real centre, input real direction, output real found);
    real held, lost;
    bit locked;
    held = centre;
    lost = centre;
    for (int step = 1; step <= 400; step++) begin
      lost = centre + direction * step * COARSE;
      trial(lost, locked);
      if (!locked) break;
      held = lost;
    end
    if (locked) $fatal(1, "no unlocked input within %0.1f GHz of the centre", 400 * COARSE / 1e9);
    while ((lost - held) * direction > FINE) begin
      trial((held + lost) / 2.0, locked);
      if (locked) held = (held + lost) / 2.0;
      else lost = (held + lost) / 2.0;
    end
    found = (held + lost) / 2.0;
  endtask

  real centre, low_edge, high_edge;
  bit locked;

  initial begin
    ibias = 100e-6;
    in_power_dbm = POWER_DBM;
    case (CODE)
      0: centre = F0_CODE0 / 3.0;
      1: centre = F0_CODE1 / 3.0;
      2: centre = F0_CODE2 / 3.0;
      default: centre = F0_CODE3 / 3.0;
    endcase
    centre = centre + F0_PULL * (POWER_DBM - dut.POWER_RATED_DBM) / 3.0;
    trial(centre, locked);
    if (!locked) $fatal(1, "the model does not lock at the free-running frequency's third");
    find_edge(centre, -1.0, low_edge);
    find_edge(centre, 1.0, high_edge);
    $display("edge_low_ghz = %0.4f", low_edge / 1e9);
    $display("edge_high_ghz = %0.4f", high_edge / 1e9);
    $finish;
  end

endmodule
