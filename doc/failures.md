# Design failures

Each entry gives what failed, its cause and its fix, in the order they were met.

## Edge detector made a level, not a pulse

The set input of the control latch followed CK for as long as CK was high, and GO rose 0.8 ns after
CK. The delayed copy of CK went through four inverters, so it was not inverted and the AND of CK and
its copy was CK itself, late. The delay now has three inverters, and the enable NOR takes the edge
term directly (series NMOS on CK and its delayed complement), which brings EN to 0.11 ns after CK at
tt.

## Baseband pulse lost in the taper

With the plan's NOR followed by a four-stage taper at a fanout of about 3, the 80 ps NOR pulse never
reached BB: the second stage peaked at 0.37 V. The kit's sg13_lv FO4 delay is 70 ps at tt, so a pulse
of one FO4 does not survive a stage of that fanout. A taper skewed for fast leading edges did carry
the pulse, but widened it from 89 ps to 232 ps, which puts the sinc null of the drain current inside
the band. The edge combiner was changed so that only steps are tapered: A and BN are each driven up
to the size of one full-rail NOR, whose series PMOS pair and NMOS pull-down drive the driver gate.

## Baseband pulse below VDD at the slow corners

With a 150 um series PMOS pair, BB peaked at 0.85 V (0.79 VDD) at ss_cold and E_P fell to 0.12 pJ
once the 550 fF cascoded driver gate replaced the first estimate of 400 fF. The pair is now 400 um
each, with A and BN tapered to match, and BB peaks at 1.01 VDD or more at every corner.

## Baseband sigma at the limit

The first edge combiner with 1.2 um, 0.14 um front stages in the BN path gave 5.04 ps of width sigma
over 30 samples. The kit's mismatch model draws 2 nm of length per device whatever its width, so
the front stages were made 3.6 um wide and 0.16 um long, and the first A stage and the last delay
stage were doubled; sigma is now 3.9 ps.

## Power-on clear never released after a fast ramp

With a 20 um long pull-up on the timing capacitor, the power-on clear still held GO reset 2 us after
a 1 us supply ramp, so the first CK edge made no pulse. The pull-up is now 2 um long, which releases
0.2 us after the ramp at tt and 0.7 us after it at ss_cold.

## Drain over the sg13_lv ratings

A single driver transistor on D rang to 2.60 V at ff_hot while giving only 0.33 pJ at ss_hot, and a
filter impedance low enough to hold the ratings would need about 20 pH at D. An sg13_hv cascode gives
only about 46 uA/um with its gate at 1.2 V. The driver is now an sg13_lv switch under an sg13_lv
cascode whose gate is on VDD, so neither device sees more than 1.71 V drain to source or 1.34 V
drain to gate at ff_hot.

## Netlist and deck slips

- A comment after a device on the same line started with `*`, which ngspice does not take as a
  comment. Inline comments use `;`.
- `.meas` in the netlist with `val={vdd/2}` does not give a vector to the control block, and a `let`
  vector made after one analysis is not visible after the next. The decks measure in the control
  block from `.csparam` values and carry operating-point figures across analyses in `set` variables.
- ngspice does not know `pi` inside a subcircuit parameter expression, so the inductor model writes
  the number.
- A sizing measure placed exactly at the stop time was rejected as out of interval; it now sits 1 ps
  earlier.
