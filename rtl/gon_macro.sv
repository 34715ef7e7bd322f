`timescale 1ns/1ps

module gon_macro #(
  parameter real WAKE_NS = 1.0,
  parameter real WIDTH_NS = 0.5,
  parameter real MIN_HIGH_NS = 1.0,
  parameter real MIN_LOW_NS = 1.5,
  parameter real MIN_PERIOD_NS = 10.0,
  parameter real SETTLE_NS = 1000.0
) (
  input  logic ck,
  input  logic band,
  output logic pulse,
  output int   pulse_count,
  output int   error_count
);

  realtime last_rise;
  realtime last_fall;
  logic    level;
  bit      rose;
  bit      fell;
  realtime last_band;
  bit      band_moved;

  event timing_error;

  initial begin
    pulse = 1'b0;
    pulse_count = 0;
    error_count = 0;
    level = 1'bx;
    rose = 1'b0;
    fell = 1'b0;
    band_moved = 1'b0;
  end

  task automatic flag(input string reason);
    error_count++;
    $display("gon_macro: %s at %0.3f ns", reason, $realtime);
    -> timing_error;
  endtask

  // a move out of an unknown level counts as well, because the banks may have stood either way
  always @(band)
    if (!$isunknown(band)) begin
      last_band = $realtime;
      band_moved = 1'b1;
    end

  // ck is unknown until its register is reset, so only a loss of level after that is flagged
  always @(ck) begin
    if (ck === 1'b1 && level !== 1'b1) begin
      if (rose && $realtime - last_rise < MIN_PERIOD_NS)
        flag($sformatf("CK period of %0.3f ns", $realtime - last_rise));
      if (fell && $realtime - last_fall < MIN_LOW_NS)
        flag($sformatf("CK low for %0.3f ns", $realtime - last_fall));
      if (level === 1'b0 && $isunknown(band))
        flag("BAND unknown at a CK edge");
      else if (band_moved && $realtime - last_band < SETTLE_NS)
        flag($sformatf("CK %0.3f ns after a BAND change", $realtime - last_band));
      last_rise = $realtime;
      rose = 1'b1;
      pulse_count++;
      pulse <= #(WAKE_NS) 1'b1;
      pulse <= #(WAKE_NS + WIDTH_NS) 1'b0;
    end else if (ck === 1'b0 && level === 1'b1) begin
      if ($realtime - last_rise < MIN_HIGH_NS)
        flag($sformatf("CK high for %0.3f ns", $realtime - last_rise));
      last_fall = $realtime;
      fell = 1'b1;
    end else if ($isunknown(ck) && (rose || level === 1'b0)) begin
      flag("CK unknown");
    end
    level = ck;
  end

endmodule
