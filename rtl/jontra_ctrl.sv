`timescale 1ns/1ps

// Conversion control of the converter. The thermometer and the SAR decisions
// are captured on the rising edge of capclk, and the next clk edge loads
// code = 16 * bin + fine and raises valid. We keep our own record of whether
// the analog clock gate let the last clk edge start a conversion, and one that
// ends without a capclk edge raises rst_force for one period. The pd pin sets
// pd_a at once, and its release reaches pd_a through two flip-flops.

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
  logic [2:0] therm_q;
  logic [3:0] sar_q;
  logic       done_toggle;
  logic       done_seen_toggle;
  logic       done_seen;
  logic       started;
  logic       missing_done;
  logic [1:0] bin;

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

  // Capture on capclk
  always_ff @(posedge capclk or negedge rst_n) begin
    if (!rst_n) begin
      therm_q     <= '0;
      sar_q       <= '0;
      done_toggle <= 1'b0;
    end else begin
      therm_q     <= therm;
      sar_q       <= sar;
      done_toggle <= ~done_toggle;
    end
  end

  // done_toggle, therm_q and sar_q are sampled by clk without a synchroniser.
  // The capclk edge comes at least 0.5 ns before the next clk edge, which
  // covers clock-to-output, the compare and the set-up time of the clk flops.
  assign done_seen = done_toggle ^ done_seen_toggle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) done_seen_toggle <= 1'b0;
    else        done_seen_toggle <= done_toggle;
  end

  // Conversion record
  // The analog gate passes a clk edge when pd_a and rst_force were both low
  // before it. An edge that also raises rst_force starts a conversion that
  // is aborted at once, so it is not counted, which keeps the forced reset
  // to one period and masks the check in the tracking period after it.
  assign missing_done = started & ~done_seen;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      started   <= 1'b0;
      rst_force <= 1'b0;
      valid     <= 1'b0;
    end else begin
      started   <= ~(pd_a | rst_force | missing_done);
      rst_force <= missing_done;
      valid     <= started & done_seen;
    end
  end

  // Encoder
  assign bin = 2'(therm_q[2]) + 2'(therm_q[1]) + 2'(therm_q[0]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                     code <= '0;
    else if (started && done_seen)  code <= {bin, sar_q};
  end

endmodule
