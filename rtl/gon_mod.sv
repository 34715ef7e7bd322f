// `bit` is a keyword of SystemVerilog, so the data input is bit_in
module gon_mod #(
  // a slot of SLOT_CLOCKS clocks must last at least 10 ns, the macro's least CK period;
  // two clocks is the least, so that back-to-back pulses keep a low clock between them
  parameter int SLOT_CLOCKS = 2,
  // the macro's band needs 1 us to settle after BAND moves, 200 clocks at 200 MHz
  parameter int SETTLE_CLOCKS = 200
) (
  input  logic clk,
  input  logic rst_n,
  input  logic mode,
  input  logic bit_in,
  input  logic bit_valid,
  input  logic band_in,
  output logic bit_ready,
  output logic ck_pulse,
  output logic band_sel
);

  localparam int SYMBOL_CLOCKS = 2 * SLOT_CLOCKS;
  localparam int PHASE_BITS = $clog2(SYMBOL_CLOCKS);
  localparam logic [PHASE_BITS-1:0] LAST_PHASE = PHASE_BITS'(SYMBOL_CLOCKS - 1);
  localparam logic [PHASE_BITS-1:0] LATE_PHASE = PHASE_BITS'(SLOT_CLOCKS);
  localparam int HOLD_BITS = $clog2(SLOT_CLOCKS + 1);
  localparam int SETTLE_BITS = $clog2(SETTLE_CLOCKS + 1);

  logic                   busy;
  logic [PHASE_BITS-1:0]  phase;
  logic                   symbol_bit;
  logic                   symbol_ppm;
  logic                   accept;
  logic [HOLD_BITS-1:0]   hold;
  logic [SETTLE_BITS-1:0] settle;

  // ook sends in the early slot on a one; ppm sends early on a zero, late on a one
  function automatic logic fires(input logic data, input logic ppm, input logic [PHASE_BITS-1:0] at);
    if (ppm)
      return at == (data ? LATE_PHASE : '0);
    else
      return data && at == '0;
  endfunction

  assign bit_ready = hold == '0 && settle == '0 && (!busy || phase == LAST_PHASE);
  assign accept = bit_valid && bit_ready;

  // no bit is taken for SLOT_CLOCKS edges after reset, so the first pulse keeps a whole slot
  // from a pulse that the reset cut short
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      hold <= HOLD_BITS'(SLOT_CLOCKS);
    else if (hold != '0)
      hold <= hold - 1'b1;
  end

  // rst_n must not fall within 2 ns after a pulse starts, or CK is high under 1 ns and band_sel
  // moves while the macro still makes that pulse
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      phase <= '0;
      symbol_bit <= 1'b0;
      symbol_ppm <= 1'b0;
      ck_pulse <= 1'b0;
    end else if (accept) begin
      busy <= 1'b1;
      phase <= '0;
      symbol_bit <= bit_in;
      symbol_ppm <= mode;
      ck_pulse <= fires(bit_in, mode, '0);
    end else if (busy && phase != LAST_PHASE) begin
      phase <= phase + 1'b1;
      ck_pulse <= fires(symbol_bit, symbol_ppm, phase + 1'b1);
    end else begin
      busy <= 1'b0;
      phase <= '0;
      ck_pulse <= 1'b0;
    end
  end

  // the band follows band_in only between frames, so it never moves under a pulse, and each move
  // holds bit_ready low for SETTLE_CLOCKS edges. rst_n clears band_sel and the count together, so
  // bit_valid must stay low for SETTLE_CLOCKS clocks after the release of a reset unless band_sel
  // was 0 and settled when rst_n fell.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_sel <= 1'b0;
      settle <= '0;
    end else if (!busy && !bit_valid && band_in != band_sel) begin
      band_sel <= band_in;
      settle <= SETTLE_BITS'(SETTLE_CLOCKS);
    end else if (settle != '0) begin
      settle <= settle - 1'b1;
    end
  end

endmodule
