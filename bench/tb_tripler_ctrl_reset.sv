`timescale 1ns / 1ps

module tb_tripler_ctrl_reset;

  localparam real PERIOD = 20.0;
  localparam real SAMPLE_STEP = 0.5;
  localparam logic [1:0] NOMINAL_CODE = 2'd1;
  localparam int IDLE_CYCLES = 6;
  localparam int REPORT_LIMIT = 20;

  logic clk;
  logic rst_n;
  logic en_req;
  logic [1:0] trim_req;
  logic en, ready;
  logic [1:0] trim;

  logic clock_running = 1'b0;
  logic watching = 1'b0;
  int unknown_outputs = 0;
  int samples = 0;
  integer seed = 4021;

  tripler_ctrl ctrl (
      .clk(clk),
      .rst_n(rst_n),
      .en_req(en_req),
      .trim_req(trim_req),
      .en(en),
      .trim(trim),
      .ready(ready)
  );

  // clock that can be stopped at either level
  always begin
    wait (clock_running);
    #(PERIOD / 2.0) if (clock_running) clk = ~clk;
  end

  // unknown output bits, sampled on a fine grid and at every output move
  function automatic int unknown_bits();
    logic [3:0] outputs;
    int count;
    outputs = {en, trim, ready};
    count = 0;
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic sample(input string when_seen);
    int count;
    count = unknown_bits();
    samples++;
    if (count > 0) begin
      if (unknown_outputs < REPORT_LIMIT)
        $display("%t  unknown: en %b trim %b ready %b %s", $realtime, en, trim, ready, when_seen);
      unknown_outputs += count;
    end
  endtask

  always begin
    wait (watching);
    #(SAMPLE_STEP) if (watching) sample(rst_n === 1'b0 ? "while reset is held" : "after reset release");
  end

  always @(en or trim or ready) if (watching) sample("at an output move");

  // requests that are unknown or changing
  task automatic scramble(input int count, input real spacing);
    repeat (count) begin
      #(spacing);
      case ($unsigned($random(seed)) % 3)
        0: en_req = 1'bx;
        1: en_req = $random(seed);
        default: en_req = 1'bz;
      endcase
      case ($unsigned($random(seed)) % 3)
        0: trim_req = 2'bxx;
        1: trim_req = $random(seed);
        default: trim_req = {1'bx, 1'($random(seed))};
      endcase
    end
  endtask

  task automatic idle_requests();
    en_req = 1'b0;
    trim_req = NOMINAL_CODE;
  endtask

  // reset between clock edges, watched from a picosecond later, once it has reached the outputs
  task automatic assert_reset();
    rst_n = 1'b0;
    #0.001;
    watching = 1'b1;
    sample("as reset is asserted");
  endtask

  // the first request after release ends the watch
  task automatic first_request(input logic [1:0] code);
    repeat (IDLE_CYCLES) @(negedge clk);
    sample("before the first request");
    watching = 1'b0;
    en_req = 1'b1;
    trim_req = code;
  endtask

  task automatic start_clock();
    clock_running = 1'b1;
  endtask

  task automatic stop_clock();
    clock_running = 1'b0;
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 12);

    // power-up with the clock unknown and stopped, then running under reset
    clk = 1'bx;
    rst_n = 1'bx;
    en_req = 1'bx;
    trim_req = 2'bxx;
    #3.3;
    assert_reset();
    scramble(6, 1.7);
    clk = 1'b0;
    #2.9;
    start_clock();
    scramble(20, 3.1);
    idle_requests();
    @(negedge clk);
    #4.3;
    stop_clock();
    #6.1;
    rst_n = 1'b1;
    #7.7;
    start_clock();
    first_request(2'd2);
    repeat (24) @(negedge clk);

    // mid-run with the clock running and the requests changing
    @(posedge clk);
    #6.1;
    scramble(1, 0.0);
    assert_reset();
    scramble(12, 4.3);
    idle_requests();
    @(negedge clk);
    #3.7;
    rst_n = 1'b1;
    first_request(2'd3);
    repeat (24) @(negedge clk);

    // mid-run with the clock stopped high
    @(posedge clk);
    #2.0;
    stop_clock();
    scramble(3, 2.3);
    assert_reset();
    scramble(8, 3.9);
    idle_requests();
    #5.3;
    rst_n = 1'b1;
    #11.9;
    start_clock();
    first_request(2'd0);
    repeat (24) @(negedge clk);

    // short pulse between edges with the clock running
    @(posedge clk);
    #8.2;
    assert_reset();
    idle_requests();
    #1.4;
    rst_n = 1'b1;
    first_request(2'd1);
    repeat (4) @(negedge clk);

    $display("summary: unknown outputs %0d in %0d samples", unknown_outputs, samples);
    $finish;
  end

  initial begin
    #(400 * PERIOD);
    $fatal(1, "tb_tripler_ctrl_reset: the sequence did not end within 400 cycles");
  end

endmodule
