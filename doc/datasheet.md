# Gonatra IR-UWB pulse generator

Gonatra is a power-gated impulse-radio UWB pulse-generator hard macro for IHP SG13G2 at 1.2 V. Each
rising edge of CK makes one pulse of about 1 ns into a 0.2 pF pad and a 50 ohm antenna, in the
3.1 to 10.6 GHz band. The static input BAND selects one of two bands. Band 2 keeps the lower edge of
band 1 and brings the upper edge down to about 7.5 GHz at tt. Between pulses the logic that shapes the pulse sits on rails gated by sg13_hv switches, so
the macro draws well under a microwatt at typical. The modulation logic gon_mod turns a bit stream
into CK edges for on-off keying (OOK) or two-slot pulse-position modulation (PPM), and drives BAND.

A baseband pulse of about 100 ps turns on a cascoded class-C sg13_lv NMOS driver, whose drain current
excites a third-order Bessel-Thomson band-pass filter in modified ladder form. The filter's first
resonator biases the drain at VDD, and its last shunt capacitor absorbs the pad. For the second band,
two switched capacitor banks lower the filter's first two resonators.

![gon_core layout](gon_core_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| CK | input | one pulse for each rising edge |
| BAND | input | static CMOS band select: 0 for band 1, 1 for band 2 |
| OUT | output | to the pad (0.2 pF) and the 50 ohm antenna; DC at 0 V |
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| CK high time | at least 1 ns |
| CK low time | at least 1.5 ns; a 1 ns low after a long high makes no pulse at ss_hot |
| CK period (rising edge to rising edge) | at least 10 ns, so a PRF of up to 100 MHz |
| First CK edge after power-up | at least 2 us after VDD has reached 95% of its value |
| BAND | static, at VSS or VDD; settles 1 us after a change |
| First CK edge after BAND moves | at least 1 us after the change |
| Load | 0.2 pF pad and 50 ohm |
| Supply feed | the figures below hold with 1 ohm and 1 nH between the supply and VDD |
| CK and BAND sources, as simulated | 100 ohm; CK with 100 ps edges |

A CK that stays high or low for any time makes nothing more than the one pulse of its rising edge.
The least low time is set by gon_pgctl's edge detector, which forms its set pulse from CK and CK
delayed and inverted by three long-channel inverters: after a long high, CK's fall has to run
through them before the next rise can set the latch. The lowtime bench runs a rising edge 1.5 ns
after CK falls from a 9 ns high, at every corner in both bands, and the same edge after a 1 ns low,
which lies outside these conditions and gates nothing. At ss_hot and ss_hot_bcs that 1 ns low makes
no pulse in either band: OUT holds 23 to 25 uVpp in the edge's window, which the generated results
below round to 0.00, and they give both cases from the run that they name.
The power-on clear holds the control latch cleared and the switches open while VDD ramps, for
ramps of 1 us and 1 ms and after a power cycle of 1 us down, 5 us off and 1 us up, as run at tt and
ss_cold (the power cycle at ff_hot too). There is no trim, and every figure is untrimmed.

## Operation

The rising edge of CK sets the control latch, which closes the switches (EN rises). The gated rails
VDDV and VSSV recover from their idle drift while the edge runs down the delay line, and CKD rises
once both rails are within 5% of their supplies. The edge combiner turns the CKD edge into the
baseband pulse BB, which drives the driver, and the filter rings out one pulse at OUT. The edge then
reaches the end of the delay line, which clears the latch and, once its falling edge is home, opens
the switches again. The whole sequence is over 2.5 ns after the CK edge at typical.

![Wake-up timing at tt](datasheet_wakeup.png)

## Bands

gon_bsw holds two cap_cmim banks, each in series with an sg13_lv NMOS switch to VSS. The 0.6 pF bank
hangs from the driver's drain D on a 387 um switch, and the 0.45 pF bank from the filter's shunt node
P on a 226 um switch. BAND drives two always-on inverters, and the second drives both switch gates,
so BAND high closes the switches and adds the banks to the first two resonators (band 2). With BAND
low the switches are open, and D and P each see only the bank's open residual, the bank in series
with its switch's drain capacitance. The fixed capacitor at each node is smaller by that residual
(0.3 of the bank at D and 0.25 at P), so band 1 keeps its tuning. The bank sizes and the filter's
0.6 nH drain inductors come from the band-2 sweep (`make band2-sweep`, table
`sizing/tables/band2.csv`), run on the drain currents of pulse runs.

An open bank's plate, the node between the capacitor and its switch, has no DC path of its own,
and the ring at D and P would pull it below VSS into the switch's drain junction. In band 1 each
plate is biased by an sg13_hv source follower from VDD, which BAND high turns off, against a long
sg13_hv diode to VSS. The generated results give each plate's bias in band 1, its lowest voltage,
and the bank switches' drain-source and drain-gate voltages, which are held to the design's own
limits of 2.0 V and 1.65 V. These limits lie above the kit's sg13_lv safe-operating limit (VDS_MAX
of 1.6 V), which the driver's cascode exceeds at ff_hot.

Band 2 is not a band of its own below band 1. At tt both spectra peak near 5.3 GHz and lie on each
other below 6 GHz, the lower -10 dB edge moves by about 0.15 GHz and the upper edge by about
1.2 GHz. Band 2 serves a receiver, or a region, whose band ends near 7.5 GHz, and it moves no energy
below band 1's lower edge. A band lower than that is out of reach of this baseband pulse, because
the energy that the filter can take from the drain current falls with the capacitance at D.

Both bands are held to the same rows at every corner: the -10 dB band inside 3.1 to 10.6 GHz and at
least 2 GHz wide, at least 0.7 Vpp and 0.3 pJ, and wake-up within 2 ns. In addition, the upper
-10 dB edge of band 2 must lie at or below 7.8 GHz at tt (band2_separation), which keeps it at
least 1 GHz under that of band 1, and the generated block gives the gap. Band 2 needs the bank at
D, because in the band-2 sweep banks at P and OUT alone moved only the upper edge (to about
7.4 GHz) and left the lower edge where it was.

## Change of band

After BAND falls, the followers charge the open plates back to their bias. BAND settles within
1 us in either direction, so the first CK edge must come at least 1 us after BAND moves. The
bandchange bench runs the first pulse exactly 1 us after BAND moves, at tt and ss_cold, into each
band (rows band_change_vpp and band2_change_vpp). BAND must not move while a pulse is being made.

## Power gating and standby

The delay line and the first stage of the edge combiner (its NMOS on VSSV) take the gated rails.
The control, the rest of the edge combiner, the driver and gon_bsw's inverters and followers stay
on VDD and VSS. The gated rails must be back within 50 mV of their supplies from 10 ns after EN
falls (rows vddv_release and vssv_release of the standby bench).

The gating as built saves no power. The keepers that return the gated rails after each pulse also
hold them at the supplies in idle, and the stages that leak most sit on the full rails, so P0Hz at
ff_hot is the same with VDDV and VSSV tied to VDD and VSS (7.3443 against 7.3440 uW, and 0.108 uW
at tt both ways). These figures are from the idle operating point of the standby deck on the
extracted core before the passives were drawn, as recorded in the design review ("Review of the
second band and the standby power as built"). Gating of the edge combiner, the driver and the banks that cuts P0Hz at
ff_hot to 1.5 uW is planned and listed in `signoff/pending`.

P0Hz by block comes from `make idle-blocks` (benches/idle_blocks.sp), an operating point of the
schematic core with an ammeter on each block's supply, in band 1. Current drawn through a gated rail
is counted against the stage that draws it. The banks are not in that deck, and the whole macro's
figures, banks included, are in the generated results. In band 1 the macro's standby power there is
0.117 uW at tt and 7.34 uW at ff_hot (extracted core) against the schematic core's 0.087 and 5.78 uW,
so the open switches' leakage and the plates' followers and diodes take about 0.03 uW at tt and
1.6 uW at ff_hot. That is more than the 0.02 uW at tt that the banks were planned to add.

| Block | Gated | P0Hz at tt (uW) | P0Hz at ff_hot (uW) |
|---|---|---|---|
| Edge combiner, gon_ecomb | first stage only | 0.064 | 4.21 |
| Driver, gon_cdrv | no | 0.018 | 1.26 |
| Control, gon_pgctl | no | 0.005 | 0.25 |
| Switches and keepers, gon_psw | the switches themselves | under 0.001 | under 0.001 |
| Delay line, gon_dline | yes | 0.001 | 0.06 |
| Core, schematic | | 0.087 | 5.78 |

## Supply at the pin

Each pulse draws its charge from the decoupling beside the driver, which the 1 ohm and 1 nH feed
then recharges. The pulse bench prints the dip of VDD at the macro's pin below its DC level and the
ring above it, in each band, and the generated results give both at every corner. No row judges
them.

## Results

The figures come from one sign-off run, named in the generated block below. The transistor
benches simulate the drawn core's extraction with the filter and the banks as schematic, as the
block says. The model's figures come from its own block runs in the same sign-off run, at each
corner and in each band. ss_hot_bcs is ss at 85 C and 1.08 V with bcs passives.

<!-- results: generated by gonatra/datasheet.py (make datasheet) from a sign-off run -->

From .ci/run (make test) on a fresh clone at 34b5ef5. In the transistor benches gon_core, gon_bsw and gon_fcap are simulated as the C-only extraction of the drawn layout, and gon_ind as schematic with estimated wire loads. The rows marked printed are figures that the pulse bench prints and no row judges.

At tt the upper -10 dB edge of band 2 lies 1.03 GHz under that of band 1.

Transistors, band 1 (BAND low):

| Figure | tt | ss_hot | ss_cold | ff_hot | ss_hot_bcs |
|---|---|---|---|---|---|
| Pulses for four CK rising edges | 4 | 4 | 4 | 4 | 4 |
| Amplitude (Vpp) | 1.62 | 0.93 | 1.02 | 1.93 | 0.94 |
| Least amplitude over the train's pulses (Vpp) | 1.61 | 0.92 | 1.00 | 1.92 | 0.92 |
| Pulse energy E_P (pJ) | 1.55 | 0.55 | 0.65 | 2.11 | 0.52 |
| Least E_P over the train's pulses (pJ) | 1.55 | 0.55 | 0.65 | 2.12 | 0.52 |
| Lower -10 dB edge (GHz) | 3.70 | 3.47 | 3.49 | 3.91 | 3.84 |
| Upper -10 dB edge (GHz) | 8.51 | 7.92 | 7.98 | 8.88 | 8.50 |
| -10 dB bandwidth (GHz) | 4.80 | 4.45 | 4.49 | 4.98 | 4.67 |
| Wake-up, CK to OUT peak (ns) | 0.86 | 1.26 | 1.26 | 0.67 | 1.25 |
| Rail margin at CKD (ps) | 217 | 723 | 709 | 130 | 376 |
| Baseband peak (share of VDD) | 0.998 | 0.989 | 1.010 | 0.991 | 0.975 |
| Driver Vds, highest (V) | 1.57 | 1.15 | 1.27 | 1.72 | 1.19 |
| Driver Vdg, highest (V) | 1.13 | 1.02 | 1.04 | 1.37 | 1.02 |
| Bank switch Vds, highest (V) | 1.22 | 0.82 | 0.92 | 1.40 | 0.82 |
| Bank switch Vdg, highest (V) | 1.15 | 0.78 | 0.88 | 1.31 | 0.77 |
| Bank plate, lowest (V) | -0.10 | 0.08 | 0.09 | -0.17 | 0.09 |
| Standby power P0Hz (uW) | 0.118 |  |  |  |  |
| Standby power P0Hz, stretch row (uW) |  |  |  | 7.35 |  |
| EN after a 1 us hold (uV) | 0.10 | 0.18 | 0.00 | 9.03 | 0.18 |
| Dynamic energy E_AC (pJ) | 16.8 |  |  |  |  |
| First pulse 1 us after BAND moves into the band (Vpp) | 1.61 |  | 1.02 |  |  |
| CK edge 1.5 ns after a 9 ns high: pulses for it and the edge before | 2 | 2 | 2 | 2 | 2 |
| CK edge 1.5 ns after a 9 ns high: amplitude (Vpp) | 1.61 | 0.92 | 1.00 | 1.92 | 0.92 |
| CK edge 1.5 ns after a 9 ns high: E_P (pJ) | 1.56 | 0.55 | 0.65 | 2.13 | 0.52 |
| CK edge 1.5 ns after a 9 ns high: lower -10 dB edge (GHz) | 3.69 | 3.45 | 3.46 | 3.89 | 3.81 |
| CK edge 1.5 ns after a 9 ns high: upper -10 dB edge (GHz) | 8.40 | 7.78 | 7.81 | 8.81 | 8.36 |
| CK edge 1.5 ns after a 9 ns high: -10 dB bandwidth (GHz) | 4.72 | 4.33 | 4.35 | 4.92 | 4.54 |
| CK edge 1.5 ns after a 9 ns high: wake-up (ns) | 0.87 | 1.42 | 1.31 | 0.68 | 1.41 |
| CK edge 1 ns after a 9 ns high, outside the conditions: pulses for it and the edge before, stretch row | 2 | 1 | 2 | 2 | 1 |
| CK edge 1 ns after a 9 ns high, outside the conditions: amplitude in its window (Vpp), stretch row | 1.61 | 0.00 | 1.00 | 1.92 | 0.00 |
| CK edge 1 ns after a 9 ns high, outside the conditions: energy in its window (pJ), stretch row | 1.56 | 0.00 | 0.65 | 2.12 | 0.00 |
| Baseband width sigma, 30 samples (ps) | 0.65 |  |  |  |  |
| Baseband width sigma, 120 samples (ps) | 0.66 |  |  |  |  |
| VDD dip at the pin, behind 1 ohm and 1 nH (mV), printed | 57 | 42 | 43 | 65 | 41 |
| VDD ring over its level at the pin (mV), printed | 16 | 13 | 12 | 21 | 14 |
| Open bank's plate bias at D (V), printed | 0.55 | 0.44 | 0.50 | 0.59 | 0.44 |
| Open bank's plate bias at P (V), printed | 0.56 | 0.45 | 0.51 | 0.61 | 0.45 |

Transistors, band 2 (BAND high):

| Figure | tt | ss_hot | ss_cold | ff_hot | ss_hot_bcs |
|---|---|---|---|---|---|
| Pulses for four CK rising edges | 4 | 4 | 4 | 4 | 4 |
| Amplitude (Vpp) | 1.35 | 0.78 | 0.85 | 1.62 | 0.80 |
| Least amplitude over the train's pulses (Vpp) | 1.34 | 0.77 | 0.84 | 1.61 | 0.79 |
| Pulse energy E_P (pJ) | 1.29 | 0.46 | 0.55 | 1.78 | 0.45 |
| Least E_P over the train's pulses (pJ) | 1.29 | 0.45 | 0.54 | 1.79 | 0.45 |
| Lower -10 dB edge (GHz) | 3.58 | 3.36 | 3.38 | 3.76 | 3.71 |
| Upper -10 dB edge (GHz) | 7.47 | 7.00 | 7.03 | 7.80 | 7.61 |
| -10 dB bandwidth (GHz) | 3.90 | 3.64 | 3.65 | 4.03 | 3.90 |
| Wake-up, CK to OUT peak (ns) | 0.87 | 1.28 | 1.27 | 0.68 | 1.27 |
| Baseband peak (share of VDD) | 0.998 | 0.990 | 1.010 | 0.989 | 0.975 |
| Driver Vds, highest (V) | 1.55 | 1.14 | 1.26 | 1.69 | 1.19 |
| Driver Vdg, highest (V) | 1.13 | 1.02 | 1.04 | 1.36 | 1.02 |
| Bank switch Vds, highest (V) | 0.04 | 0.03 | 0.03 | 0.05 | 0.03 |
| Bank switch Vdg, highest (V) | 1.22 | 1.10 | 1.10 | 1.35 | 1.10 |
| Bank plate, lowest (V) | -0.04 | -0.03 | -0.03 | -0.04 | -0.03 |
| Standby power P0Hz (uW) | 0.122 |  |  |  |  |
| Standby power P0Hz, stretch row (uW) |  |  |  | 6.10 |  |
| Dynamic energy E_AC (pJ) | 16.8 |  |  |  |  |
| First pulse 1 us after BAND moves into the band (Vpp) | 1.34 |  | 0.85 |  |  |
| CK edge 1.5 ns after a 9 ns high: pulses for it and the edge before | 2 | 2 | 2 | 2 | 2 |
| CK edge 1.5 ns after a 9 ns high: amplitude (Vpp) | 1.35 | 0.77 | 0.84 | 1.61 | 0.80 |
| CK edge 1.5 ns after a 9 ns high: E_P (pJ) | 1.30 | 0.46 | 0.55 | 1.79 | 0.46 |
| CK edge 1.5 ns after a 9 ns high: lower -10 dB edge (GHz) | 3.57 | 3.34 | 3.35 | 3.75 | 3.69 |
| CK edge 1.5 ns after a 9 ns high: upper -10 dB edge (GHz) | 7.41 | 6.91 | 6.92 | 7.74 | 7.50 |
| CK edge 1.5 ns after a 9 ns high: -10 dB bandwidth (GHz) | 3.84 | 3.56 | 3.57 | 3.99 | 3.81 |
| CK edge 1.5 ns after a 9 ns high: wake-up (ns) | 0.88 | 1.44 | 1.33 | 0.69 | 1.42 |
| CK edge 1 ns after a 9 ns high, outside the conditions: pulses for it and the edge before, stretch row | 2 | 1 | 2 | 2 | 1 |
| CK edge 1 ns after a 9 ns high, outside the conditions: amplitude in its window (Vpp), stretch row | 1.35 | 0.00 | 0.84 | 1.61 | 0.00 |
| CK edge 1 ns after a 9 ns high, outside the conditions: energy in its window (pJ), stretch row | 1.30 | 0.00 | 0.55 | 1.79 | 0.00 |
| VDD dip at the pin, behind 1 ohm and 1 nH (mV), printed | 58 | 43 | 44 | 67 | 42 |
| VDD ring over its level at the pin (mV), printed | 16 | 13 | 12 | 21 | 14 |

Model, band 1, from its own block runs at each corner:

| Figure | tt | ss_hot | ss_cold | ff_hot | ss_hot_bcs |
|---|---|---|---|---|---|
| Trapezoid width at half height tau (ps) | 83.0 | 97.0 | 95.2 | 77.1 | 90.1 |
| Trapezoid edge t_e, 10 to 90% (ps) | 47.0 | 48.1 | 47.8 | 45.2 | 45.4 |
| Trapezoid height I (mA) | 87.0 | 56.1 | 59.9 | 102.5 | 54.5 |
| E_P, model (pJ) | 1.43 | 0.54 | 0.63 | 2.03 | 0.52 |
| E_P, transistors in the same bench (pJ) | 1.55 | 0.55 | 0.65 | 2.11 | 0.52 |
| E_P error (%) | 7.6 | 0.9 | 3.6 | 3.7 | 1.1 |
| Lower -10 dB edge, model (GHz) | 3.69 | 3.45 | 3.47 | 3.92 | 3.83 |
| Upper -10 dB edge, model (GHz) | 9.01 | 8.30 | 8.36 | 9.50 | 8.99 |
| P0Hz (uW) | 0.118 | 0.113 | 0.015 | 7.345 | 0.113 |
| E_AC (pJ) | 16.8 | 12.2 | 12.5 | 20.9 | 11.6 |
| P at 1 Mpulse/s (uW) | 16.9 | 12.3 | 12.5 | 28.2 | 11.7 |
| Efficiency at 1 Mpulse/s (%) | 8.46 | 4.40 | 5.05 | 7.20 | 4.40 |
| Highest OOK rate under the FCC limits, model (Msymbol/s) | 11.0 | 13.2 | 12.5 | 11.3 | 18.5 |
| Highest PPM rate under the FCC limits, model (Msymbol/s) | 5.9 | 6.6 | 6.6 | 5.9 | 9.5 |
| Highest OOK rate, transistors' pulse spectrum (Msymbol/s) | 10.7 | 13.2 | 13.0 | 11.9 | 18.6 |
| Highest PPM rate, transistors' pulse spectrum (Msymbol/s) | 5.7 | 6.8 | 6.7 | 6.1 | 9.6 |
| E_P at tau - 3 sigma and tau + 3 sigma, sigma 5.00 ps (pJ) | 1.43, 1.23 | 0.60, 0.44 | 0.69, 0.51 | 1.97, 1.77 | 0.58, 0.40 |
| Band over tau +- 3 sigma, sigma 5.00 ps (GHz) | 3.59 to 9.43 | 3.35 to 8.77 | 3.36 to 8.83 | 3.81 to 9.93 | 3.70 to 9.55 |
| E_P at tau - 3 sigma and tau + 3 sigma, sigma 0.66 ps (pJ) | 1.44, 1.41 | 0.55, 0.53 | 0.64, 0.62 | 2.05, 2.02 | 0.53, 0.50 |
| Band over tau +- 3 sigma, sigma 0.66 ps (GHz) | 3.68 to 9.07 | 3.44 to 8.37 | 3.45 to 8.43 | 3.90 to 9.57 | 3.81 to 9.08 |

Model, band 2, from its own block runs at each corner:

| Figure | tt | ss_hot | ss_cold | ff_hot | ss_hot_bcs |
|---|---|---|---|---|---|
| Trapezoid width at half height tau (ps) | 84.1 | 98.5 | 96.5 | 78.0 | 92.0 |
| Trapezoid edge t_e, 10 to 90% (ps) | 48.2 | 48.7 | 48.8 | 47.4 | 46.0 |
| Trapezoid height I (mA) | 86.6 | 55.3 | 59.1 | 102.2 | 53.5 |
| E_P, model (pJ) | 1.23 | 0.46 | 0.54 | 1.75 | 0.46 |
| E_P, transistors in the same bench (pJ) | 1.29 | 0.46 | 0.55 | 1.78 | 0.45 |
| E_P error (%) | 4.6 | 1.6 | 1.0 | 1.6 | 0.7 |
| Lower -10 dB edge, model (GHz) | 3.62 | 3.37 | 3.38 | 3.83 | 3.72 |
| Upper -10 dB edge, model (GHz) | 7.86 | 7.34 | 7.37 | 8.31 | 8.05 |
| P0Hz (uW) | 0.122 | 0.096 | 0.017 | 6.103 | 0.096 |
| E_AC (pJ) | 16.8 | 12.2 | 12.5 | 21.0 | 11.6 |
| P at 1 Mpulse/s (uW) | 16.9 | 12.3 | 12.5 | 27.1 | 11.7 |
| Efficiency at 1 Mpulse/s (%) | 7.26 | 3.76 | 4.34 | 6.47 | 3.90 |
| Highest OOK rate under the FCC limits, model (Msymbol/s) | 10.5 | 12.7 | 12.1 | 10.9 | 18.0 |
| Highest PPM rate under the FCC limits, model (Msymbol/s) | 5.7 | 6.6 | 6.6 | 5.9 | 9.5 |
| Highest OOK rate, transistors' pulse spectrum (Msymbol/s) | 10.4 | 12.7 | 12.5 | 11.8 | 18.2 |
| Highest PPM rate, transistors' pulse spectrum (Msymbol/s) | 5.7 | 6.6 | 6.4 | 6.1 | 9.4 |
| E_P at tau - 3 sigma and tau + 3 sigma, sigma 5.00 ps (pJ) | 1.14, 1.15 | 0.47, 0.40 | 0.54, 0.48 | 1.58, 1.66 | 0.48, 0.38 |
| Band over tau +- 3 sigma, sigma 5.00 ps (GHz) | 3.50 to 8.09 | 3.25 to 7.58 | 3.27 to 7.60 | 3.71 to 8.55 | 3.57 to 8.34 |
| E_P at tau - 3 sigma and tau + 3 sigma, sigma 0.66 ps (pJ) | 1.23, 1.23 | 0.47, 0.46 | 0.55, 0.54 | 1.74, 1.75 | 0.46, 0.45 |
| Band over tau +- 3 sigma, sigma 0.66 ps (GHz) | 3.60 to 7.89 | 3.35 to 7.37 | 3.37 to 7.40 | 3.81 to 8.35 | 3.70 to 8.09 |

Modulation logic (Icarus, the stock flow, and d_cosim into the transistor macro at tt):

| Figure | Result |
|---|---|
| Self-checking bench failures (rtl.failures) | 0 |
| Unknown outputs after reset (rtl.unknown_outputs) | 0 |
| Worst setup slack, slow and fast, 5% derate (ns) | 1.954 |
| Worst hold slack, slow and fast, 5% derate (ns) | 0.107 |
| Routing DRC violations | 0 |
| OOK byte through d_cosim, slot errors at OUT | 0 |

<!-- end of generated results -->

![Pulse in each band at every corner](datasheet_pulse.png)

![Single-pulse spectrum and streams against the FCC indoor mask, both bands](datasheet_spectrum.png)

![Supply power and efficiency against PRF, both bands](datasheet_power.png)

The plots are drawn by `make datasheet` from the same run, and each names the run.

## Model

The model in `model/gonatra_model.py` builds the pulse spectrum at OUT from two block runs at the
calling corner and band. The driver's current at its drain pin, from a single-pulse run of the
macro, is replaced by a trapezoid. Its width at half height tau and its edge t_e, the mean of the
10 to 90% rise and fall times, are read from the current, and its height I = Q/tau keeps the
pulse's charge Q. The spectrum is the trapezoid's spectrum times the filter's response,

    S(f) = I tau sinc(pi tau f) sinc(pi t_e f) Z21(f),

with Z21 the transimpedance from the drain node to OUT of an AC run of the filter with the banks,
the pad and the antenna. E_P is 2/50 ohm times the integral of |S|^2 over positive frequencies, and
the band is read at -10 dB from the peak as for the transistors. P0Hz and E_AC come from the standby
and energy runs, so the supply power is P(PRF) = P0Hz + E_AC PRF and the efficiency is
E_P / (P0Hz/PRF + E_AC).

The power spectral density of a stream assumes equiprobable random bits. OOK at a symbol rate R
gives a continuous part R |S|^2/4 and lines of R^2 |S|^2/4 at multiples of R. Two-slot PPM, with the
late slot half a symbol after the early one, gives R |S|^2 sin^2(pi f / 2R) and lines of
R^2 |S|^2 cos^2(pi f / 2R). Every line is counted at its envelope, and the power in each limit's own
bandwidth is compared with the FCC limits for an indoor UWB device, as EIRP with a 0 dBi antenna.

| Band | Limit | Bandwidth | Rule |
|---|---|---|---|
| 30 to 88 MHz | -55.2 dBm | 120 kHz | 47 CFR 15.209, 100 uV/m at 3 m |
| 88 to 216 MHz | -51.7 dBm | 120 kHz | 47 CFR 15.209, 150 uV/m at 3 m |
| 216 to 960 MHz | -49.2 dBm | 120 kHz | 47 CFR 15.209, 200 uV/m at 3 m |
| 0.96 to 1.61 GHz | -75.3 dBm | 1 MHz | 47 CFR 15.517(c) |
| 1.61 to 1.99 GHz | -53.3 dBm | 1 MHz | 47 CFR 15.517(c) |
| 1.99 to 3.1 GHz | -51.3 dBm | 1 MHz | 47 CFR 15.517(c) |
| 3.1 to 10.6 GHz | -41.3 dBm | 1 MHz | 47 CFR 15.517(c) |
| above 10.6 GHz | -51.3 dBm | 1 MHz | 47 CFR 15.517(c) |
| 1164 to 1240 MHz, 1559 to 1610 MHz | -85.3 dBm | 1 kHz | 47 CFR 15.517(d) |

The 15.209 limits are quasi-peak figures and are taken here as averages. Nothing below 30 MHz and
no peak limit (0 dBm in 50 MHz) is judged. The highest rate that meets every limit is given twice,
from the model's spectrum and from the transistors' own pulse spectrum through the same stream
formulas, and the lower of the two is the one to design to. The lines in the GPS bands bind at
these rates. The width spread holds I and moves tau by three sigma, with the baseband width's sigma
taken as the trapezoid's.

The trapezoid replaced the equal-energy rectangle of the drain current, whose first null fell at
the top of the band at the slow corners and left the model's E_P 28 to 34% low there. The records
of the attempts are in the design failures document, section "Model pulse energy short at the slow
corners". The model's E_P error against the transistors is a row in each band (model_agreement and
band2_model_agreement, at most 20%).

## Modulation logic

gon_mod (`rtl/gon_mod.sv`) is synthesisable SystemVerilog clocked at 200 MHz. A symbol lasts two
slots of SLOT_CLOCKS clocks (default 2, so 20 ns). A bit is taken on a clock edge where bit_valid
and bit_ready are both high. OOK sends one pulse in the early slot for a one and none for a zero.
PPM sends one pulse a symbol, in the early slot for a zero and in the late slot for a one. Each
pulse is one clock period high on ck_pulse, which drives CK.

| Port | Direction | Function |
|---|---|---|
| clk | input | 200 MHz clock |
| rst_n | input | asynchronous reset, active low |
| mode | input | 0 for OOK, 1 for PPM, taken with each bit |
| bit_in | input | data bit |
| bit_valid | input | a bit is offered |
| band_in | input | band request, 0 for band 1 and 1 for band 2 |
| bit_ready | output | a bit can be taken (idle or the last clock of a symbol, and no hold or settling running) |
| ck_pulse | output | to CK of the macro |
| band_sel | output | to BAND of the macro |

| Parameter | Default | Function |
|---|---|---|
| SLOT_CLOCKS | 2 | clocks a slot |
| SETTLE_CLOCKS | 200 | clocks that bit_ready stays low after band_sel moves, 1 us at 200 MHz |

The closest pulses are a PPM one followed by a PPM zero, SLOT_CLOCKS clocks apart. A slot must
therefore last at least 10 ns, and SLOT_CLOCKS must be at least 2 so that CK falls between them.
band_sel follows band_in only while no symbol runs and bit_valid is low, so it is static through a
frame. Each move of band_sel holds bit_ready low for SETTLE_CLOCKS clock edges, so the first pulse
in the new band comes at least 1 us after BAND moves. SETTLE_CLOCKS must be raised with the clock
to keep 1 us.

After rst_n is released, bit_ready stays low for SLOT_CLOCKS clock edges, so the first pulse after
a reset comes at least one slot after any pulse that the reset cut short. rst_n clears ck_pulse and
band_sel at once. It must therefore not be asserted within 2 ns after a clock edge that starts a
pulse, because CK would be high for less than 1 ns and BAND would change while the macro is still
making that pulse.

rst_n clears the settling count together with band_sel. If band_sel was 1 when rst_n fell, the
reset moves BAND with no settling count, and if band_sel had moved within SETTLE_CLOCKS clocks
before, the reset drops the count that was running. In both cases bit_valid must stay low for
SETTLE_CLOCKS clocks after the release of the reset. A bit may follow a reset at once only if
band_sel was 0 and settled when rst_n fell.

The self-checking testbench (`tb/gon_mod_tb.sv`) runs gon_mod in Icarus against gon_macro, a
behavioural model of the macro that makes one pulse for each CK rising edge. The model counts an
error for CK high or low under 1 ns, a period under 10 ns, BAND unknown at a CK edge, or a CK edge
within 1 us of a change of BAND. The testbench sends 4000 fixed-seed bits in both modes, with mode
and band changes, gaps, unknown data while bit_valid is low, back-to-back closest pulses and resets
inside symbols and pulses at random sub-clock offsets, and checks every pulse against the slot that
its bit predicts and band_sel against the band requested between frames. The reset test
(`tb/gon_mod_reset_tb.sv`) starts with every input unknown and counts unknown outputs during and
after reset, on the RTL and on the Yosys gate netlist, where an unreset register shows as unknown.
`flow/run.sh` takes gon_mod through the kit's stock OpenROAD flow with the slow and fast libraries
and a 5% derate on a die of 145 um by 145 um, and times the routed result at each corner alone. A
d_cosim run drives the transistor macro's CK and BAND from gon_mod for one OOK byte.

## Area and views

The macro is placed by `make floorplan` (layout/floorplan.py), which puts the three drawn cells and
the kit's inductor cells (inductor2) in two rows around a wiring channel, joins the pins with straight
TopMetal1 and TopMetal2 wires, and checks that nothing lies under an inductor's keep-out. The
floorplan is not a signed-off cell: no DRC, LVS or extraction runs on it, and the inductors stay the
lumped model of Q = 10 in every simulation. The kit's inductor2 in this installation does not update
its own inductance estimate (lEstim) with its geometry, so each spiral is sized with the current-sheet
expression for octagonal spirals (Mohan et al., "Simple accurate expressions for planar spiral
inductances", IEEE Journal of Solid-State Circuits, 1999). D keeps two 0.6 nH inductors in parallel,
because a single 0.3 nH one would lie below the 0.4 to 1.5 nH that the specification allows.

![Floorplan of the macro](floorplan.png)

| Part | Size (um) | Area (mm2) |
|---|---|---|
| gon_fcap, filter capacitors and decoupling (drawn) | 343.7 by 168.6 | 0.0579 |
| gon_core (drawn) | 86.2 by 72.5 | 0.0062 |
| gon_bsw, band banks (drawn) | 71.8 by 28.0 | 0.0020 |
| XL1, XL2, 0.6 nH each, with keep-out | 147.8 by 148.8 | 0.0220 each |
| XLS, 1.09 nH, with keep-out | 136.8 by 137.8 | 0.0188 |
| XLP, 0.937 nH, with keep-out | 129.8 by 130.8 | 0.0170 |
| Parts together | | 0.146 |
| Macro, bounding box of the floorplan | 562.3 by 369.4 | 0.208 |
| gon_mod, routed by the stock flow (apart from the macro) | 145 by 145 | 0.021 |

The figures are those that `make floorplan` printed on the cells as they land. The four inductors
lie in a row above a 52 um wiring channel, with gon_core, gon_bsw and gon_fcap below it. The D wire
(a 152 um TopMetal2 trunk 8 um wide with five branches) is estimated at 32 fF and the OUT wire (a
362 um trunk along the inductors to the pad) at 38 fF from the kit's extraction rules, and
cells/gon_bpf.spice carries both as wire loads. The floorplan chooses its arrangement by area alone
among those whose wires keep their spacing and keep-outs, so it does not follow the loads.

The decoupling is eight sites, each a 75 um cap_cmim over 62 sg13_hv NMOS fingers of 35.5 um by
2 um (gate on VDD), about 8.4 pF of MIM and 19.6 pF of MOS a site at tt and 1.2 V. The decoupling
sweep (`make sweeps`, `doc/decap_sweep.csv`), run with the fingers' channel resistance added, shows
eight sites to be the fewest that keep bb_peak at ss_hot_bcs within 0.001 VDD of the 20 MIMs of 75 um
that it replaces (0.9718 against 0.9723). The hv gate oxide does not leak.

| View | File | Made by |
|---|---|---|
| GDS of each drawn cell | build/gds/gon_core.gds, gon_fcap.gds, gon_bsw.gds | `make layout` |
| LEF of each drawn cell, CLASS BLOCK | build/lef/gon_core.lef, gon_fcap.lef, gon_bsw.lef | `make layout` (Magic, from the GDS) |
| xschem symbol of gon_top, pins CK BAND OUT VDD VSS | xschem/gon_top.sym | committed |
| SPICE netlist of the macro | cells/gon_top.spice and the cells it instantiates | committed |

## Verification

`make test` runs the unit tests, draws the three cells and their LEFs, places the floorplan and runs
the four sign-off configurations whole. Each drawn cell has its own configuration, in which the
kit's DRC, an LVS match, signoff's LEF check and one row on the extraction are judged at the four
corners: gon_core (four BB pulses for four CK edges), gon_fcap (band 1's amplitude) and gon_bsw
(band 2's amplitude, with Magic's resistance extraction). In those three the other cells are
schematic. The macro's configuration runs every bench above on the three extractions (gon_bsw's
capacitance-only one) at the five corners and in both bands, the width sigma over 30 and 120 fixed-seed mismatch samples at tt, the
band change at tt and ss_cold, and the model, logic, flow and d_cosim benches. A unit test netlists
a schematic that uses the xschem symbol and checks the instance's pin order. Each planted fault is a
patch applied to a copy, and each must make its row or check fail.

| Fault | Slip | Caught by |
|---|---|---|
| series_inductor_slip | the filter's series inductor toward OUT entered as 10.9 nH instead of 1090 pH | pulse_vpp |
| output_capacitor_slip | the last shunt capacitor entered, and drawn, ten times too wide | band2_vpp (0.674 V at ss_hot) |
| coupling_grounded | the filter's series capacitor entered from D to ground | LVS of gon_fcap |
| bank_switch_wrong_inverter | the drain bank's switch gate taken from the first inverter | LVS of gon_bsw |
| ppm_slot_late | the late PPM slot one clock late | logic_bench |
| layout_gate_open | a gate jumper of the edge combiner left out of the layout | LVS of gon_core |
| measure_* (seven) | slips in the measurement code | its unit tests |

series_inductor_slip also moves the model's E_P, so it shows in the model's figures as well as the
transistors'. The output-capacitor slip was not caught while the filter's capacitors were schematic
(0.737 Vpp at ss_hot in band 1 against 0.7). On the drawn design it leaves band 1 at 0.739 Vpp at
ss_hot and band 2 at 0.674 Vpp there and 0.692 Vpp at ss_hot_bcs, so band2_vpp catches it (a run of
the macro's pulse bench on a copy with the patch, its cells redrawn and extracted). The two netlist
slips in drawn cells are no longer simulated, because the benches take the cells' extractions, so
their LVS is what catches them.

Not run: the kit's antenna and density rules, resistance extraction of gon_core and gon_fcap (gon_fcap's
straps are estimated in its layout script), a gate-level simulation of the routed
logic, the FCC peak limit, and any check of the floorplan beyond its keep-outs. The inductors and
the wires between the cells are schematic, the wires with the floorplan's estimated loads.
