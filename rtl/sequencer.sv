// Wake sequencer
`timescale 1ns / 1ps

module sequencer #(
    parameter int N_BIAS = 12,
    parameter int N_TAP = 12
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic bias_ok,
    output logic bias_en,
    output logic tap_en,
    output logic ready
);

  logic clear_n;
  logic [1:0] release_sync;
  logic run_n;
  logic [4:0] count;

  // Synchronise the release of the reset
  // A fall of en or bias_ok clears both stages at once; the rise is taken through two
  // flip-flops, whose output is the reset of every other flip-flop.
  assign clear_n = rst_n & en & bias_ok;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign run_n = release_sync[1];

  // Step the wake
  // The three outputs are the state, a thermometer code in which every step sets one flip-flop,
  // so no output is decoded from a change of two bits.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      bias_en <= 1'b0;
      tap_en <= 1'b0;
      ready <= 1'b0;
      count <= '0;
    end else if (!bias_en) begin
      bias_en <= 1'b1;
    end else if (!tap_en) begin
      if (count == 5'(N_BIAS - 1)) begin
        tap_en <= 1'b1;
        count  <= '0;
      end else count <= count + 5'd1;
    end else if (!ready) begin
      if (count == 5'(N_TAP - 1)) ready <= 1'b1;
      else count <= count + 5'd1;
    end
  end

endmodule
