# Gonatra

Gonatra is a power-gated IR-UWB pulse-generator hard macro for IHP SG13G2 at 1.2 V, the transmitter
of a low-rate localisation and RFID tag chip. Each rising edge of CK makes one sub-nanosecond pulse
of more than 0.7 Vpp into a 0.2 pF pad and a 50 ohm antenna, and between pulses the macro draws well
under a microwatt at typical.

The pulse is made by filter excitation. A baseband pulse of about 105 ps turns on a cascoded class-C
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

gon_mod (`rtl/gon_mod.sv`) is the modulation logic in front of the macro. It takes a bit stream
with a valid/ready handshake at 200 MHz and drives CK for on-off keying or two-slot pulse-position
modulation, and it holds a band-select register for the second band. The Python model
(`model/gonatra_model.py`) builds the pulse spectrum from block runs of the driver's current and
the filter's Z21, and gives E_P, the band, the supply power against PRF, the efficiency and the
highest symbol rates under the FCC limits. The datasheet, `doc/datasheet.md`, gives the pins, the
operating conditions and the results over corners.

## Results

Figures from `make test` in the work tree at commit 65aae09 on 2026-12-22 (gon_core: SIGNOFF PASS;
gonatra: SIGNOFF OPEN, whose one open row, model_agreement, stands in `signoff/pending`). The
macro's benches simulate the drawn core's C-only extraction; the filter, its capacitors, the
inductors and the decoupling are schematic with their estimated wire loads. The last two rows come
from the model. ss_hot_bcs is ss at 85 C and 1.08 V with bcs passives, run as a fifth corner. The
datasheet gives the same run's figures in full, the model's at every corner among them.

| Figure | tt | ss_hot | ss_cold | ff_hot | ss_hot_bcs | Specification |
|---|---|---|---|---|---|---|
| Pulses for four CK edges | 4 | 4 | 4 | 4 | 4 | 4 |
| Amplitude (Vpp) | 1.53 | 0.84 | 0.92 | 1.88 | 0.84 | at least 0.7 |
| Least amplitude of the train's four pulses (Vpp) | 1.52 | 0.82 | 0.90 | 1.87 | 0.83 | at least 0.7 |
| Pulse energy E_P (pJ) | 1.42 | 0.46 | 0.54 | 2.05 | 0.43 | at least 0.3 |
| -10 dB band (GHz) | 3.76 to 8.42 | 3.51 to 7.79 | 3.53 to 7.84 | 3.98 to 8.85 | 3.90 to 8.46 | inside 3.1 to 10.6 |
| -10 dB bandwidth (GHz) | 4.66 | 4.29 | 4.31 | 4.86 | 4.57 | at least 2 |
| Wake-up, CK to OUT peak (ns) | 0.86 | 1.27 | 1.26 | 0.67 | 1.25 | at most 2 |
| Baseband width sigma, 30 samples (ps) | 0.60 | | | | | at most 5 at tt |
| Baseband width sigma, 120 samples (ps) | 0.68 | | | | | own row, at most 5 |
| Standby power P0Hz (uW) | 0.085 | | | 5.73 | | at most 5 at tt; stretch 20 at ff_hot |
| Dynamic energy E_AC (pJ) | 17.2 | | | | | at most 30 at tt |
| BB peak (share of VDD) | 0.996 | 0.988 | 1.009 | 0.985 | 0.973 | own row, at least 0.97 |
| Driver Vds, Vdg, highest (V) | 1.46, 1.13 | 1.07, 1.02 | 1.17, 1.04 | 1.62, 1.26 | 1.10, 1.02 | own rows, at most 2.0 and 1.65 |
| Efficiency at 1 Mpulse/s, model (%) | 7.02 | 2.50 | 3.12 | 7.17 | 2.42 | stretch, at least 1.5 |
| Model E_P against the transistors' (%) | 14.2 | 32.2 | 27.9 | 3.9 | 34.1 | at most 20; unmet at the slow corners |

The model's E_P falls short at the slow corners because the equal-energy rectangle of the drain
current puts its first null at the top of the band there. Its three recorded attempts are in
`doc/failures.md`.

| Modulation logic, same run | Result | Specification |
|---|---|---|
| Self-checking testbench failures | 0 | 0 |
| Unknown outputs after reset, RTL and gate netlist | 0 | 0 |
| Worst setup slack, slow and fast, 5% derate (ns) | 2.246 | at least 0 |
| Worst hold slack, slow and fast, 5% derate (ns) | 0.105 | at least 0 |
| Routing DRC violations | 0 | 0 |
| OOK byte through d_cosim into the transistor macro, slot errors | 0 | own row, 0 |

The baseband sigma on the extracted core is lower than the 1.9 ps of the schematic, because the
extraction gives every finger its own device and so its own mismatch draw. The core's own
configuration, `signoff/gon_core.toml`, passes the kit's DRC, an LVS match and core_function (four
BB pulses for four CK edges at its four corners, on the extraction).

The pulse and its spectrum at tt (`make pulse` redraws it):

![Pulse and spectrum at tt](doc/pulse_tt.png)

The drawn core (`make layout`; the picture is drawn by `layout/gon_core.py --png`):

![gon_core layout](doc/gon_core_layout.png)

| Part | Area | Source |
|---|---|---|
| Drawn core, gon_core (86.2 um by 72.5 um) | 6249 um2 | gon_core.area_um2 of the same run |
| Filter capacitors (four cap_cmim) | 2292 um2 | drawn sizes in cells/gon_bpf.spice |
| VDD decoupling beside the driver (20 cap_cmim of 75 um, 168 pF) | 0.113 mm2 | drawn sizes in cells/gon_bpf.spice |
| Inductors (two 0.5 nH, 0.94 nH, 1.09 nH) | about 0.08 mm2 | estimate for planar spirals of 120 to 160 um, not drawn |

The design's own rows (BB peak, driver device voltages, CKD's margin over the gated rails, EN after
a hold, the train's least pulse, width sigma over 120 samples, and power-up with a power cycle) are
in `signoff/gonatra.toml`. Every part not built yet, and every row not met, is listed in
`signoff/pending`. `make crossings` runs the pulse, standby and startup benches once at five
crossings outside CI and writes `doc/crossings.md`; `make sweeps` redoes the width and decoupling
sweeps in `doc/tau_sweep.csv` and `doc/decap_sweep.csv`. The decoupling is 20 capacitors because at
16 the BB peak at ss_hot_bcs was 0.970 VDD (one run of the sweep's copy).

## Setting up

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with its slang front end, the
OpenROAD flow scripts under `FLOW_HOME` (`/opt/orfs/flow`), the IHP SG13G2 kit under `PDK_ROOT`
(`/opt/pdk`), and the sign-off command `signoff`, which judges every figure against the specification and the locked limits. Only a
run whose last line is SIGNOFF PASS is signed off. Python 3 with NumPy, pytest and Matplotlib comes
from Debian's packages:

    apt-get install make python3-numpy python3-pytest python3-matplotlib

Simulate the macro at typical and plot its pulse and spectrum into `doc/pulse_tt.png`:

    make pulse

Draw the core into `build/gds/gon_core.gds`. The script runs in `build/venv`, a virtual environment
of the kit's Python (`PYTHON_EXE`, which has KLayout's module for the kit's PCells) with gdstk 1.0.2
from PyPI, which `make layout` installs on first use:

    make layout

Run the tests, which are the unit tests of the measurement code and the model, the layout, and
then both sign-off configurations whole (`signoff/gon_core.toml` for the drawn core,
`signoff/gonatra.toml` for the macro, with the logic's benches and flow); it takes about 21 minutes
on 8 cores:

    make test

`make sizing` rebuilds the gm/ID, inverter-delay and filter tables in `sizing/tables`. `make rtl`
runs the modulation logic's testbench and reset test in Icarus Verilog, `make flow` takes it through
the kit's stock OpenROAD flow scripts (`FLOW_HOME`, `/opt/orfs/flow`) into `build/flow`, and
`make model` runs the model bench at typical. `make datasheet` redraws the datasheet's plots and its
results block from the last `make signoff`.

## Repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block; gon_core is the drawn core, gon_top the macro |
| layout | the gdstk script that draws gon_core from the kit's PCells |
| benches | ngspice decks of the sign-off benches, and the d_cosim bench of the logic and the macro |
| model | the Python model and its command bench |
| rtl | gon_mod, and gon_macro, the macro's behavioural model |
| tb | the logic's self-checking testbench, reset test and d_cosim wrapper |
| flow | the stock-flow script, its configuration and constraints |
| gonatra | measurement code (pulse FFT, band edges, energy, delay, pulse counting), plots and the datasheet's generator |
| sizing | gm/ID, current density, inverter delay and filter scripts with their generated tables |
| signoff | sign-off configuration, the copy of the locked limits, and the pending list |
| tests | unit tests, and the planted faults in `tests/faults` |
| doc | design review, design failures, plots |
