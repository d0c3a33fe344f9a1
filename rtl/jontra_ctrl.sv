`timescale 1ns/1ps

// Conversion control of the converter. At each clk edge the flip-flops read
// capclk, therm and sar as levels: the sequencer's capture clock and the decision
// latches under it hold from the capture until after the next clk_g edge (pins
// prints how long). A high capclk puts out code = 16 * bin + fine and raises
// valid. We keep our own record of whether the analog clock gate let the last
// clk edge start a conversion, and one that ends without capclk raises
// rst_force for one period. The pd pin sets pd_a at once, and its release
// reaches pd_a through two flip-flops.

module jontra_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       capclk,
  input  logic [2:0] therm,
  input  logic [3:0] sar,
  output logic [5:0] code,
  output logic       valid,
  output logic       pd_a,
  output logic       rst_force
);

  logic       clear_n;
  logic       pd_meta;
  logic       gate_open;
  logic       started;
  logic       missing_done;
  logic [1:0] bin;
  logic [5:0] fresh;
  logic [5:0] held;
  logic       loaded;

  // Reset and power-down share one asynchronous clear. The clock is stopped
  // while pd is high, so the clk-domain state must be cleared without it.
  assign clear_n = rst_n & ~pd;

  // Power-down synchroniser
  // Logic reset also holds pd_a high, so the analog blocks stay in their safe
  // state until our conversion record is running, and reset release wakes the
  // converter through the same two flip-flops as a pd release.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      pd_meta <= 1'b1;
      pd_a    <= 1'b1;
    end else begin
      pd_meta <= 1'b0;
      pd_a    <= pd_meta;
    end
  end

  // Conversion record
  // The analog gate passes a clk edge when pd_a and rst_force were both low
  // before it. An edge that also raises rst_force starts a conversion that
  // is aborted at once, so it is not counted, which keeps the forced reset
  // to one period and masks the check in the tracking period after it.
  // started is taken from flip-flops, so that capclk meets one gate.
  assign started      = gate_open & ~rst_force;
  assign missing_done = started & ~capclk;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      gate_open <= 1'b0;
      rst_force <= 1'b0;
      valid     <= 1'b0;
    end else begin
      gate_open <= ~(pd_a | rst_force);
      rst_force <= missing_done;
      valid     <= started & capclk;
    end
  end

  // Encoder
  // capclk meets no multiplexer ahead of a flip-flop, so the code register
  // loads at every edge and a multiplexer after it keeps the last captured code
  // when the edge captured none; code is that multiplexer's output. loaded,
  // unlike valid, is kept through power-down, and code with it.
  assign bin = 2'(therm[2]) + 2'(therm[1]) + 2'(therm[0]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fresh  <= '0;
      held   <= '0;
      loaded <= 1'b0;
    end else begin
      fresh  <= {bin, sar};
      held   <= code;
      loaded <= started & capclk;
    end
  end

  assign code = loaded ? fresh : held;

endmodule
