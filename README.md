# Gonatra

Gonatra is a power-gated IR-UWB pulse-generator hard macro for IHP SG13G2 at 1.2 V, the transmitter
of a low-rate localisation and RFID tag chip. Each rising edge of CK makes one sub-nanosecond pulse
of more than 0.7 Vpp into a 0.2 pF pad and a 50 ohm antenna, and between pulses the macro draws well
under a microwatt at typical.

The pulse is made by filter excitation. A baseband pulse of about 95 ps turns on a cascoded class-C
sg13_lv NMOS, whose drain current excites a passive third-order Bessel-Thomson band-pass filter. The
logic that makes the baseband pulse runs on rails gated by sg13_hv headers and footers. Each gated
stage takes the gated rail only on the side that its idle state does not use (zigzag gating), so
every node keeps its idle level while the switches are open, and the delay line that launches the
pulse also closes the switches again once its trailing edge is home.

```
 CK ─► gon_pgctl (always on) ──EN, ENB──► gon_psw (sg13_hv headers, footers) ══ VDDV, VSSV
         │   ▲
         GO  CKEND
         ▼   │
        gon_dline (gated) ──CKD──► gon_ecomb (A, BN, NOR) ──BB──► gon_cdrv ──D──► gon_bpf ──► OUT
       └──────────────────────────── gon_core ──────────────────────────────┘
```

| Port | Direction | Function |
|---|---|---|
| CK | input | one pulse for each rising edge; high and low at least 1 ns, period at least 10 ns |
| OUT | output | to the pad (0.2 pF) and the 50 ohm antenna |
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |

The first CK edge may come 2 us after VDD has reached 95% of its value.

## Results

Figures from `signoff run signoff/gonatra.toml` on 2026-12-21 (verdict SIGNOFF OPEN, the open items
being those of `signoff/pending`). Every figure comes from the schematic netlists of the blocks, with
estimated wire loads; nothing here is from the model or an extracted layout yet.

| Figure | tt | ss_hot | ss_cold | ff_hot | Specification |
|---|---|---|---|---|---|
| Pulses for four CK edges | 4 | 4 | 4 | 4 | 4 |
| Amplitude (Vpp) | 1.65 | 0.86 | 1.00 | 2.00 | at least 0.7 |
| Pulse energy E_P (pJ) | 1.55 | 0.51 | 0.60 | 2.23 | at least 0.3 |
| -10 dB band (GHz) | 3.76 to 8.70 | 3.42 to 7.61 | 3.55 to 8.21 | 3.95 to 9.06 | inside 3.1 to 10.6 |
| -10 dB bandwidth (GHz) | 4.93 | 4.19 | 4.66 | 5.11 | at least 2 |
| Wake-up, CK to OUT peak (ns) | 1.00 | 1.46 | 1.43 | 0.78 | at most 2 |
| Baseband width sigma, 30 samples (ps) | 3.9 | | | | at most 5 at tt |
| Standby power P0Hz (uW) | 0.065 | | | 3.88 | at most 5 at tt; stretch 20 at ff_hot |
| Dynamic energy E_AC (pJ) | 14.9 | | | | at most 30 at tt |
| Efficiency at 1 Mpulse/s (%) | not built | | | | stretch, at least 1.5 from the model |
| Model E_P against transistors (%) | not built | | | | at most 20 |

The pulse and its spectrum at tt, from the same run (`make pulse` redraws it):

![Pulse and spectrum at tt](doc/pulse_tt.png)

The design's own rows (BB peak at least 0.97 VDD, driver device voltages at ff_hot, CKD's margin
over the gated rails, EN after a hold, and the power-up sequence) are in `signoff/gonatra.toml`.
Every part not built yet, and every row not met, is listed in `signoff/pending`.

## Setting up

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT` (`/opt/pdk`), and the sign-off
command `signoff`, which judges every figure against the specification and the locked limits. Only a
run whose last line is SIGNOFF PASS is signed off. Python 3 with NumPy, pytest and Matplotlib comes
from Debian's packages:

    apt-get install make python3-numpy python3-pytest python3-matplotlib

Simulate the macro at typical and plot its pulse and spectrum into `doc/pulse_tt.png`:

    make pulse

Run the tests, which are the measurement code's unit tests and then the whole sign-off:

    make test

`make sizing` rebuilds the gm/ID, inverter-delay and filter tables in `sizing/tables`.

## Repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block; gon_core is the core to be drawn, gon_top the macro |
| benches | ngspice decks of the sign-off benches |
| gonatra | measurement code (pulse FFT, band edges, energy, delay, pulse counting) and plots |
| sizing | gm/ID, current density, inverter delay and filter scripts with their generated tables |
| signoff | sign-off configuration, the copy of the locked limits, and the pending list |
| tests | unit tests, and the planted faults in `tests/faults` |
| doc | design review, design failures, plots |
