`timescale 1ps/1ps

// d_cosim maps its node lists onto one input and one output vector, msb first
module gon_mod_cosim #(
  parameter logic [7:0] BYTE = 8'b1011_0010
) (
  input  logic [1:0] drive,
  output logic [2:0] sense
);

  logic       clk;
  logic       rst_n;
  logic       bit_ready;
  logic       ck_pulse;
  logic       band_sel;
  logic       symbol_start;
  logic [3:0] sent;

  assign {clk, rst_n} = drive;
  assign sense = {ck_pulse, symbol_start, band_sel};

  // ook byte, msb first, then idle
  wire bit_valid = sent < 4'd8;
  wire bit_in = BYTE[3'd7 - sent[2:0]];
  wire accept = bit_valid && bit_ready;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sent <= '0;
      symbol_start <= 1'b0;
    end else begin
      sent <= sent + 4'(accept);
      symbol_start <= accept;
    end
  end

  gon_mod dut (
    .clk(clk),
    .rst_n(rst_n),
    .mode(1'b0),
    .bit_in(bit_in),
    .bit_valid(bit_valid),
    .band_in(1'b0),
    .bit_ready(bit_ready),
    .ck_pulse(ck_pulse),
    .band_sel(band_sel)
  );

endmodule
