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

  typedef enum logic [1:0] {
    OFF,
    BIAS,
    TAP,
    READY
  } state_t;

  logic [1:0] en_sync, ok_sync;
  logic en_s, ok_s;
  state_t state;
  logic [4:0] count;
  logic en_clear_n, ok_clear_n;

  // Clear each synchroniser at once when its input falls, so that ready drops without waiting
  // for the clock; the rising edge is still taken through two flip-flops.
  assign en_clear_n = rst_n & en;
  assign ok_clear_n = rst_n & bias_ok;

  always_ff @(posedge clk or negedge en_clear_n) begin
    if (!en_clear_n) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], 1'b1};
  end

  always_ff @(posedge clk or negedge ok_clear_n) begin
    if (!ok_clear_n) ok_sync <= 2'b00;
    else ok_sync <= {ok_sync[0], 1'b1};
  end

  assign en_s = en_sync[1];
  assign ok_s = ok_sync[1];

  // Step the wake; the bias count only runs while the reference is present
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      count <= '0;
    end else if (!en_s || !ok_s) begin
      state <= OFF;
      count <= '0;
    end else begin
      case (state)
        OFF: begin
          state <= BIAS;
          count <= '0;
        end
        BIAS: begin
          if (count == 5'(N_BIAS - 1)) begin
            state <= TAP;
            count <= '0;
          end else count <= count + 5'd1;
        end
        TAP: begin
          if (count == 5'(N_TAP - 1)) begin
            state <= READY;
            count <= '0;
          end else count <= count + 5'd1;
        end
        default: state <= READY;
      endcase
    end
  end

  assign bias_en = (state != OFF);
  assign tap_en  = (state == TAP) || (state == READY);
  assign ready   = (state == READY) && en_s && ok_s;

endmodule
