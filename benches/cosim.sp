Gonatra modulation logic in Icarus driving the macro with one OOK byte
.include $ROOT/benches/macro_idle.spice

* clock and reset
VCLK clock 0 PULSE(0 {vdd} 2.5n 50p 50p 2.45n 5n)
VRST reset 0 PWL(0 0 11n 0 11.1n {vdd})
ASAMPLE [clock reset] [clk rst_n] sampler
.model sampler adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* modulation logic
* an output delay above the 10 ps step limit keeps d_cosim from cutting back an accepted step,
* which Icarus can not undo
AMOD [clk rst_n] [ck_pulse symbol_start band_sel] modulator
.model modulator d_cosim simulation="ivlng" sim_args=["gon_mod_cosim.vvp"] delay=100p

* ck_pulse drives cksrc, and RCK feeds CK as in the other benches
ADRIVE [ck_pulse symbol_start band_sel] [cksrc start bandsrc] driver
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* band select through a source impedance to the macro's BAND pin
RBAND bandsrc band 100

.control
set num_threads=1
shell iverilog -g2012 -Wall -Wno-timescale -o gon_mod_cosim.vvp -s gon_mod_cosim $ROOT/tb/cosim/gon_mod_cosim.sv $ROOT/rtl/gon_mod.sv
if $shellstatus > 0
  echo "iverilog failed with status $shellstatus"
  quit 1
end

* libvvp runs once in a process, and a separate op would use it up before the transient,
* so the transient's own operating point from the idle nodesets stands in for the op
* with a 20 ps step limit the drawn macro stopped on a too-small step at 185 ns
tran 2p 200n 0 10p
set wr_singlescale
set wr_vecnames
wrdata cosim.dat v(ck) v(out) v(start) v(band)
.endc
.end
