`timescale 1ns/1ps

module jontra_ctrl_tb;

  localparam real PERIOD  = 5.0;
  localparam real SETUP   = 0.25;

  // capclk rises only while clk is low, and at least 0.35 ns before the next edge
  // (the capture_margin row); each conversion takes one of 21 times in between
  function automatic real capture_time(input int index);
    return 2.65 + 0.1 * ((index * 8) % 21);
  endfunction

  logic       clk_pin = 1'b0;
  logic       rst_n;
  logic       pd;
  logic       capclk  = 1'bx;
  logic [2:0] therm   = 'x;
  logic [3:0] sar     = 'x;
  logic       clk;
  logic [5:0] code;
  logic       valid;
  logic       pd_a;
  logic       rst_force;

  int failures        = 0;
  int unknown_outputs = 0;
  int codes_checked   = 0;
  int forced_resets   = 0;

  jontra_ctrl dut (
    .clk, .rst_n, .pd, .capclk, .therm, .sar,
    .code, .valid, .pd_a, .rst_force
  );

  always #(PERIOD / 2) clk_pin = ~clk_pin;

  // Clock stop at the pin, driven by the raw pd
  assign #0.05 clk = clk_pin & ~pd;

  // Analog sequencer
  // Latch-based clock gate, open while clk is low. A passed edge starts a
  // conversion whose capclk rises at its capture time, unless a missing done is
  // planted or the safe state (pd_a or rst_force) aborts it first.
  logic gate_enable;
  always_latch if (!clk) gate_enable = ~(pd_a | rst_force);

  int   conversions = 0;
  int   drop[$];
  logic started_prev  = 1'b0;
  logic done_prev     = 1'b0;
  int   value_now     = 0;
  int   value_prev    = 0;
  int   edges_awake   = 0;

  logic [5:0] expected_code      = '0;
  logic       expected_valid     = 1'b0;
  logic       expected_rst_force = 1'b0;
  logic       expected_pd_a      = 1'b1;

  function automatic logic planted_missing(input int index);
    foreach (drop[i]) if (drop[i] == index) return 1'b1;
    return 1'b0;
  endfunction

  task automatic convert(input int index, input int value, input logic missing);
    #(capture_time(index) - SETUP);
    if (missing || pd_a || rst_force || pd || !rst_n) return;
    therm  = 3'((1 << (value >> 4)) - 1);
    sar    = 4'(value);
    #(SETUP);
    if (pd || !rst_n) return;
    capclk = 1'b1;
    done_prev = 1'b1;
    @(posedge clk_pin);
    #0.3;
    capclk = 1'b0;
    therm  = 'x;
    sar    = 'x;
  endtask

  always @(posedge clk) begin
    // Outcome of the conversion started at the previous edge
    expected_valid     = started_prev & done_prev;
    expected_rst_force = started_prev & ~done_prev;
    if (expected_valid) expected_code = 6'(value_prev);
    if (expected_rst_force) forced_resets++;

    if (rst_n) edges_awake++;
    expected_pd_a = !rst_n || (edges_awake < 2);

    started_prev = 1'b0;
    done_prev    = 1'b0;
    if (gate_enable) begin
      value_now = conversions % 64;
      fork convert(conversions, value_now, planted_missing(conversions)); join_none
      conversions++;
      // An edge that raises rst_force aborts its own conversion.
      started_prev = ~expected_rst_force;
      value_prev   = value_now;
    end

    #0.2 check("clk edge");
  end

  // Safe state from pd and rst_n
  always @(posedge pd or negedge rst_n) begin
    started_prev       = 1'b0;
    done_prev          = 1'b0;
    expected_valid     = 1'b0;
    expected_rst_force = 1'b0;
    expected_pd_a      = 1'b1;
    if (!rst_n) expected_code = '0;
    #0.1 check("safe state");
  end

  always @(negedge pd or posedge rst_n) if (rst_n && !pd) edges_awake = 0;

  // A reduction XOR stands in for $isunknown, which in Icarus 13 flags a
  // concatenation of known bits.
  task automatic check(input string where);
    if ((^{code, valid, pd_a, rst_force}) === 1'bx) begin
      unknown_outputs++;
      $display("%0t %s: unknown output code=%b valid=%b pd_a=%b rst_force=%b",
               $realtime, where, code, valid, pd_a, rst_force);
    end
    if (valid !== expected_valid || rst_force !== expected_rst_force ||
        pd_a !== expected_pd_a || code !== expected_code) begin
      failures++;
      $display("%0t %s: got code=%0d valid=%b pd_a=%b rst_force=%b, expected code=%0d valid=%b pd_a=%b rst_force=%b",
               $realtime, where, code, valid, pd_a, rst_force,
               expected_code, expected_valid, expected_pd_a, expected_rst_force);
    end
    if (valid === 1'b1) codes_checked++;
  endtask

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk_pin);
  endtask

  // Rising ramp, so a mirrored or swapped code cannot pass
  logic ramp = 1'b0;
  int   last_code = -1;
  always @(posedge clk) begin
    #0.3;
    if (ramp && valid === 1'b1) begin
      if (last_code >= 0 && code !== 6'((last_code + 1) % 64)) begin
        failures++;
        $display("%0t ramp: code %0d after %0d", $realtime, code, last_code);
      end
      last_code = code;
    end
  end

  initial begin
    // Reset with the clock running and unknown analog outputs and capture clock
    rst_n = 1'b0;
    pd    = 1'b0;
    #1 check("reset");
    wait_edges(3);
    capclk = 1'b0;
    #1.3 rst_n = 1'b1;

    // Wake-up and a rising ramp over every code
    ramp = 1'b1;
    wait_edges(70);
    ramp = 1'b0;

    // Missing done, then two in a row, then a stuck converter
    drop = '{72, 80, 81, 90, 91, 92, 93, 94, 95};
    wait_edges(40);

    // pd in the middle of a conversion, released while clk is high
    #2.0 pd = 1'b1;
    wait_edges(6);
    #0.5 pd = 1'b0;
    wait_edges(8);

    // pd while capclk is high, released while clk is low
    @(posedge capclk);
    #0.2 pd = 1'b1;
    wait_edges(3);
    #3.0 pd = 1'b0;
    wait_edges(8);

    // pd during a forced reset
    drop.push_back(conversions + 1);
    fork : wait_force
      @(posedge rst_force);
      begin
        wait_edges(10);
        failures++;
        $display("%0t no forced reset", $realtime);
      end
    join_any
    disable wait_force;
    #1.0 pd = 1'b1;
    wait_edges(2);
    pd = 1'b0;
    wait_edges(8);

    // Reset in the middle of operation
    #2.2 rst_n = 1'b0;
    #0.5 check("reset");
    wait_edges(2);
    #0.7 rst_n = 1'b1;
    wait_edges(10);

    $display("codes_checked = %0d", codes_checked);
    $display("forced_resets = %0d", forced_resets);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
