Design review
=============

The plan was reviewed before any design work by working concrete cases through it, with no
simulation. The faults found, the fix for each and the run that now covers it are below. Rows named
here are those of ``signoff/gonatra.toml``; a bench named alone runs at every corner.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A driver sized for 25 mA peak at tt gives 0.07 to 0.15 pJ and 0.3 to 0.5 Vpp at the slow
       corners, where drive is about 0.55 of typical.
     - breaks pulse energy and amplitude
     - Driver, edge combiner and decoupling sized at the slow corners. The switch is 370 um and
       gives about 60 mA at ss_hot.
     - pulse bench: pulse_vpp, pulse_energy
   * - 2
     - The gated rail droops while the last stage charges the driver gate, and BB peaks 10% low.
     - breaks pulse energy at ss
     - Every stage that drives more than about 20 fF, and the NOR that drives BB, is on the full
       rails. BB peaks at 1.01 VDD or more at every corner.
     - bb_peak (pulse bench)
   * - 3
     - The model's rectangle taken as peak current times 50 ohm and BB's width is off by -38% to
       +73% of E_P across corners.
     - breaks model agreement
     - The model will take the equal-energy rectangle of the drain current and Z21 from an AC run.
       The model is not built yet and is on the pending list.
     - model bench (pending)
   * - 4
     - The baseband width is a difference of lv delays, so it spans about 55 to 127 ps over the
       corners, and a sinc null can fall in band.
     - risk to band and E_P
     - The band edges and E_P are judged at every corner, and the pulse bench prints bb_ps. The
       width is 95 ps at tt, 75 ps at ff_hot and 150 ps at the slow corners; the band stays
       3.4 to 9.1 GHz.
     - pulse bench: band_low, band_high, band_width, bb_ps
   * - 5
     - Wake-up scaled from tt misses the slow lv delays and reaches 1.9 to 2.1 ns at ss_hot.
     - risk to wake-up
     - Each part budgeted at ss_hot. The delay line runs on the gated rails, so CKD follows the
       rails' recovery, and CKD's margin over the rails is a row.
     - wake_up and rail_margin (pulse bench)
   * - 6
     - A symmetric latch may power up set, or clear with the gated rails near 0 V, so the first
       pulses are extra, missing or weak.
     - breaks the function
     - A reset-dominant latch whose hold device is weak on the GO side, and a power-on clear from
       an sg13_hv pull-up on a MIM timing capacitor. The clear holds while VDD is under the hv
       threshold and for about 0.2 us after a 1 us ramp at tt.
     - startup bench at tt and ss_cold: startup_quiet_fast, startup_first_fast,
       startup_quiet_slow, startup_first_slow
   * - 7
     - The drain rings 0.5 to 1.3 V above VDD after the pulse, above the sg13_lv ratings at ff_hot.
     - breaks reliability
     - An sg13_lv cascode with its gate on VDD (an sg13_hv cascode gives too little current at a
       1.2 V gate). The rows hold the design's own limits of 2.0 V drain-source and 1.65 V
       drain-gate, above the kit's sg13_lv VDS_MAX of 1.6 V.
     - drain_max, drain_gate_max at ff_hot (pulse bench)
   * - 8
     - A plain pulse total reads 4 for a missed edge plus a stray pulse.
     - a broken macro could pass
     - The train bench counts rising-edge windows with exactly one OUT pulse and one BB excursion,
       less every pulse elsewhere, and prints the extras apart.
     - function_tt, function; planted fault bn_tap_early
   * - 9
     - If EN never falls, standby power and the pulse count still pass.
     - a broken circuit could pass
     - The standby bench prints EN at the end of a 1 us hold after a pulse.
     - switch_release (standby bench)
   * - 10
     - The idle balance of the rails takes milliseconds, hours of CPU as a transient.
     - breaks the CI time aim
     - Every bench starts from a DC operating point with the latch set by a nodeset and the
       switches open. A run whose operating point fell back to a transient fails in its post
       script.
     - every bench's post script
   * - 11
     - lv buffers for the switch gates leak 2 to 3 uW at ff_hot against a 0.3 uW budget.
     - risk to the budget
     - Control stays sg13_lv, budgeted at ff_hot. The whole macro draws 3.9 uW at ff_hot.
     - standby_power_fast (stretch)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The baseband sigma bench simulated the delay line, edge combiner and driver gate as separate
       leaves, so an extracted core, drawn as one cell, would have no place in it and the row could
       pass on the schematic while failing on the layout.
     - risk to baseband sigma on the extracted core
     - The core (control, switches, delay line, edge combiner and driver) is one subcircuit,
       gon_core, with BB as a pin. The macro and the sigma bench both instantiate it, so an
       extracted core replaces it in both.
     - baseband_sigma (bbmc bench)

Review of the first cut
-----------------------

The first cut met every row at the four corners on the schematic, but with margins that a drawn
core would not keep. The review re-ran copies of its benches with added wire loads, more mismatch
seeds, a power cycle and six crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The baseband width at ss_hot was 153 ps, past the top of the amplitude's curve against
       width, and a few fF more on the slow BN front stages took the amplitude under 0.7 Vpp.
     - breaks amplitude and energy once drawn
     - The core is drawn, and every macro bench simulates its extraction. Part of the width now
       comes from a 180 ohm rppd resistor, which the MOS corners do not scale, so the width spreads
       1.6 to 1 from ss_hot to ff_hot instead of 2 to 1. The resistor's length was chosen from the
       width sweep on the extracted core, at the top of the ss_hot amplitude's curve.
     - pulse bench; ``make sweeps`` (width sweep in ``doc/tau_sweep.csv``); crossings
   * - 13
     - The train printed only a count, so a weak second pulse at ss_hot passed.
     - a bench passed a broken circuit
     - The train bench prints the least amplitude and energy over its four windows.
     - train_vpp_min, train_energy_min (train bench)
   * - 14
     - Width sigma was 3.9 ps on seeds 1 to 30 but 4.9 to 5.0 ps on later seeds, because A and BN
       ran through separate chains whose mismatch added.
     - risk to baseband sigma
     - BN branches off A's chain after two shared stages, so their mismatch cancels in the width;
       one stage forms A and two form BN.
     - baseband_sigma, baseband_sigma_120 (bbmc bench)
   * - 15
     - After a short power cycle the power-on clear held 0.3 to 0.4 V and did not re-arm.
     - breaks the power-on clear
     - The timing capacitor now hangs from VDD and decays through a long sg13_hv NMOS, so a rising
       supply lifts the timing node and a falling one drives it under ground. The clear holds to
       the end of the supply's return after 5 us off.
     - por_held_cycle, cycle_quiet, cycle_first (startup bench at tt, ss_cold, ff_hot)
   * - 16
     - The 338 pF of decoupling was never simulated against a supply feed, and its area was eleven
       times the core's.
     - area and supply droop
     - Every macro bench feeds VDD through 1 ohm and 1 nH. The decoupling was swept against the
       baseband peak and the slow-corner amplitude on the extracted core and is now 168 pF
       (20 capacitors of 75 um), beside the driver in the filter cell; 16 held the four corners but
       left the peak at 0.970 VDD at ss_hot_bcs.
     - bb_peak, pulse_vpp; ``make sweeps`` (``doc/decap_sweep.csv``)
   * - 17
     - The drain rows ran at ff_hot only, but the drain rings higher at ff and -20 C.
     - risk to reliability rows
     - Both drain rows hold at every corner, and the crossing at ff, -20 C and 1.32 V runs them.
     - drain_max, drain_gate_max; crossings

Review of the model and the modulation logic
--------------------------------------------

The model, the modulation logic, its testbenches and the flow script were reviewed once they ran,
by working cases through the stored block runs and through Icarus.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - At 200 MHz an OOK one is taken at 17.5 ns. rst_n falls at 20.5 ns and rises at 21.5 ns with
       bit_valid held high, and ck_pulse rises again at 22.5 ns, 5 ns after the last CK edge. The
       testbench moved rst_n only on falling clock edges and so never made this case.
     - breaks the macro's CK timing
     - After a reset, bit_ready stays low for SLOT_CLOCKS clocks, so the first pulse comes at least
       10 ns after the release. A reset asserted within 2 ns after a pulse starts can still cut CK
       short and move band_sel under that pulse, which the datasheet states as a usage rule.
     - logic_bench, with resets at random sub-clock offsets
   * - 19
     - With ck_pulse, or busy, left out of the reset branch, the reset test still read no unknown
       output, because Icarus takes if (X) as false while rst_n is unknown.
     - a bench passed a broken design
     - The reset test also runs on the Yosys gate netlist of gon_mod, whose cells carry X.
     - logic_reset (RTL and gate netlist)
   * - 20
     - The stream check left out the GPS bands of 47 CFR 15.517(d) (-85.3 dBm in 1 kHz), where each
       spectral line falls whole. At the highest rates first printed, 26.5 Msymbol/s of OOK and
       13.5 of PPM at tt, the worst line there was 6 dB over, and 10 dB over at ss_hot.
     - wrong datasheet figures
     - The limits carry their own bandwidths: 15.209 under 960 MHz in 120 kHz, the indoor mask in
       1 MHz and the GPS bands in 1 kHz. The rates fell to about 13 Msymbol/s of OOK and 7 of PPM.
     - model tests; model bench
   * - 21
     - The rectangle's spectral peak is 0.9 to 1.9 dB below the transistors' pulse spectrum, so the
       highest rates from the model alone were 10 to 25% too high under the first mask.
     - wrong datasheet figures
     - The model bench also puts the transistors' pulse spectrum through the same stream formulas
       and prints both rates. The datasheet gives the lower as the limit.
     - model bench
   * - 22
     - The model bench's width spread uses the specification's 5 ps, not a measured sigma, and
       applies the baseband width's sigma to the drain current's rectangle.
     - labelling
     - The datasheet gives the spread at 5 ps and at the 120-sample sigma of the same run, and says
       that the baseband sigma is taken as the rectangle's.
     - datasheet

Checked and found sound: the equal-energy rectangle and the energy sum (the currents' own spectra
through the same Z21 give the transistors' E_P within 1.5%), the OOK and PPM spectral weights, the
P(PRF) line and efficiency, the refusal of failed or garbled block runs, the 10 ns spacing of a PPM
late pulse followed by an early one, and the flow script's refusal of a failed step or an
unparsed figure.

Review of the drawn core, the model and the second band
--------------------------------------------------------

The faults below were found in the runs of the drawn core's extraction, in the model's figures at
every corner, and in the plan for the second band before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - After the switches open, their turn-off charge leaves VDDV above VDD and VSSV below VSS,
       and the weak keepers take microseconds to bring them back.
     - risk to the idle levels and standby power
     - Stronger sg13_hv keepers in gon_psw (2.1 um by 0.4 um on VDDV, 1 um by 0.45 um on VSSV)
       return both rails within 14 mV from 10 ns after EN falls, against 107 and 69 mV before,
       for 0.024 uW more at ff_hot (schematic core).
     - vddv_release, vssv_release (standby bench, every corner)
   * - 24
     - The model's equal-energy rectangle of the drain current put its first null at the top of the
       band at the slow corners, and its E_P was 28 to 34% low there.
     - breaks model agreement
     - The model takes a trapezoid of the drain current, with its width at half height, its 10 to
       90% edge and a height that keeps the charge.
     - model_agreement, band2_model_agreement at every corner
   * - 25
     - The standby bench lost its DC operating point at tt and -20 C, a crossing that the sign-off
       corners do not hold.
     - a bench that cannot run at a crossing
     - At -20 C gmin stepping failed on nodes that only MOS devices hold (first the bank plates,
       then the idle balance). Each bank plate has an sg13_hv diode against its follower, and the
       macro's configuration sets rshunt to 1e13 ohm, under 0.1 nW in all. tt_cold and ff_cold
       were added to the crossings run, which runs the standby and model benches there in both
       bands, and a lost operating point fails that run.
     - ``make crossings`` (standby and model at tt_cold, ff_cold)
   * - 26
     - The planned band 2 of 3.3 to 5.9 GHz cannot hold 0.7 Vpp at ss_hot with 0.25 nH at D.
     - breaks band-2 amplitude
     - The banks and the drain inductors were chosen by the band-2 sweep on the drain currents of
       pulse runs. The drain inductors are 0.6 nH each (0.3 nH at D), band 1 was raised about 4%,
       and band 2 runs about 3.6 to 7.5 GHz at tt. A bank at D is needed, because banks at P and
       OUT alone moved only the upper edge.
     - band2_vpp, band2_low, band2_high, band2_separation; ``make band2-sweep``
   * - 27
     - An open bank still hangs its capacitance, in series with the switch's drain capacitance,
       on D and P, and lowers band 1. A switch small enough for a small residual has too much
       on-resistance for band 2.
     - risk to band 1 and band-2 energy
     - Each bank is sized by its open residual, 0.3 of the bank at D and 0.25 at P, and the fixed
       capacitor at its node is smaller by that residual. The kit's sg13_lv switch gives
       866 ohm um on and 0.66 fF/um off at ss_hot (0.58 ps), so the D bank's residual fits under
       C1.
     - band_low, band_high, band_width in band 1; band 2's rows
   * - 28
     - In band 1 an open plate floats. The bank leaks through the switch, and the plate rides the
       ring at D and P below VSS, into the switch's drain junction.
     - risk to standby power and reliability
     - Each plate is biased by an sg13_hv follower that BAND high turns off, against a long
       sg13_hv diode, at 0.44 to 0.66 V over the corners.
     - bank_vds_max, bank_vdg_max, bank_plate_min and their band-2 rows; band2_standby_power,
       band2_standby_power_fast
   * - 29
     - The model bench put the corner's parameters ahead of the deck's body, so the deck's own
       band=0 won, and its band-2 runs simulated band 1.
     - wrong model figures
     - The composed decks take every sign-off parameter after the body. The pulse and filter runs
       echo their band, and the bench refuses a run of the other band.
     - model unit tests (parameter order, band echo)
   * - 30
     - gon_mod could start a symbol 5 ns after band_sel moved, while the banks were still
       settling.
     - breaks the first pulse in a new band
     - bit_ready stays low for SETTLE_CLOCKS clocks (1 us at 200 MHz) after band_sel moves. The
       macro's behavioural model flags a CK edge within 1 us of a change of BAND, and the
       testbench changes bands between frames. The reset usage rule is in the datasheet.
     - logic_bench; band_change_vpp, band2_change_vpp (bandchange bench)

The datasheet also had gaps. It did not say which stages are gated, gave standby power only for
the whole macro, and gave no figure for the supply at the macro's pin. It now names the gated
stages and has a table of P0Hz by block, to be filled from the standby bench. The pulse bench
prints the dip and ring of VDD at the pin, behind 1 ohm and 1 nH, and the datasheet gives both at
every corner in both bands.

Review of the second band and the standby power as built
--------------------------------------------------------

With the second band built, a clean clone passed sign-off in both configurations. This review
reran the crossings in both bands, the model at two points of the range, and the standby deck's
idle operating point with the gated rails switched, tied and without their keepers, and then read
the plan for the drawn passives, the standby gating and the modes against the cells as built.
Faults 31, 36, 37 and 39 are closed by the standby work and 38 by the modes work, both still to
come; until then each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - P0Hz at ff_hot is 7.34 uW with the gated rails switched and the same with them tied to
       VDD and VSS (0.108 uW at tt both ways). The keepers of fault 23 hold the rails at the
       supplies, and the devices that leak (the NOR's 560 um pull-up, the driver's switch, the
       open bank switches) sit on the full rails.
     - the gating saves nothing
     - To come with the standby work: stacks in the edge combiner and the driver, banks that
       leak less, a cure of fault 23 that does not bypass the switches, and P0Hz at most 1.5 uW
       at ff_hot and 0.05 uW at tt.
     - ``signoff/pending`` (standby_gating)
   * - 32
     - The crossings record was the band-1 run of the day before, with five crossings and no
       band, while the README spoke of both bands at six.
     - a record that does not match the design
     - ``doc/crossings.md`` is rewritten by its generator on the design as it lands, both bands
       at six crossings, failures included.
     - ``make crossings``
   * - 33
     - The planted output-capacitor slip (ten times the last shunt capacitor) was dropped from the
       faults once it no longer failed a row, and a slip that is caught took its place.
     - a miss hidden
     - The patch is back in ``tests/faults`` and the datasheet lists it as not caught, with its
       amplitude at ss_hot and the reason.
     - the datasheet's verification section
   * - 34
     - Band 2 keeps band 1's lower edge (3.61 against 3.76 GHz at tt) and moves the upper edge
       from 8.73 to 7.50 GHz, but the datasheet called it a lower band.
     - a document that overstates a mode
     - The datasheet describes band 2 as band 1's lower edge with its upper edge near 7.5 GHz at
       tt, for a receiver or a region whose band ends there.
     - datasheet
   * - 35
     - bb_peak was 0.9723 VDD at ss_hot_bcs against 0.97, the thinnest row, and both the gating of
       the NOR and a drawn decoupling with more series resistance move it first.
     - risk to the next changes
     - The drawn decoupling was sized against it by the decoupling sweep, with the channel
       resistance of the MOS capacitors added, and bb_peak is held on the extracted gon_fcap.
     - bb_peak, band2_bb_peak; ``make sweeps``
   * - 36
     - An idle-off device on a gated rail that drifts breaks the release rows: the 0.71 uA of BN's
       and a2's pull-ups at ff_hot would move today's 1 pF VDDV by 148 mV in 1 us, and a rail
       large enough to hold them costs wake-up or E_AC.
     - breaks vddv_release, then wake_up or dynamic_energy
     - To come with the standby work: drifting rails only where the rail's capacitance holds the
       leak within 50 mV for 1 us, stacks for the large stages, release rows on every gated rail.
     - ``signoff/pending`` (standby_gating)
   * - 37
     - A cascode gate lowered in idle gives up 0.33 to 0.43 pC at ss_hot while the drain current
       flows and would dip about 0.3 V, and the pulse deck measures the cascode's drain-gate
       voltage against VDD.
     - breaks dynamic_energy or band2_vpp; a row on the wrong node
     - To come with the standby work: the trade between idle leak and gate energy recorded, a row
       on the gate's lowest level during the pulse, and Vdg taken against the gate node.
     - ``signoff/pending`` (standby_gating)
   * - 38
     - Every CK edge lies on the logic's 5 ns grid, so the stream keeps lines at every multiple of
       200 MHz whatever the code, and those at 1.2 and 1.6 GHz fall in the GPS bands.
     - a mode that cannot do what it is for
     - To come with the modes work: the logic on a 250 MHz grid, the model taking each line at its
       own frequency, and frames that leave the least CK period at their ends.
     - ``signoff/pending`` (modes)
   * - 39
     - No row holds the standby saving: a cascode gate's pull-down on the wrong enable leaves
       P0Hz near 2.7 uW at ff_hot and nothing fails.
     - a bench passes a broken circuit
     - To come with the standby work: rows on P0Hz at ff_hot and tt and on each block's idle
       power, and a planted fault that leaves one stack's idle gate at its active level.
     - ``signoff/pending`` (standby_gating)
   * - 40
     - Each of the kit's inductor cells carries a keep-out about 30 um beyond its outer turn, so
       four inductors take 0.13 to 0.15 mm2 and the macro does not fit the first area budget.
     - a budget that cannot be met
     - The floorplan places the kit's inductor cells with their keep-outs clear of every other
       shape, and the macro's area is taken from it. D keeps two 0.6 nH inductors, because a
       single 0.3 nH one lies below the specification's 0.4 to 1.5 nH.
     - ``make floorplan``
   * - 41
     - A 1 ns CK low after a 9 ns high makes no pulse at ss_hot: the edge detector's delayed CK
       has not recovered.
     - lost pulses inside the stated conditions
     - Least CK low time 1.5 ns; circuit unchanged.
     - lowtime bench, both bands

Changes to the architecture during the first cut
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 30 18

   * - #
     - Failing case
     - Severity
     - Change
     - Covered by
   * - A
     - A NOR followed by a tapered inverter string cannot carry a pulse of one FO4 delay (70 ps at
       tt in this kit): the pulse died in the second stage, and a skewed taper widened it to
       232 ps.
     - breaks the function
     - A and BN are tapered as steps and drive one full-rail NOR that drives BB directly.
     - pulse and train benches; bbmc
   * - B
     - Neither the filter's impedance at D nor an sg13_hv cascode holds the sg13_lv ratings at
       ff_hot while keeping E_P at the slow corners.
     - breaks reliability or pulse energy
     - The driver is an sg13_lv switch under an sg13_lv cascode. The first inductor is two 0.5 nH
       inductors in parallel, and the filter's decoupling is 338 pF.
     - drain_max, drain_gate_max, pulse_energy
