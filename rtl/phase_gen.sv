`timescale 1ns / 1ps

module phase_gen #(
    parameter int INIT_SAMPLES = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic fast,
    output logic p1,
    output logic p1e,
    output logic p2,
    output logic p2e,
    output logic latch,
    output logic init
);

  localparam int COUNT_BITS = INIT_SAMPLES > 0 ? $clog2(INIT_SAMPLES + 1) : 1;
  localparam bit SETTLED = INIT_SAMPLES == 0;

  logic [5:0] tick, tick_next, last, half;
  logic [COUNT_BITS-1:0] init_left, init_left_next;
  logic wrap, in_init, in_init_next, next_is_init, p1e_lead;

  // sample length N is 40 ticks, or 20 in fast mode
  always_comb begin
    last = fast ? 6'd19 : 6'd39;
    half = fast ? 6'd10 : 6'd20;
    wrap = tick >= last;
    tick_next = wrap ? 6'd0 : tick + 6'd1;
  end

  // init samples after reset
  always_comb begin
    init_left_next = init_left;
    in_init_next = in_init;
    if (wrap) begin
      in_init_next = init_left != '0;
      if (init_left != '0) init_left_next = init_left - 1'b1;
    end
    next_is_init = init_left_next != '0;
    p1e_lead = tick_next == last && !next_is_init;
  end

  // every output is a register, so phases switch on one edge with no glitch
  // the settled build holds reset as tick N - 1 of a running sample, with p1e high and no init, because its
  // benches start from the state at the end of amplify and must see a normal first sample
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick <= 6'd63;
      init_left <= COUNT_BITS'(INIT_SAMPLES);
      in_init <= !SETTLED;
      p1 <= 1'b0;
      p1e <= SETTLED;
      p2 <= 1'b0;
      p2e <= 1'b0;
      latch <= 1'b0;
      init <= !SETTLED;
    end else begin
      tick <= tick_next;
      init_left <= init_left_next;
      in_init <= in_init_next;
      p1 <= tick_next <= half - 6'd2;
      p2 <= tick_next >= half && tick_next <= last - 6'd1;
      p2e <= tick_next >= half && tick_next <= last - 6'd2;
      latch <= tick_next >= half - 6'd2 && tick_next <= last - 6'd1;
      // p1e closes in the gap after p2, once the residue has been read
      p1e <= p1e_lead || (tick_next <= half - 6'd3 && !in_init_next);
      // init covers whole samples and hands over to the first p1e on tick N - 1 of the last one, so the ties
      // open as the reset loop closes and the ota is never left open loop
      init <= in_init_next && !p1e_lead;
    end
  end

endmodule
