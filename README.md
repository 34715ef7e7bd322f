# Gonatra

Gonatra is a power-gated IR-UWB pulse-generator hard macro for IHP SG13G2 at 1.2 V, the transmitter
of a low-rate localisation and RFID tag chip. Each rising edge of CK makes one sub-nanosecond pulse
of more than 0.7 Vpp into a 0.2 pF pad and a 50 ohm antenna, in one of two bands that the static
input BAND selects, and between pulses the macro draws well under a microwatt at typical.

The pulse is made by filter excitation. A baseband pulse of about 100 ps turns on a cascoded class-C
sg13_lv NMOS, whose drain current excites a passive third-order Bessel-Thomson band-pass filter. The
logic that makes the baseband pulse runs on rails gated by sg13_hv headers and footers. Each gated
stage takes the gated rail only on the side that its idle state does not use (zigzag gating), so
every node keeps its idle level while the switches are open, and the delay line that launches the
pulse also closes the switches again once its trailing edge is home. For band 2, gon_bsw closes
sg13_lv switches that add a 0.6 pF bank at the driver's drain and a 0.45 pF bank at the filter's
shunt node, which lowers both band edges. In band 1 the open banks' plates are biased by sg13_hv
followers.

```
 CK ─► gon_pgctl (always on) ──EN, ENB──► gon_psw (sg13_hv headers, footers) ══ VDDV, VSSV
         │   ▲
         GO  CKEND
         ▼   │
        gon_dline (gated) ──CKD──► gon_ecomb (A, BN, NOR) ──BB──► gon_cdrv ──D──► gon_bpf ──► OUT
       └──────────────────────────── gon_core ──────────────────────────────┘       ▲ D, P
 BAND ──────────────────────────────────────────────────────────────────────────► gon_bsw (banks)
```

| Port | Direction | Function |
|---|---|---|
| CK | input | one pulse for each rising edge; high at least 1 ns, low at least 1.5 ns, period at least 10 ns; a 1 ns low after a long high makes no pulse at ss_hot |
| BAND | input | static; 0 for band 1, 1 for band 2; the first CK edge at least 1 us after a change |
| OUT | output | to the pad (0.2 pF) and the 50 ohm antenna |
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |

The first CK edge may come 2 us after VDD has reached 95% of its value.

gon_mod (`rtl/gon_mod.sv`) is the modulation logic in front of the macro. It takes a bit stream
with a valid/ready handshake at 200 MHz and drives CK for on-off keying or two-slot pulse-position
modulation. It drives BAND from a band-select register that moves only between frames and holds
off the next bit for 1 us after each move. The Python model (`model/gonatra_model.py`) builds the
pulse spectrum from block runs of the driver's current, taken as a trapezoid, and the filter's Z21
in either band, and gives E_P, the band, the supply power against PRF, the efficiency and the
highest symbol rates under the FCC limits. The datasheet, `doc/datasheet.md`, gives the pins, the
operating conditions and the results over corners in both bands.

## Results

The results come from one run of `.ci/run` (`make test`) on a fresh clone at 34b5ef5 (2026-12-23),
the same run that fills the datasheet's generated block. The macro's benches simulate the three
drawn cells' extractions (gon_core and gon_fcap with capacitance, gon_bsw with capacitance only
here and with resistance in its own configuration); the inductors stay lumped models of Q = 10 and
the wires between the cells carry the floorplan's estimated loads, which is why signoff labels the
figures schematic. The model's rows come from the model. ss_hot_bcs is ss at 85 C and 1.08 V with
bcs passives, run as a fifth corner.

| Figure | Band | tt | ss_hot | ss_cold | ff_hot | ss_hot_bcs | Specification |
|---|---|---|---|---|---|---|---|
| Pulses for four CK edges | 1 | 4 | 4 | 4 | 4 | 4 | 4 |
| Pulses for four CK edges | 2 | 4 | 4 | 4 | 4 | 4 | 4 |
| Amplitude (Vpp) | 1 | 1.62 | 0.93 | 1.02 | 1.93 | 0.94 | at least 0.7 |
| Amplitude (Vpp) | 2 | 1.35 | 0.78 | 0.85 | 1.62 | 0.80 | at least 0.7 |
| Pulse energy E_P (pJ) | 1 | 1.55 | 0.55 | 0.65 | 2.11 | 0.52 | at least 0.3 |
| Pulse energy E_P (pJ) | 2 | 1.29 | 0.46 | 0.55 | 1.78 | 0.45 | at least 0.3 |
| -10 dB band (GHz) | 1 | 3.70 to 8.51 | 3.47 to 7.92 | 3.49 to 7.98 | 3.91 to 8.88 | 3.84 to 8.50 | inside 3.1 to 10.6, at least 2 wide |
| -10 dB band (GHz) | 2 | 3.58 to 7.47 | 3.36 to 7.00 | 3.38 to 7.03 | 3.76 to 7.80 | 3.71 to 7.61 | inside 3.1 to 10.6, at least 2 wide; upper edge at most 7.8 at tt |
| Wake-up, CK to OUT peak (ns) | 1 | 0.86 | 1.26 | 1.26 | 0.67 | 1.25 | at most 2 |
| Wake-up, CK to OUT peak (ns) | 2 | 0.87 | 1.28 | 1.27 | 0.68 | 1.27 | at most 2 |
| Pulse of a CK edge 1.5 ns after a 9 ns high (Vpp), two pulses for two edges | 1 | 1.61 | 0.92 | 1.00 | 1.92 | 0.92 | own row, at least 0.7 |
| Pulse of a CK edge 1.5 ns after a 9 ns high (Vpp), two pulses for two edges | 2 | 1.35 | 0.77 | 0.84 | 1.61 | 0.80 | own row, at least 0.7 |
| Wake-up of that pulse (ns) | 1 | 0.87 | 1.42 | 1.31 | 0.68 | 1.41 | own row, at most 2 |
| Wake-up of that pulse (ns) | 2 | 0.88 | 1.44 | 1.33 | 0.69 | 1.42 | own row, at most 2 |
| Pulses for two CK edges, the second 1 ns after a 9 ns high (outside the conditions) | 1 | 2 | 1 | 2 | 2 | 1 | stretch row, 2; printed |
| Pulses for two CK edges, the second 1 ns after a 9 ns high (outside the conditions) | 2 | 2 | 1 | 2 | 2 | 1 | stretch row, 2; printed |
| First pulse 1 us after BAND moves (Vpp) | 1 | 1.61 |  | 1.02 |  |  | own row, at least 0.7 at tt and ss_cold |
| First pulse 1 us after BAND moves (Vpp) | 2 | 1.34 |  | 0.85 |  |  | own row, at least 0.7 at tt and ss_cold |
| Standby power P0Hz (uW) | 1 | 0.118 |  |  | 7.35 |  | at most 5 at tt; stretch 20 at ff_hot |
| Standby power P0Hz (uW) | 2 | 0.122 |  |  | 6.10 |  | at most 5 at tt; stretch 20 at ff_hot |
| Dynamic energy E_AC (pJ) | 1 | 16.8 |  |  |  |  | at most 30 at tt |
| Dynamic energy E_AC (pJ) | 2 | 16.8 |  |  |  |  | at most 30 at tt |
| Baseband width sigma, 30 and 120 samples (ps) | 1 | 0.65, 0.66 |  |  |  |  | at most 5 at tt |
| Efficiency at 1 Mpulse/s, model (%) | 1 | 8.46 | 4.40 | 5.05 | 7.20 | 4.40 | stretch, at least 1.5 |
| Efficiency at 1 Mpulse/s, model (%) | 2 | 7.26 | 3.76 | 4.34 | 6.47 | 3.90 | stretch, at least 1.5 |
| Model E_P against the transistors' (%) | 1 | 7.6 | 0.9 | 3.6 | 3.7 | 1.1 | at most 20 |
| Model E_P against the transistors' (%) | 2 | 4.6 | 1.6 | 1.0 | 1.6 | 0.7 | at most 20 |

The crossings run (`make crossings`, `doc/crossings.md`) ran outside CI at a48e8e2 on
2026-12-23, on the three extractions with gon_ind as schematic, as in the table above. Every bench
went through at all six crossings in both bands, and it missed no row that holds there. It prints
two rows that hold only at tt. At ff_cold, band 2's upper -10 dB edge is 7.85 GHz, against the
separation row's 7.8 GHz. At ff_hot_wcs, P0Hz is 7.35 uW in band 1 and 6.10 uW in band 2, against
5 uW; the stretch row's limit there is 20 uW.

| Modulation logic, same run | Result | Specification |
|---|---|---|
| Self-checking testbench failures | 0 | 0 |
| Unknown outputs after reset, RTL and gate netlist | 0 | 0 |
| Worst setup slack, slow and fast, 5% derate (ns) | 1.954 | at least 0 |
| Worst hold slack, slow and fast, 5% derate (ns) | 0.107 | at least 0 |
| Routing DRC violations | 0 | 0 |
| OOK byte through d_cosim into the transistor macro, slot errors | 0 | own row, 0 |

Each drawn cell has its own configuration, which judges the kit's DRC, an LVS match, signoff's LEF
check and one row on the extraction at the four corners: `signoff/gon_core.toml` (four BB pulses for
four CK edges), `signoff/gon_fcap.toml` (band 1's amplitude) and `signoff/gon_bsw.toml` (band 2's
amplitude, with Magic's resistance extraction).

The pulse and its spectrum at tt in band 1, on the three extractions (`make pulse` redraws it):

![Pulse and spectrum at tt](doc/pulse_tt.png)

The macro's floorplan (`make floorplan`, which also checks that nothing lies under an inductor's
keep-out): the kit's four inductor cells with their keep-outs in a row along the top, and gon_core,
gon_bsw and gon_fcap below a wiring channel. The floorplan is not a signed-off cell, and the inductors stay
lumped models in every simulation.

![Floorplan of the macro](doc/floorplan.png)

| Part | Area (mm2) | Source |
|---|---|---|
| gon_fcap, the filter capacitors and the decoupling, drawn | 0.0579 | build/gds/gon_fcap.gds |
| gon_core, drawn | 0.0062 | build/gds/gon_core.gds |
| gon_bsw, the band banks, drawn | 0.0020 | build/gds/gon_bsw.gds |
| Four inductor cells (two 0.6 nH, 0.937 nH, 1.09 nH) with their keep-outs | 0.0798 | the kit's inductor2 in the floorplan |
| Macro, the floorplan's bounding box (562.3 um by 369.4 um) | 0.208 | `make floorplan` |

The design's own rows (BB peak, driver and bank-switch device voltages, the banks' lowest plate
voltage, band 2's separation from band 1, the first pulse after a change of BAND, CKD's margin over
the gated rails, EN after a hold, the train's least pulse, width sigma over 120 samples, and
power-up with a power cycle) are in `signoff/gonatra.toml`. Every part not built yet, and every row
not met, is listed in `signoff/pending`. `make crossings` runs the pulse, standby and startup
benches in both bands at six crossings outside CI, and the model at tt_cold and ff_cold, and writes
`doc/crossings.md`; `make sweeps` redoes the
width and decoupling sweeps in `doc/tau_sweep.csv` and `doc/decap_sweep.csv`, and
`make band2-sweep` the band-2 sweep in `sizing/tables/band2.csv`. The decoupling is eight sites of a
75 um MIM over sg13_hv MOS capacitors, the fewest that keep the BB peak at ss_hot_bcs where the 20
MIMs before them did (0.9718 against 0.9723 VDD in the sweep, with the MOS channel resistance added).

## Setting up

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with its slang front end, the
OpenROAD flow scripts under `FLOW_HOME` (`/opt/orfs/flow`), the IHP SG13G2 kit under `PDK_ROOT`
(`/opt/pdk`), and the sign-off command `signoff`, which judges every figure against the specification and the locked limits. Only a
run whose last line is SIGNOFF PASS is signed off. Python 3 with NumPy, pytest and Matplotlib comes
from Debian's packages:

    apt-get install make python3-numpy python3-pytest python3-matplotlib

Simulate the macro at typical and plot its pulse and spectrum into `doc/pulse_tt.png`:

    make pulse

Draw the three cells into `build/gds` (gon_core, gon_fcap and gon_bsw) and write their LEFs into
`build/lef` with Magic. The scripts run in `build/venv`, a virtual environment of the kit's Python
(`PYTHON_EXE`, which has KLayout's module for the kit's PCells) with gdstk 1.0.2 from PyPI, which
`make layout` installs on first use. `make floorplan` then places the macro and redraws
`build/floorplan.png` (`make floorplan FLOORPLAN_PNG=doc/floorplan.png` for the committed picture):

    make layout

An xschem symbol of the macro, `xschem/gon_top.sym`, has the pins of `cells/gon_top.spice` in their
order (CK, BAND, OUT, VDD, VSS).

Run the tests, which are the unit tests of the measurement code, the model and the symbol, the
layout and floorplan, and then the four sign-off configurations whole (`signoff/gon_core.toml`,
`signoff/gon_fcap.toml` and `signoff/gon_bsw.toml` for the drawn cells, `signoff/gonatra.toml` for the
macro, with the logic's benches and flow); it takes about 46 minutes on 8 cores:

    make test

`make sizing` rebuilds the gm/ID, inverter-delay and filter tables in `sizing/tables`. `make rtl`
runs the modulation logic's testbench and reset test in Icarus Verilog, `make flow` takes it through
the kit's stock OpenROAD flow scripts (`FLOW_HOME`, `/opt/orfs/flow`) into `build/flow`, and
`make model` runs the model bench at typical. `make datasheet` redraws the datasheet's plots and its
results block from the last `make signoff`; it refuses a run that lacks a bench, a corner or a band.

## Repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block; gon_core, gon_fcap and gon_bsw are drawn, gon_bpf holds the inductors and gon_fcap, gon_top is the macro |
| layout | the gdstk scripts that draw gon_core, gon_fcap and gon_bsw from the kit's PCells, the LEF script and the floorplan |
| xschem | the symbol of gon_top |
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
