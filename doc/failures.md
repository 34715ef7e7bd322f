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

## Baseband peak short of VDD once the width was narrowed

Branching BN off A's chain and narrowing the width to about 90 ps at tt, to bring ss_hot near
130 ps, left BB at 0.94 VDD at ff_hot, where the width fell to 70 ps. A width made of lv delays
spreads about 2 to 1 from ss_hot to ff_hot, and BB's own edges set the least width that reaches
VDD. Three changes closed it: the NOR's pull-up that BN drives now sits on VDD, so the shared node
is precharged and A's fall only lifts BB; the pull-ups grew from 400 um to 560 um; and a 140 ohm
rppd resistor (180 ohm once set on the extracted core) ahead of BN's first stage adds a part of the width that the MOS corners do not
scale, which cut the spread to about 1.5 to 1.

## Power-on clear did not re-arm after a short power cycle

The timing node charged from VDD through an sg13_hv PMOS had no discharge path once VDD fell, so
it still held 0.3 to 0.4 V after 5 us off and the clear never fired on the return. The timing
capacitor now hangs from VDD and decays to ground through a long sg13_hv NMOS: a rising supply
lifts the node and a falling one drives it under ground, so every ramp fires the clear.

## Supply left ringing without decoupling

With no decoupling behind the 1 nH bond wire, the supply rang through the pulse's ring-down and the
pulse measurement refused the record at the slow corners (OUT still at 5% of its peak at the end).
The decoupling sweep keeps such points as failed rows.

## Slow power-up ramp stopped the simulator

The 1 ms ramp of the startup bench stopped at 0.5 ms with 'timestep too small' on the bond-wire
node once the wire's 1 nH was added, with a 500 ns step cap. The slow ramp now runs with a 100 ns
cap.

## Drawn edge-combiner loads three to six times the estimates

The first extraction of the drawn edge combiner gave 97 fF on A, 111 fF on BN, 164 fF on the
pull-ups' shared node and 137 fF on BB, against 25 to 30 fF estimated; the shared node's strips
run beside VDD and BB over the whole 1.1 mm of pull-up width. With those loads BB peaked at
0.96 VDD at ss_hot. Pull-ups of 700 um did not help, since their own wiring and gate load grew with
them. Doubling the shared front (so A falls faster) and lengthening the width resistor brought BB to
0.97 VDD at ss_hot on the schematic with those loads. On the whole extracted core the width came
out shorter than that estimate, and the resistor was set again from the width sweep on the
extraction.

## Operating point lost at ss_cold on the extracted core

On the extracted core the DC operating point failed at ss_cold (gmin and source stepping), and
ngspice fell back to a transient one, which the benches refuse. The idle balance of the gated rails
rests on femtoampere leakage at -20 C, and two things tipped the solve: the 45 hv switch fingers,
each extracted as its own device, and a floating node that the extraction makes of the width
resistor's body (tied to ground through 1e15 ohm). With the node tied to VSS the solve converged,
but only by chance of the matrix. The switches now have 20 um and 15 um fingers (12 in all), and two
long sg13_hv keepers (0.3 um by 10 um) hold each gated rail near its own supply in idle, which
gives the rails a DC level of their own; standby power moved from 0.085 to 0.087 uW at tt and from
5.63 to 5.75 uW at ff_hot on the schematic.

## Baseband peak short at ss with bcs passives

The first crossings run on the extracted core, with a 165 ohm width resistor and 134 pF of
decoupling, gave BB a peak of 0.963 VDD at ss, 85 C and 1.08 V with bcs passives, where the lower
resistance and capacitance shorten the width. The resistor is now 180 ohm (1.1 um), still on the
flat top of the ss_hot amplitude's curve, and the decoupling 168 pF, which gives 0.973 VDD there.
That crossing is now a fifth sign-off corner, ss_hot_bcs, so every row holds it.

## Model pulse energy short at the slow corners

The model's equal-energy rectangle of the drain current, put through the filter's Z21, gave E_P
well under the transistors' E_P at the slow corners. The first three attempts, each run through
the model bench's own decks on the extracted core:

| Attempt | Rectangle and filter | tt | ss_hot | ss_cold | ff_hot | ss_hot_bcs |
|---|---|---|---|---|---|---|
| 1 | channel current (pin current less 0.47 pF times dV(D)/dt), Z21 with the idle driver's capacitance | -22.8% | -40.0% | not run | -13.4% | not run |
| 2 | pin current at D, Z21 of the filter alone | -14.2% | -32.2% | -27.9% | -3.9% | -34.1% |
| 3 | pin current, width read at half the peak, equal charge | +30.1% | +45.3% | +42.5% | +35.6% | +46.0% |

The cause is the rectangle itself. The same currents' own spectra, put through the same Z21, give
the transistors' E_P within 1.5% at tt, ss_hot and ff_hot (attempts 1 and 2 alike), so the filter
run and the energy sum hold. The drain current has edges of 40 to 50 ps at the slow corners, and
its equal-energy rectangle is 108 to 116 ps wide there, so the rectangle's first null (8.6 to 9.2
GHz) lies at the top of the band, where the real current's spectrum has none.

The fourth attempt, which the model keeps, replaces the rectangle by a trapezoid of the pin
current. Its width at half height tau and its edge t_e, the mean of the 10 to 90% rise and fall
times, are read from the pulse run, and its height I = Q/tau keeps the pulse's charge Q, so

    S(f) = I tau sinc(pi tau f) sinc(pi t_e f) Z21(f).

The width at half height is 77 to 99 ps, so the width's first null moves above the band (10.1 to 13
GHz), and the edge's own sinc gives the roll-off at the top of the band that the real current's
rounded edges give it. The ramp is t_e itself. A linear ramp of the same 10 to 90% time would be
t_e/0.8 long, but on the same runs that gives E_P 12 to 24% low, and a height at the peak current in
place of Q/tau gives it 8 to 30% high. The figures below are from the model bench on the extracted
core, band 1 with BAND low and band 2 with BAND high. tt, ff_hot and ss_hot_bcs were run with the
cells of commit 943019a, ss_hot and ss_cold with the stronger bank gate drive of commit 2394c12.
Attempt 2's rectangle is recomputed from the same runs for comparison.

| Band | Figure | tt | ss_hot | ss_cold | ff_hot | ss_hot_bcs |
|---|---|---|---|---|---|---|
| 1 | tau, t_e (ps) | 83.0, 46.2 | 96.6, 47.8 | no operating point | 77.2, 44.2 | 89.7, 45.1 |
| 1 | E_P, model and transistors (pJ) | 1.425, 1.559 | 0.540, 0.546 | no operating point | 2.027, 2.101 | 0.507, 0.512 |
| 1 | attempt 4, trapezoid | -8.6% | -1.1% | no operating point | -3.5% | -0.9% |
| 1 | attempt 2 on the same runs | -13.1% | -31.5% | no operating point | -0.1% | -32.1% |
| 2 | tau, t_e (ps) | 84.5, 48.3 | 98.8, 48.7 | 96.8, 48.8 | 78.4, 47.3 | 92.5, 46.0 |
| 2 | E_P, model and transistors (pJ) | 1.228, 1.291 | 0.462, 0.457 | 0.541, 0.548 | 1.750, 1.773 | 0.449, 0.448 |
| 2 | attempt 4, trapezoid | -4.9% | +1.2% | -1.2% | -1.3% | +0.3% |
| 2 | attempt 2 on the same runs | -6.0% | -23.6% | -19.7% | +6.6% | -24.1% |

model_agreement and band2_model_agreement are met wherever the bench ran. At ss_cold in band 1 the
pulse run lost its DC operating point (gmin and source stepping failed, and ngspice fell back to a
transient one), which the model bench refuses, so that corner has no figure yet. The sign-off pulse
bench fails there in the same way with the cells of commit 2394c12. Outside CI, at ff, 85 C and 1.08
V the model gives -7.6% in band 1 and -4.1% in band 2, and at tt and -20 C -8.5% and -5.3%.

## Band 2 out of reach with banks at P and OUT alone

The band-2 sweep (sizing/band2.py) first switched capacitance into P and OUT only, with the drain
resonator as built. Its linear filter on the drain currents of the CI pulse runs moved the upper
-10 dB edge from 8.18 to about 7.4 GHz at tt, and the lower edge not at all (3.8 to 3.9 GHz),
because the drain resonator and the current's spectrum set it. Band 2 then lay less than 1 GHz
under band 1. The sweep was widened to a bank at D and to drain inductors of 0.55 to 0.65 nH each,
with band 1 moved up by 0 to 6%. A bank at D fits because the kit's sg13_lv switch is better than
the plan's estimate: 866 ohm um on and 0.66 fF/um open at ss_hot (0.58 ps), so a switch whose open
residual is 0.3 of its bank still has a Q of about 40 at 5 GHz. The set drawn has 0.6 nH inductors
at D, band 1 raised 4%, 0.6 pF at D and 0.45 pF at P.

## Band 2 under 0.75 Vpp at ss_hot on the first set

The first set from the sweep (0.8 pF at D, 0.55 pF at P) read 0.80 Vpp at ss_hot in the linear
filter and gave 0.737 Vpp in the pulse bench on the extracted core, with band 2 at 3.57 to 7.25
GHz at tt. The linear filter drives the banks with the current of the band-1 filter, and the drain
current falls when the drain's impedance changes, so it reads band 2 about 7% high. The set drawn
has smaller banks (0.6 and 0.45 pF), 0.83 Vpp in the linear filter, and gave 0.779 Vpp at ss_hot
with band 2 at 3.61 to 7.50 GHz at tt, 1.3 GHz under band 1's upper edge.

## Bank plates without a DC path at ss_cold

With each open plate held only by its follower, the pulse bench's operating point failed at ss_cold
(gmin and source stepping), first in band 2 and, once the switch-gate inverter was widened, in band
1 too. At -20 C the follower and the open switch carry femtoamperes, so the plate had no DC level
of its own. With the plates tied to an ideal 0.5 V source the solve converged, which placed the
fault there. An sg13_hv diode (0.15 um by 2 um) from each plate to VSS now stands against the
follower. It holds the plate at 0.44 to 0.66 V over the corners and carries about 20 pA at ss_cold
and 11 nA at tt with the drain bank's switch.

## Planted output-capacitor slip caught no more

With the drain inductors at 0.6 nH and band 1 at 0.95 Vpp at ss_hot, the planted slip of the last
shunt capacitor (ten times its area) left 0.737 Vpp at ss_hot, so pulse_vpp no longer failed under
it. The planted circuit fault is now a slipped decimal point in the series inductor toward the load
(10.9 nH for 1090 pH), which gave 0.345 Vpp at tt and moves the model's E_P as well.

## Gated rails left over their supplies after each pulse

When the switches opened after a pulse, the channel charge and gate feedthrough of the sg13_hv
headers and footers left VDDV at 1.31 V at tt and up to 1.47 V at ff_hot (VDD 1.32 V), and VSSV at
-0.07 V and down to -0.11 V. The 0.3 um by 10 um keepers took microseconds to return them, so the
PMOS source-bulk junctions of the gated stages stayed forward-biased by 0.13 V. The keepers are now
short: seven 0.3 um fingers of 0.4 um (drawn as single-finger units between the header lanes) for
VDDV and a 1 um by 0.45 um NMOS for VSSV. From 10 ns after EN falls, VDDV and VSSV stay within 14 mV
and 8 mV of their supplies at every corner on the extraction. Idle power rose by 0.01 nW at tt and
by 0.02 uW at ff_hot, because the gated stages now leak from full rails.

## MOS decoupling that did nothing at the pulse's frequencies

The first decoupling site put each sg13_hv MOS capacitor in the netlist as one instance of 170
fingers (w=1700u ng=170). VDD then dipped 147 mV at tt instead of 75 mV, and the cell's impedance
showed 181 pF at 100 MHz but only 92 pF at 1 GHz. The kit's hv NMOS model adds a fixed gate
resistance of 35 ohm to every instance (rgo), however many fingers it has, so each site's MOS sat
behind 35 ohm. Magic extracts each drawn finger as its own device, each with its own 35 ohm, so the
extraction would have behaved far better than the schematic. Each site is now one finger size with
m (kit devices only), which gives the schematic the same gate resistance as the extraction. The
channel's own resistance, which the quasi-static model leaves out, is added in the decoupling sweep.

## Extracted decoupling that doubled every macro run

Drawn as four rows of 31 fingers of 17.75 um a site, gon_fcap extracted to 992 hv MOS devices, and
one pulse run of the macro at tt took 84 s against 35 s without them. The fingers are now 35.5 um
long in two rows a site, with a ptap on both sides of each row for latch-up, so the cell extracts to
496 devices with the same gate area. The longer fingers raise the model's gate resistance from about
0.4 to 1.0 ohm a site, and vpp at tt fell from 1.641 to 1.628 V (gon_fcap's own configuration,
schematic core).

## Band 1 lowered by the drawn banks

The drawn bank plates carry 108 fF (at D) and 66 fF (at P) to VSS from their Metal5 and straps, which
raise the open residual of each bank in band 1. The upper -10 dB edge of band 1 at tt fell from 8.73
to 8.51 GHz and its amplitude by about 1%, with every row still met. The fixed capacitors were not
retuned.

## Operating point and step lost on the drawn passives

The first whole run with all three cells extracted failed two rows. The model bench's standby run
at ss_cold in band 2 lost its operating point with CK high (gmin and source stepping both failed)
and fell back to a transient, which the bench refuses. With gon_bsw's capacitance-only extraction in
place of its RC extraction, whose straps are milliohm resistors, the same run converged, so the
macro's configuration takes gon_bsw's capacitance alone and gon_bsw's own configuration keeps the RC
extraction for the bank's row. The strap resistance is 0.29 ohm at D and 0.39 ohm at P against
2.2 and 3.8 ohm of switch at ss_hot. The d_cosim run stopped on a too-small step at 185 ns with a
20 ps step limit, with and without the decoupling's MOS devices; with a 10 ps limit it ran through,
with no slot error.

## No pulse after a 1 ns CK low at ss_hot

The datasheet allowed a CK low of 1 ns, and the train bench's lows are 9 ns and 50 ns, so no run
had a short low after a long high. After a 9 ns high, gon_pgctl's delayed and inverted CK (three
inverters of 0.5 um length) is low, and CK's fall has to run through the chain and raise it before
the next rise can form a set pulse. At ss_hot and ss_hot_bcs in both bands a rise 1 ns after the
fall made no pulse. In `signoff sim signoff/gonatra.toml lowtime` runs on the extracted gon_core,
gon_fcap and gon_bsw (gon_ind as schematic) at ss_hot and ss_hot_bcs with
lows of 1.2 to 1.5 ns every edge made its pulse, with the wake-up falling from 1.69 ns at 1.2 ns
to 1.44 ns at 1.5 ns (band 2, ss_hot, the latest). The circuit is unchanged; the least CK low time
is now 1.5 ns in the datasheet, the README and gon_macro, and the lowtime bench holds it at every
corner in both bands.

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
