`timescale 1ns/1ps

module gon_mod_reset_tb #(
  parameter int SLOT_CLOCKS = 2,
  parameter int SETTLE_CLOCKS = 200
);

  localparam int SYMBOL_CLOCKS = 2 * SLOT_CLOCKS;
  localparam real CLOCK_NS = 5.0;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic mode = 1'bx;
  logic bit_in = 1'bx;
  logic bit_valid = 1'bx;
  logic band_in = 1'bx;
  logic bit_ready;
  logic ck_pulse;
  logic band_sel;

  int unknown_outputs = 0;
  int checks = 0;

  // the gate netlist has no parameters, so both views run the default SLOT_CLOCKS and SETTLE_CLOCKS
  gon_mod dut (
    .clk(clk),
    .rst_n(rst_n),
    .mode(mode),
    .bit_in(bit_in),
    .bit_valid(bit_valid),
    .band_in(band_in),
    .bit_ready(bit_ready),
    .ck_pulse(ck_pulse),
    .band_sel(band_sel)
  );

  always #(CLOCK_NS / 2) clk = !clk;

  task automatic check(input string where);
    int found;

    found = $isunknown(bit_ready) + $isunknown(ck_pulse) + $isunknown(band_sel);
    checks++;
    unknown_outputs += found;
    if (found != 0)
      $display("%s: bit_ready %b, ck_pulse %b, band_sel %b", where, bit_ready, ck_pulse, band_sel);
  endtask

  initial begin
    // every input unknown over two clock edges
    repeat (2) @(negedge clk);
    $display("before reset: bit_ready %b, ck_pulse %b, band_sel %b", bit_ready, ck_pulse, band_sel);

    rst_n = 1'b0;
    #1 check("reset asserted, inputs unknown");
    repeat (2) @(negedge clk);
    check("reset over two clock edges, inputs unknown");

    mode = 1'b0;
    bit_in = 1'b0;
    bit_valid = 1'b0;
    band_in = 1'b1;
    repeat (2) @(negedge clk);
    check("reset, inputs idle");

    rst_n = 1'b1;
    #1 check("reset released, inputs idle");
    @(negedge clk);
    check("one clock after release");
    repeat (3) begin
      @(negedge clk);
      check("idle clocks after release");
    end

    // band_sel moves to band_in after the release, so the bit waits out the settling count
    repeat (SETTLE_CLOCKS) begin
      @(negedge clk);
      check("settling clocks after release");
    end

    // one ppm one, then idle
    mode = 1'b1;
    bit_in = 1'b1;
    bit_valid = 1'b1;
    @(negedge clk);
    check("bit taken");
    bit_valid = 1'b0;
    repeat (2 * SYMBOL_CLOCKS) begin
      @(negedge clk);
      check("clocks of the symbol and after it");
    end

    $display("checks: %0d, each of three outputs", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
