`timescale 1ns / 1ps

module tb_tripler_ctrl;

  localparam real PERIOD = 20.0;
  localparam int READY_CYCLES = 16;
  localparam logic [1:0] NOMINAL_CODE = 2'd1;
  localparam real PI = 3.14159265358979;
  localparam real INPUT_POWER_DBM = 0.0;
  localparam real REFERENCE_CURRENT = 100e-6;
  localparam real DRIFT_LIMIT_DEG = 10.0;
  localparam real PHASE_TOLERANCE_DEG = 2.0;
  localparam int READY_WAIT = READY_CYCLES + 8;
  localparam int RANDOM_STEPS = 12;

  logic clk = 1'b0;
  logic rst_n;
  logic en_req;
  logic [1:0] trim_req;
  logic en, ready;
  logic [1:0] trim;

  real in_freq = 0.0;
  real in_power_dbm = INPUT_POWER_DBM;
  real ibias = REFERENCE_CURRENT;
  real outp, outn, out_freq, out_phase_deg;
  logic oscillating;

  int failures = 0;
  int checks = 0;
  integer seed = 20261;

  tripler_ctrl ctrl (
      .clk(clk),
      .rst_n(rst_n),
      .en_req(en_req),
      .trim_req(trim_req),
      .en(en),
      .trim(trim),
      .ready(ready)
  );

  tripler_model model (
      .in_freq(in_freq),
      .in_power_dbm(in_power_dbm),
      .ibias(ibias),
      .en(en),
      .trim1(trim[1]),
      .trim0(trim[0]),
      .outp(outp),
      .outn(outn),
      .out_freq(out_freq),
      .out_phase_deg(out_phase_deg),
      .oscillating(oscillating)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // failure log
  task automatic check(input logic ok, input string cause);
    checks++;
    if (!ok) begin
      failures++;
      $display("%t  fail: %s", $realtime, cause);
    end
  endtask

  function automatic int pick(input int count);
    return $unsigned($random(seed)) % count;
  endfunction

  // the model's tone for a code, from its own parameters
  function automatic real free_running(input logic [1:0] code);
    case (code)
      2'd0: return model.F0_CODE0;
      2'd1: return model.F0_CODE1;
      2'd2: return model.F0_CODE2;
      default: return model.F0_CODE3;
    endcase
  endfunction

  function automatic real lock_half_range(input logic [1:0] code);
    real q, k;
    case (code)
      2'd0: q = model.Q_CODE0;
      2'd1: q = model.Q_CODE1;
      2'd2: q = model.Q_CODE2;
      default: q = model.Q_CODE3;
    endcase
    k = model.K_RATED * 10.0 ** (model.K_SLOPE * (INPUT_POWER_DBM - model.POWER_RATED_DBM) / 20.0);
    return free_running(code) / (2.0 * q) * k / $sqrt(1.0 - k * k);
  endfunction

  // bench's own copy of the request sampling
  logic sampled_en;
  logic [1:0] sampled_trim;
  logic [1:0] running_code;
  int en_age;
  real expected_phase;

  always @(negedge rst_n) begin
    sampled_en = 1'b0;
    sampled_trim = NOMINAL_CODE;
    en_age = 0;
    #0.001;
    check(en === 1'b0 && ready === 1'b0 && trim === NOMINAL_CODE,
          $sformatf("outputs en %b trim %b ready %b under reset", en, trim, ready));
  end

  always @(posedge rst_n) begin
    #0.001;
    check(en === 1'b0 && ready === 1'b0 && trim === NOMINAL_CODE,
          $sformatf("outputs en %b trim %b ready %b at reset release", en, trim, ready));
  end

  // checks at each clock edge, against the values just before it
  always @(posedge clk) begin
    logic was_en, was_sampled_en;
    logic [1:0] was_trim, was_sampled_trim;
    was_en = en;
    was_trim = trim;
    was_sampled_en = sampled_en;
    was_sampled_trim = sampled_trim;
    if (rst_n === 1'b1) begin
      sampled_en = en_req;
      sampled_trim = trim_req;
    end
    #1;

    if (rst_n !== 1'b1) begin
      check(en === 1'b0 && ready === 1'b0 && trim === NOMINAL_CODE,
            $sformatf("outputs en %b trim %b ready %b while reset is held", en, trim, ready));
    end else begin

      // trim register
      if (!was_en)
        check(trim === was_sampled_trim,
              $sformatf("trim %b with en low did not load the sampled request %b", trim, was_sampled_trim));

      // enable
      if (!was_en && was_sampled_en && was_trim === was_sampled_trim)
        check(en === 1'b1, $sformatf("en stayed low a cycle after trim held the sampled request %b", was_trim));
      else if (!was_en && !was_sampled_en)
        check(en === 1'b0, "en rose with en_req sampled low");
      else if (!was_en)
        check(en === 1'b0, $sformatf("en rose while trim %b differed from the sampled request %b", was_trim, was_sampled_trim));
      else if (!was_sampled_en)
        check(en === 1'b0, "en stayed high a cycle after en_req was sampled low");
      else
        check(en === 1'b1, "en fell with en_req sampled high");

      if (en === 1'b1 && !was_en) begin
        running_code = was_sampled_trim;
        en_age = 0;
        in_freq = (free_running(running_code) + 0.6 * (pick(5) - 2) / 2.0 * lock_half_range(running_code)) / 3.0;
        expected_phase = -$asin((3.0 * in_freq - free_running(running_code)) / lock_half_range(running_code)) * 180.0 / PI;
      end else if (en === 1'b1) begin
        en_age++;
      end

      // ready
      if (en !== 1'b1)
        check(ready === 1'b0, "ready high with en low");
      else if (en_age >= READY_CYCLES)
        check(ready === 1'b1, $sformatf("ready low %0d cycles after en", en_age));
      else
        check(ready === 1'b0, $sformatf("ready high %0d cycles after en", en_age));

      // lock at the requested code
      if (ready === 1'b1) begin
        real low, high, offset;
        logic running;
        check(trim === running_code, $sformatf("ready with trim %b, the request was %b", trim, running_code));
        low = out_phase_deg;
        high = out_phase_deg;
        running = oscillating;
        repeat (10) begin
          #0.1;
          running &= oscillating;
          if (out_phase_deg < low) low = out_phase_deg;
          if (out_phase_deg > high) high = out_phase_deg;
        end
        check(running === 1'b1, "ready while the model is not oscillating");
        check(high - low < DRIFT_LIMIT_DEG, $sformatf("output phase drifted %.2f deg over 1 ns", high - low));

        // the phase is unwrapped, and keeps the cycles slipped while it pulled in
        offset = out_phase_deg - expected_phase;
        offset -= 360.0 * $floor(offset / 360.0 + 0.5);
        check(offset < PHASE_TOLERANCE_DEG && offset > -PHASE_TOLERANCE_DEG,
              $sformatf("output phase %.2f deg, %.2f deg expected at code %b", out_phase_deg, expected_phase, running_code));
      end
    end
  end

  // trim at the model's pins, against en just before and just after each move
  logic en_lagging;
  logic [1:0] trim_lagging, trim_before;

  always @(en) en_lagging <= #0.002 en;
  always @(trim) trim_lagging <= #0.001 trim;

  always @(trim_lagging) begin
    if (rst_n === 1'b1)
      check(en !== 1'b1 && en_lagging !== 1'b1,
            $sformatf("trim moved from %b to %b while en was high", trim_before, trim_lagging));
    trim_before = trim_lagging;
  end

  // stimulus
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic request(input logic enable, input logic [1:0] code);
    @(negedge clk);
    en_req = enable;
    trim_req = code;
  endtask

  task automatic await_ready(input int limit);
    int waited;
    waited = 0;
    while (ready !== 1'b1 && waited < limit) begin
      @(negedge clk);
      waited++;
    end
    check(ready === 1'b1, $sformatf("no ready within %0d cycles of the request", limit));
  endtask

  task automatic await_idle(input int limit);
    int waited;
    waited = 0;
    while (en !== 1'b0 && waited < limit) begin
      @(negedge clk);
      waited++;
    end
    check(en === 1'b0, $sformatf("en still high %0d cycles after en_req fell", limit));
  endtask

  // reset between clock edges, at an offset from the seed
  task automatic pulse_reset(input int held, input logic enable_after);
    @(posedge clk);
    #(4.0 + pick(12) + 0.37);
    rst_n = 1'b0;
    @(negedge clk);
    en_req = enable_after;
    repeat (held) @(posedge clk);
    #(3.0 + pick(14) + 0.61);
    rst_n = 1'b1;
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 12);

    // power-up reset
    rst_n = 1'b0;
    en_req = 1'b0;
    trim_req = NOMINAL_CODE;
    #(2.5 * PERIOD + 3.0);
    rst_n = 1'b1;
    cycles(3);

    // enable at the nominal code, with the trim request moved while it starts
    request(1'b1, NOMINAL_CODE);
    cycles(5);
    request(1'b1, 2'd2);
    cycles(3);
    request(1'b1, 2'd3);
    await_ready(READY_WAIT);

    // en_req low for one cycle, which lets the moved code in
    request(1'b0, 2'd3);
    request(1'b1, 2'd3);
    await_ready(READY_WAIT);

    // back-to-back codes while en_req is held high
    request(1'b0, 2'd3);
    await_idle(4);
    request(1'b1, 2'd2);
    request(1'b1, 2'd1);
    request(1'b1, 2'd0);
    await_ready(READY_WAIT);
    request(1'b0, 2'd0);
    await_idle(4);

    // reset while starting, with the request held through it, and again once ready
    request(1'b1, 2'd2);
    cycles(6);
    pulse_reset(2, 1'b1);
    await_ready(READY_WAIT);
    pulse_reset(1, 1'b0);
    cycles(2);

    // en_req dropped before ready
    request(1'b1, 2'd1);
    cycles(6);
    request(1'b0, 2'd1);
    await_idle(4);

    // random requests from the fixed seed
    repeat (RANDOM_STEPS) begin
      case (pick(4))
        0: request(!en_req, trim_req);
        1: request(en_req, 2'(pick(4)));
        2: request(!en_req, 2'(pick(4)));
        default: begin
          request(1'b0, trim_req);
          request(1'b1, 2'(pick(4)));
        end
      endcase
      cycles(pick(5));
    end
    request(1'b0, trim_req);
    await_idle(4);
    cycles(2);

    $display("summary: failures %0d of %0d checks", failures, checks);
    $finish;
  end

  // watchdog by simulated time
  initial begin
    #(400 * PERIOD);
    $fatal(1, "tb_tripler_ctrl: the sequence did not end within 400 cycles");
  end

endmodule
