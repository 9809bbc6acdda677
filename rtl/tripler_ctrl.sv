`timescale 1ns / 1ps

module tripler_ctrl #(
    parameter int unsigned READY_CYCLES = 16,
    parameter logic [1:0] NOMINAL_CODE = 2'd1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en_req,
    input  logic [1:0] trim_req,
    output logic       en,
    output logic [1:0] trim,
    output logic       ready
);

  // en_req and trim_req come from the chip's control registers in the clk domain
  logic       en_sample;
  logic [1:0] trim_sample;
  localparam int unsigned WIDTH = $clog2(READY_CYCLES + 1);

  logic [WIDTH-1:0] count;

  // request sampling
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sample   <= 1'b0;
      trim_sample <= NOMINAL_CODE;
    end else begin
      en_sample   <= en_req;
      trim_sample <= trim_req;
    end
  end

  // trim register, loaded only while the oscillator is off
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) trim <= NOMINAL_CODE;
    else if (!en) trim <= trim_sample;
  end

  // enable one cycle after the trim register holds the request
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) en <= 1'b0;
    else if (!en_sample) en <= 1'b0;
    else if (trim == trim_sample) en <= 1'b1;
  end

  // ready after a fixed count of cycles with en high
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      ready <= 1'b0;
    end else if (!en || !en_sample) begin
      // clear on the edge that lowers en, so that ready is never high with the oscillator off
      count <= '0;
      ready <= 1'b0;
    end else if (!ready) begin
      count <= count + 1'b1;
      ready <= count == WIDTH'(READY_CYCLES - 1);
    end
  end

endmodule
