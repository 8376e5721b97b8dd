CHUQ design review findings
===========================

1 Plan review
-------------

The table below keeps each finding of the plan review with its failing
case, its severity, the fix taken into the design (or the reason for
none), and the run that covers it. Unless a run is named otherwise, the
figures come from `signoff run signoff/chuq.toml` on the extracted core
at the corners tt, slow_hot, slow_cold and fast_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 28 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R1
     - DET settles with (detector output resistance + gate on-resistance) x 10 pF, not the detector filter, and mid-rail levels pass neither gate device at slow_cold.
     - high
     - Detector outputs sit at 0.13 to 0.20 V so the n device conducts. Detector plus gate resistance is at most 1 kohm. RF-off readings come first with a long time step, and each SEL code is held 100 ns.
     - `gate_sweep` (schematic design aid) at slow_cold: 609 ohm detector plus gate (limit 1 kohm), at least 4.4 mS over 0 to 0.3 V. `testmode` on the extracted core at every corner: DET drifts at most 0.24 % of its corrected reading over the last 20 ns of each RF-on window, and the rows are met at 0.066 dB and 0.25 degrees.
   * - R2
     - Resistor and HBT corners paired so that the gain and loop-gain extremes were never run.
     - high
     - Locked corners pair them against each other (slow_hot gain corner, fast_cold loop-gain corner).
     - Rows gain and stability at every corner on the extracted core: least gain 6.87 dB at slow_hot, least mu 1.0003 at fast_cold.
   * - R3
     - A DC-coupled feedback resistor sets the stage current to (VCC - VBE)/Rc whatever the mirror asks.
     - high
     - Each feedback resistor has a series cap_cmim, each base is fed from its mirror node through 2 kohm of rppd.
     - `bias_step` on the extracted core at every corner: every stage within 1.70 % of its mirror target at IGC 100 and 10 uA, at most 0.0034 uA with both bias currents at zero (rows stage_current_*). Rows gain_control_range (17.8 dB worst), power (21.4 mW) and input_return_loss_off (15.9 dB worst) are met.
   * - R4
     - Unequal output match of the hybrid returns equal amplifier reflections unequally, and the sum path of the detector network pulls the phase.
     - high
     - The hybrid share is judged with its real loads. Amplifier input reflection at most 0.18 when on. Network resistors are 4.5 kohm and the phase network is centred 0.4 degrees high.
     - `core_match` on the extracted core: on-state input reflection 0.203 to 0.244, over the 0.18 line (row amp_input_reflection_on, open after three attempts, doc/failures/core-input-reflection.rst). `sparam` with the extracted amplifiers and network: at most 0.44 dB and 2.77 degrees nominal, and 0.71 dB and 4.05 degrees over 30 samples at every corner.
   * - R5
     - Q-12 inductors make the hybrid lose more than budgeted, with a high-pass to low-pass loss slope at the slow corner.
     - medium
     - Hybrid loss line 5.7 dB at its worst corner. Each output path holds one high-pass and one low-pass section, so the loss slopes cancel.
     - `hybrid` alone with its plate loads at the four corners: through loss at most 4.90 dB, amplitude at most 0.45 dB, phase at most 1.53 degrees.
   * - R6
     - Input return loss fails with the amplifiers off, set by the hybrid output mismatch and the rppd corner.
     - medium
     - Hybrid alone at least 12 dB at every corner. Amplifier input reflection at most 0.5 when off, set by a 150 ohm shunt to ground.
     - `hybrid` alone: input return loss at least 16.3 dB into 50 ohm at every corner. `core_match` on the extracted core: off-state reflection at most 0.484 (slow_cold). Row input_return_loss_off at every corner: 15.9 dB worst. `make model-reflection`: with 0.5 on each input at any phases RFIN reads 5.94 dB, with equal phases at least 14.36 dB, and the row holds while the two phases differ by at most 41 degrees (finding M2, new row amp_input_reflection_off_phase).
   * - R7
     - The sign of the phase imbalance was undefined, so a true 3 degree error could read as 6 degrees of disagreement, and a falling detector flips every reading.
     - medium
     - Every figure compared with the detectors is the folded magnitude of the I to Q angle less 90. Corrected readings must rise with power, and a reading that is not positive stops the readout.
     - `tests/test_readout.py`: known answers at +93 and -93 degrees, negated readings refused, factor-of-2 and swapped-sign cases. All pass.
   * - R8
     - The CI time budget did not add up.
     - medium
     - Runs are counted per bench and corner, faults are aimed at short rows.
     - One whole `.ci/run` in a clean clone under GNU time, section 8.
   * - R9
     - With the amplifiers off each collector reaches vce_max of 1.6 V at fast_cold.
     - low
     - None in the circuit. The base is held low by its mirror, so BVCER applies.
     - `make crossings` on the extraction: the -20 dBm transient with both bias currents at zero at fast_cold printed ngspice's limit of 500 safe-operating-area warnings between 5.3 and 20.8 ps, all of them ``|Vce|`` over 1.6 V on the 140 amplifier units, at most 1.60017 V, which is the rail itself. The sparam_off operating point printed none. Image rejection with the amplifiers off is 25.3 dB (doc/crossings.rst, section 4).

2 Second review
---------------

Three further cases of a second reading of the plan and the
specification are kept below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 28 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - S1
     - A swapped quadrature (QOUT leading) reads 90 degrees after folding, so every phase and image-rejection figure passes while the downconverter keeps the image.
     - high
     - The sparam and hybrid figures use the signed angle of IOUT relative to QOUT with +90 degrees as target, and the function figure is 10 log10 of the wanted over the image sideband, which goes negative for a swapped pair. Only the comparison with the detectors folds the angle. The model, when written, must use the signed angle too.
     - Planted fault swapped_quadrature (hyb_i and hyb_q crossed into the core) is caught by the row function_typical at -32.6 dB. Tests in `tests/test_sparam.py`, `tests/test_irr.py` and `tests/test_post.py` hold a swapped pair to near 180 degrees and to a negative rejection.
   * - S2
     - Nothing holds the extracted core to the binding rows, since the locked rows judge schematics.
     - high
     - chuq_core is drawn and listed with its layout key in signoff/chuq.toml, and its five children are not, so every binding-row bench, mismatch samples included, runs on its extraction at every corner.
     - `signoff run signoff/chuq.toml`: every binding row is met on the extracted core (section 2 of the README).
   * - S3
     - Detector accuracy is judged only with three identical detectors, while conversion-gain and resistor mismatch move the readout directly.
     - high
     - The detectors and network resistors are sized for matching, and the project rows detector_mismatch_amplitude and detector_mismatch_phase hold the detector group to 0.5 dB and 5 degrees over 30 fixed-seed samples at every corner.
     - `det` on the extracted core, worst of 120 samples: 0.27 dB and 2.55 degrees, both at slow_hot (this revision).

3 First-cut review
------------------

The first transistor build was read as netlists, benches and waveforms.
Its findings are kept below.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 28 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - F1
     - The first RF-on reading of testmode was taken at about three time constants of a 30 ns settling (slow_cold: P_I 1.4915 mV read, about 1.530 mV settled).
     - medium
     - The node is the amplifier bias under RF: at -20 dBm the stage-2 current rises and IOUT settles with about 55 ns at slow_cold, while the detector gate bias adds a smaller 25 ns part. The RF is applied under SEL 00 before the first reading, in the bench and in the tester procedure, first for 550 ns and now for 300 ns (P2 in section 8).
     - `testmode` at every corner on the extracted core prints the DET drift over each reading window, RF on and off: at most 0.10 % (RF on) and 0.15 % (RF off) of the corrected reading in the clean-clone run of section 9. Rows detector_amplitude_error and detector_phase_error: 0.085 dB and 0.28 degrees worst.
   * - F2
     - The power row was read before the rail current settled (21.21 mW read, 21.46 mW settled at tt).
     - medium
     - The power-up transient runs to 3 us and the power is read over 2.5 to 3 us, with the drift against 2 to 2.5 us printed.
     - `power` at tt on the extracted core: 21.41 mW, drift 0.000 %.
   * - F3
     - The stability row read the passive low-frequency limit of a stand-in load, and the helper loops of chuq_bias had no stability figure.
     - medium
     - stability is a two-port of the core from hyb_i to IOUT with hyb_q and QOUT in 50 ohm and the real detector network, and prints the least mu where ``|S21|`` is above -10 dB. `bias_step` steps IGC and IREF by 10 % with 1 ns edges and prints overshoot and ringing of the mirror nodes and stage currents.
     - `stability` at every corner: mu_min 1.0003 at 10 MHz, least mu with gain 1.002 to 1.005, at least 2.0 from 4 to 8 GHz. `bias_step`: ringing at most 0.00001 %, overshoot under 0.06 % except bias1 at fast_cold, 14.8 % against 10 % at that revision, since met by the integrator zeros of section 7, C1 (4.68 %).
   * - F4
     - The make targets ran ngspice through a corner header of their own.
     - low
     - The make targets call `signoff sim signoff/chuq.toml BENCH --corner CORNER` and read its run folder. chuq/ngspice.py is removed.
     - `make sparams` at tt gives the same gain as the sign-off run (11.11 dB).
   * - F5
     - Covering runs of the amplifier input reflection, hybrid and stage currents were not in CI.
     - low
     - Rows of the project's own on the core: amp_input_reflection_on and _off (core_match), stage_current_max_gain, _min_gain and _off (bias_step). The hybrid alone is a make-target run with recorded results (doc/crossings.rst).
     - On the extracted core at every corner: on-state reflection 0.244 (unmet, see R4), off-state 0.486, stage currents within 1.70 %, off at most 0.0034 uA.
   * - F6
     - The CPU time did not fit a 2-core machine (detector group 34 s a run, 120 runs).
     - medium
     - The detector-group bench reads the three detector outputs at once in one RF window with offsets from operating points.
     - `det` takes about 9 CPU seconds a run. The whole CI is in section 8.
   * - F7
     - The detector-group bench stood in an ideal current source for chuq_bias.
     - low
     - The bench drives IOUT and QOUT of the core, so chuq_bias sets the detector gate bias.
     - Rows detector_mismatch_amplitude and detector_mismatch_phase on the extracted core: 0.27 dB and 2.55 degrees.

4 Layout, model and CPU review
------------------------------

The layout, model and CPU plan were read before the core was drawn. The
findings are kept below.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 28 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - L1
     - The detector readout needs its three nodes matched to a fraction of a femtofarad; 1 fF on the sum node moves the derived phase by about 4 degrees.
     - high
     - Each detector with its node, feed, gate and transmission gate is one drawn cell, placed I, S, Q with Q mirrored and S the same shapes. No IOUT or QOUT wire enters the opposite half, and each node lies under grounded Metal2 and Metal3.
     - Row detector_node_match of signoff/chuq_core.toml (`detnodes` on the extracted netlist): det_i 4.0489, det_q 4.0489, det_s 4.0508 fF, spread 0.0019 fF. Row detector_opposite_coupling: no capacitance extracted between a node and the opposite output.
   * - L2
     - The CPU budget did not close (about 230 CPU-minutes).
     - high
     - The detector group reads the three outputs at once. swapped_quadrature is aimed at function_typical, the layout fault at lvs, decoder_swap at logic_bench and hybrid_shunt_slip at model_phase_agreement.
     - One whole `.ci/run` under GNU time, section 8.
   * - L3
     - Benches that include a child file bypass the extracted core.
     - high
     - Every bench that judges a row includes chuq_top or chuq_core. amp, bias_op, gate_sweep and hybrid include a child, say so in their header, judge no row and are not run by signoff.
     - stability, det, core_match, bias_step and the whole-circuit benches run on the extraction at every corner (section 1 and 2 rows).
   * - L4
     - A model made only of simulated blocks agrees with the circuit whatever the circuit.
     - medium
     - The compared form holds the hybrid in its element form (sized values, Q-12 inductors, the corner's cap and rppd scales simulated at the corner, plate, wire and output-run loads) and the extracted core as a four-port simulated at the corner. The Monte Carlo draws the core as I and Q pairs with the covariance of its 30 samples.
     - Row model_phase_agreement at every corner: 0.062 to 0.069 degrees. Fault hybrid_shunt_slip (XL8 written with the value of XL7) caught at all four corners, 3.57 to 3.90 degrees. `make model-mc` (doc/model.rst): amplitude imbalance worst 0.13 % 0.61 to 0.96 dB, image rejection yield 100 % at 22.8 dB, per-seed agreement with sparam within 0.032 dB and 0.23 degrees.
   * - L5
     - The schematic hybrid missed the cap_cmim bottom plates that fall on the Q path alone (about 12 fF each, 1.4 degrees at 6 GHz).
     - medium
     - The sizer carries each plate on the node where it lands (7.136 aF/um2, 27.527 aF/um, 0.6 um Metal5 enclosure), with a test against CH worked by hand (12.196 fF), and the phase network is recentred with them (ring 5.68 GHz, high-pass T 4.73 GHz, low-pass pi 4.80 GHz). chuq_top keeps only the 100 um runs from the hybrid to the core edge (7.4 fF each).
     - `hybrid` at the four corners (R5), and `sparam` on the extracted core: nominal phase imbalance 1.54 to 2.78 degrees, 3.69 degrees worst with samples.

5 Findings of the drawn core
----------------------------

The crossings, the extraction and the sign-off runs of the drawn core
found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 28 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - V1
     - With VTEST off in receive mode the detector-bias sink saturated, and its base current on the shared reference base lifted the stage-2 current by 18 % (0.435 V collector drop at the headroom corner).
     - medium
     - An nmos in the sink's emitter opens with VTEST off. The sink's base sits on br2 since T2, and the reference base resistor (48.2 um) carries its base current.
     - `make crossings` on the extraction: stage 2 carries 4.015 mA with VTEST on and 3.998 mA off at tt, 3.954 and 3.923 mA at slow_cold, against 4.03 mA rising to 4.72 mA before (doc/failures/bias-vtest-off.rst).
   * - V2
     - signoff takes a command bench's figures only when the command reads the extracted netlist, so the own LU.b and wide-metal measurement on the GDS cannot be a sign-off bench.
     - low
     - The reason was untrue (L9 below): a command bench with no cell and no_corners is accepted. The measurement is now the bench layout_rules of signoff/chuq.toml, and its rows are met.
     - Bench layout_rules on the drawn core: 157 N+ areas, 0 LU.b violations, 0 wide-metal violations. tests/test_rules.py holds each bound broken by 0.01 um on each side.
   * - V3
     - The kit's rppd PCell draws no body shorter than 0.5 um, so the 40 um by 0.4 um series input resistor would have been drawn 25 % high with LVS still matching.
     - low
     - The resistor is 45 um by 0.5 um in both the schematic and the layout.
     - LVS of chuq_core (doc/failures/layout-rppd-minimum-length.rst).

6 Findings of the model, logic and test procedure
-------------------------------------------------

The model, the logic flow, the test procedure and the bad-input records
found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 28 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - M1
     - The core four-port and the whole circuit, simulated in two decks, drew different mismatch at the same seed, because ngspice draws in netlist order and the core deck lacked the hybrid (0.63 degrees apart at seed 1).
     - medium
     - One deck places chuq_top once in the sparam bench's order, with links between the hybrid outputs and the core inputs that are closed for the whole circuit and opened for the four-port.
     - `make model-mc`: per-seed agreement with sparam within 0.032 dB and 0.23 degrees at every corner (doc/failures/model-sample-draws.rst).
   * - M2
     - With 0.5 on each amplifier input at opposite phases, RFIN return loss falls to 5.94 dB, so the 0.5 budget alone does not close the off-state row.
     - medium
     - The two inputs are mirror images, and a project row holds the phase difference of their off-state reflections to at most 41 degrees, the largest at which the row holds at every cap and resistor scale.
     - Row amp_input_reflection_off_phase (core_match) at every corner, and `make model-reflection` (doc/model.rst, doc/failures/model-off-reflection-phase.rst).
   * - T1
     - Reading the low-gain setting at 10 dB more RF reads the gain-control range 5 to 6 dB short, because the first stage at 0.3 mA expands under drive.
     - medium
     - The tester reads both settings at -20 dBm, and its limit is 8.2 dB.
     - `make gc-readout` (bench gc_readout) at tt and slow_hot: the detectors read 18.0 and 20.1 dB against 19.2 and 20.6 dB of AC range (doc/failures/gc-readout-expansion.rst).
   * - D1
     - The stock power grid stopped the floorplan (PDN-0185) on a core sized from utilisation.
     - low
     - A fixed 100 um die with a 60 um core.
     - Bench flow: routed with 0 violations (doc/failures/flow-pdn-core-width.rst).
   * - D2
     - Icarus 13 refuses the kit's cell models (ifnone on edge-sensitive specify paths).
     - low
     - The logic bench compiles a copy of the models without their specify blocks, whose path delays are all zero, and stops if the copy holds no cell.
     - Bench logic: 210 checks on the RTL and 210 on the routed netlist, 0 failures. Fault decoder_swap caught with 96 failures (doc/failures/logic-icarus-specify.rst).
   * - D3
     - The reset test's watch for unknown outputs compared $time, rounded to 1 ns, with zero and could miss an X in the first half nanosecond.
     - low
     - The watch compares $realtime.
     - Bench logic, with an X and an undriven output planted in scratch copies of the RTL, both caught (doc/failures/logic-reset-watch-time.rst).

   * - B1
     - After +10 dBm is removed the front end takes 360 ns at slow_cold to return within 0.1 dB and 0.5 degrees, and its first 20 ns read 7.7 dB of imbalance.
     - low
     - No circuit change. The datasheet and the tester procedure ask for 1 us after any overdrive.
     - `make bad-inputs` at tt and slow_cold (doc/bad_inputs.rst). The fast_cold run and a tt run with gear integration were stopped unfinished.
   * - B2
     - With IGC open at slow_cold the stage-2 current rises 9 % (4.31 mA), about 0.40 V of collector drop, likely through the saturated stage-1 helper's base current on XRR2.
     - low
     - None. No row covers an open IGC, and the path was not probed.
     - `make bad-inputs`, bench bad_pins at slow_cold.
   * - B3
     - The core compresses early (input 1 dB point -12.5 dBm at RFIN at 6 GHz) and each output carries its second harmonic at -18.5 dBc at the -20 dBm test level.
     - low
     - None in the amplifier. The detectors read the harmonic too, and the wafer test procedure corrects each band reading for it (T5). The test level is 7.5 dB under compression.
     - `make model-linearity` at tt: model within 0.38 dB of the whole circuit's gain from -20 to +3 dBm (doc/bad_inputs.rst).
   * - T2
     - DET carried 30 uV/rtHz of flicker noise at 1 Hz, which no transient sees, so 95 % of readings lay within 2.5 dB and 22 degrees at slow_hot.
     - high
     - Quiet detector bias chain, 48 alternating pairs of 20 ms readings (doc/failures/readout-noise.rst).
     - testmode: 0.094 dB, 0.56 degrees, nominal die passed in every draw.
   * - T3
     - The phase pass limit took the detector group's worst of 30 samples, at half the test level, as a bound on every die's readout error.
     - low
     - The limits take 95 % bounds, and the procedure says that a die just outside the specification can pass.
     - Wafer test procedure, section 5.
   * - T4
     - The procedure did not say when the VCC current is read; read under the -20 dBm drive it includes the amplifiers' rectification.
     - low
     - The procedure reads the VCC current with the RF off.
     - Wafer test procedure, section 3 (a change to the text alone, no run).
   * - T5
     - The 2.50 degree limit failed good dice over the band: detector mismatch took half the specification, and amplifier harmonics shift the readings.
     - high
     - Larger detectors, a band correction table, limits 0.80 dB and 3.25 degrees.
     - det: screen_band_pass, screen_sample_pass (doc/failures/screen-band.rst).

7 Findings of the drawn core with real pins
-------------------------------------------

The review of the drawn core and of its power and ground plan put
impedances in the pins on copies of the design and read the layout
script against the kit's ratings. Its findings are listed in the table
below with their state in this revision. Unless a run is named
otherwise, the figures come from `signoff sim` of the named bench at the
four sign-off corners on the extracted core, without mismatch samples.
L6, L8, L9, N1, G4 and G5 are answered by the redrawn supply grid, the
power_grid and layout_rules benches and the Makefile of this revision,
and the power_grid and layout_rules rows are met in `signoff run
signoff/chuq.toml`.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 28 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - L6
     - The ground drop of the stage emitter buses starves every stage mirror to about 0.6 of its reference, which a capacitance-only extraction cannot show.
     - high
     - Every unit emitter and every mirror reference has the same Metal2 to TopMetal1 stack onto a TopMetal1 plane over its array. Stage 1 returns to the bottom bar and stage 2 to the top bar, each by a strap of its own. XQR1 senses the stage-1 planes through a TopMetal1 line, and XQR2 with XQB1 and XQB2 the stage-2 planes through a TopMetal2 line, each carrying only its own current and landing near its plane's mid potential.
     - Row power_grid_mirror_drop (bench power_grid at tt, worst-case resistance set, IREF and IGC 110 uA): 0.12 mV (stage 1) and 0.41 mV (stage 2, with the split returns of section 8) against 1 mV. On the first drawn core the same bench read 21.0 and 22.1 mV, and 13.8 and 14.7 mV with typical resistance, which checks the hand estimate (doc/failures/grid-landed-core.rst). The stage-2 sense line now lands on the I stage-2 plane (H3, M1), and its planted fault is starved_reference_landing (1.30 mV, caught).
   * - L7
     - With 50 pH and 0.2 ohm in vss and 1 nH and 0.5 ohm in VCC the amplifier is potentially unstable (mu 0.263 at fast_cold, 0.627 at slow_cold, 0.788 at tt, IGC 100 uA).
     - high
     - Stage-2 degeneration, less gain above the band and temperature-tracking loads were each tried on the extracted netlist at four corners, and resized feedback and loads were run as a check of the cause. Each reaches mu 1 at fast_cold only by taking core_gain at slow_hot under 12 dB, because the gain spreads by 7.6 dB over the corners at fixed mirror currents. No change was kept.
     - Superseded by P1 (section 8), which split the stage-2 returns. On the single pin the row read 0.271 at fast_cold with the redrawn grid (0.263 on the first drawn core) and held up to 20 pH of ground (doc/failures/amp-ground-return.rst).
   * - L8
     - Wires carry up to ten times their rated current (stage 1's collector on 0.3 um Metal1 at 3 mA).
     - high
     - The collector lines widen in steps toward their strap, each collector strap is Metal2 sized for its current, each load meets its strap through a Metal1 and Metal2 block with cuts over all of it, each load is fed from VCC through a via farm of a few hundred cuts a level, and the detector and follower drain strips are widened to 0.26 um. The extra collector metal cost 0.06 dB of core gain at 8 GHz, so the stage-1 feedback resistor was moved to its strap and the stage-2 feedback resistor recentred from 500 to 521 ohm.
     - Rows power_grid_density and power_grid_vcc_drop: 0.786 of the LEF rating (stage-2 collector strap) over every wire and cut above 0.1 mA of vss, vcc, vtest and the four collector nets, and 3.85 mV from the VCC pin to the stage-2 loads. The first drawn core read 14.7 and 428 mV. Row core_gain: 12.02 dB at slow_hot. The planted fault narrowed_supply_strap reads 11.2 mV and is caught.
   * - L9
     - The 'tool:' reason of the three rule rows is untrue, because a command bench with no cell and no_corners can draw and measure the GDS.
     - medium
     - The command bench layout_rules of signoff/chuq.toml, with no cell and no_corners, draws the core into its run folder and measures it. The rows layout_rules_lu_b, layout_rules_wide_metal and layout_rules_measured replace the three rows of signoff/chuq_core.toml, which left the pending list.
     - Rows layout_rules_*: 0 LU.b and 0 wide-metal violations, 157 N+ areas measured. tests/test_layoutrules.py holds a drawn case of known counts and the missing-input cases.
   * - L10
     - With no VCC decoupling in the core, 1 nH in VCC took the imbalance at tt to 1.00 dB and 9.8 degrees.
     - high
     - Six 74 um cap_cmim units (8.1 pF each) from VCC to vss, and two more behind 28 ohm of rppd each as the damped bank, drawn outside both VCC rails with a TopMetal2 vss rail of their own.
     - Rows sparam_pins_amplitude and sparam_pins_phase with the three ground pins of section 8: 0.80 dB and 3.94 degrees (slow_cold). `make pin-sweep` of this revision is in doc/datasheet.rst, section 3.1.
   * - C1
     - The helper-loop integrators had no zero, so bias1 overshot by 14.8 % after an IGC step at fast_cold.
     - medium
     - 300 ohm of rppd in series with XCC1 and with XCC2 (a zero near 265 MHz), drawn.
     - Row bias_loop: least phase margin 77.2 degrees (slow_hot, stage-1 loop at IGC 10 uA). bias_loop_overshoot at most 4.68 % (fast_cold) and bias_loop_ringing under 0.00001 %, both now met with no out_of_reach record. `make crossings` bias runs: met at every crossing with VCC on (doc/crossings.rst, doc/failures/bias-loop-feedthrough.rst).
   * - C2
     - The noise figure was computed at the simulation temperature rather than against a 290 K source.
     - low
     - F = 1 + (F_sim - 1) T_sim / 290, with a known-answer test at 300.15 K in tests/test_post.py.
     - Row noise_figure at tt: 8.917 dB against the 9 dB stretch line.
   * - C3
     - With VCC at zero nothing sank a forced IGC or IREF current, and the datasheet gave a pin voltage of 1.57 V that no run made.
     - medium
     - An npn13G2 base-collector diode from each pin to VCC (base and emitter on the pin), drawn. It carries under 1 pA in normal operation.
     - Row bias_pins: at most 0.843 V with VCC at zero and 110 uA forced (slow_cold), against 1.32 V. The pin voltages at 10 and 110 uA at every corner are in doc/datasheet.rst, section 3 (doc/failures/bias-pin-clamp-emitter.rst).
   * - C4
     - At minimum gain the amplifier input reflects about 0.30, and the return-loss row was judged at maximum gain only.
     - medium
     - The bench sparam_min (IGC 10 uA) for the locked row input_return_loss_min_gain.
     - Row input_return_loss_min_gain: at least 16.2 dB (slow_cold).
   * - N1
     - The README's commands did not work on a fresh clone with an empty HOME, because make neither builds the venv nor depends on the GDS.
     - medium
     - make builds build/venv from requirements.txt, the select logic and the core's GDS as prerequisites and puts the venv first on PATH, and .ci/run only installs Debian packages and calls `make check`.
     - `make` in a fresh clone of this revision with an empty HOME and only PATH, PDK_ROOT, PYTHON_EXE and FLOW_HOME set: exit 0 in 5 min 37 s. `make check` in a fresh clone: section 8.
   * - N2
     - The out_of_reach entries were sentences, so signoff reported an error and no figure for the row.
     - low
     - Each entry of amp_input_reflection_on and stability_pins names one attempt's record file in doc/failures. bias_loop_overshoot is met and has none.
     - `signoff validate signoff/chuq.toml` and the sign-off run, which reports both rows measured and unmet with their figures.
   * - G1
     - A ground port named gnd is node 0 in ngspice, so no bench could put an impedance in the core's ground.
     - high
     - The ground is vss in every cell, in the select logic's netlist and on the layout's pin, and every bench ties vss to node 0 (doc/failures/ground-net-name.rst).
     - stability_pins and sparam_pins print the current of each of the three ground pins, and their posts fail on a shorted or open pin (K3 in section 8).
   * - G2
     - An impedance that both channels share moves the imbalance far more than one channel's gain.
     - high
     - The whole-front-end rows sparam_pins_amplitude and sparam_pins_phase, the damped VCC bank of L10 and the recorded sweep.
     - As L10.
   * - G3
     - A compliance 0.3 V below VCC cannot be met with the follower helpers.
     - high
     - No such row. The datasheet gives the pin voltage at 10 and 110 uA at every corner, and the clamps of C3 hold the pins with VCC at zero.
     - As C3. The pins reach 1.53 V at 110 uA at slow_cold.
   * - G4
     - A drop computed path by path misses the current that shared metal carries.
     - high
     - power_grid (chuq/powergrid.py, chuq/grid.py, layout/gridshapes.py) meshes the drawn vss, VCC, VTEST and collector nets from the GDS, joins them through every cut, injects each device's current from the extracted core's operating point at its drawn contact, and solves the network with scipy's sparse solver. It fails on a short between named nets, on a contact with no shape under it or on metal that reaches no pin, and on current that the terminal map does not account for.
     - Tests in tests/test_grid.py and tests/test_powergrid.py: 10 um of 1 um Metal2 at 1 mA (0.88 ohm and 0.88 mV typical, half the rating), two currents sharing a strap, a wire over its rating, too few cuts, a contact with no shape, missing and garbled inputs. Both planted faults are caught.
   * - G5
     - A drop computed at typical resistance misses the via spread and the corners.
     - medium
     - The network uses the larger of the LEF and typical ITF figure of every layer and cut, raised by 20 % for 85 C (Via1 to Via4 at 24 ohm a cut), with IREF and IGC at 110 uA, once at tt.
     - As L6 and L8. Each VCC feed holds a few hundred cuts a level for this reason.

Layout items that no finding names are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Item
     - State
     - Reason
   * - Dummy units at the ends of the HBT arrays
     - open
     - Not drawn. A dummy at each row end moves the base and collector straps by 6.7 um into the collector loads (rc1 at stage 1, rc2's via farm and rb2 at stage 2), and a dummy row meets the DC-block caps and their tabs, so neither fits without moving the loads and caps.
   * - Common-centroid HBT arrays
     - open
     - Each stage is one array of its own channel, mirrored between I and Q. The kit draws one 10 % area factor per instance, so matching follows the count of units (doc/failures/amp-hbt-mismatch.rst), and the mismatch rows hold over 30 samples.
   * - Guard rings
     - open
     - Not drawn. The arrays have substrate tie rows above and below, and LU.b is met everywhere (bench layout_rules).

8 Findings of the pin repairs
-----------------------------

The review of the pin repairs and of the plan for them found the cases
below. Section 10 of the plan first set the gain by resistor ratios
(H1 to H3) and was replaced by separate stage-2 returns, which K1 to K5
and M1 to M3 then read. H4, H5 and K4 concern the drawn hybrid cell,
which is not built in this revision, and stay open. Unless a run is
named otherwise, the figures come from `signoff sim` of the named bench
at the four corners on the extracted core of this revision.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 28 36

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - P1
     - With 50 pH and 0.2 ohm in the one shared vss pin the amplifier is potentially unstable (mu 0.263 at fast_cold), because stage 2's load current returns through the pin that stage 1 uses.
     - high
     - Each channel's stage-2 emitters return through a pin of their own (vss_rfi, vss_rfq), a mirror pair of TopMetal2 bars on the top edge, with their substrate on vss (doc/failures/amp-ground-split.rst). The feedback capacitor, stage-2 degeneration and a stage-1 collector RC were tried again with the split.
     - Row stability_pins, two cases at four corners, both gain ends: 50 pH on each pin holds at every corner (least mu 1.0007, the passive floor at 10 MHz). 50 pH in the shared leg with 10 pH on each pin reads 0.674 at fast_cold and 0.950 at slow_cold, tt and slow_hot met, and stays listed with six recorded attempts (attempts 4 to 6 reach at most 0.911 and each takes core_gain at slow_hot under 12 dB). `make pin-sweep`: the shared leg holds every pin row up to 20 pH (doc/datasheet.rst, section 3.1).
   * - P2
     - The undegenerated stages distort at small drive, and at -20 dBm the stage-2 current rises by about 40 % and settles with about 55 ns.
     - medium
     - None in the circuit. The testmode wait follows the measured settling: the slower part is 57 ns (tt), 74 ns (slow_cold) and 80 ns (fast_cold), and the RF is applied for 300 ns under SEL 00.
     - testmode at tt, slow_cold and fast_cold against the 550 ns wait: readout errors within 0.004 dB and 0.045 degrees, DET drift at most 0.8 uV over every reading window, printed beside each reading. A 200 ns wait moved the fast_cold phase by 0.16 degrees with 2.6 uV of drift and was not kept. The linearity record was not run again.
   * - P3
     - CI took 67 CPU-minutes in the review's run, 48 of them in testmode and the detector group.
     - medium
     - testmode waits 300 ns instead of 550 ns and holds the Q and I+Q codes 60 ns (run end 522 ns instead of 852 ns). The detector group was measured and left as it is: its reading window cannot start before about 26 ns without moving the phase, and a coarser step or looser tolerance moved it by up to 0.44 degrees.
     - testmode CPU a run 341 to 177 s (tt), 329 to 188 s (slow_cold), 327 to 201 s (fast_cold), one run beside another. The clean-clone CI run of section 9.
   * - P4
     - amp_input_reflection_on is missed (0.241 at slow_hot).
     - low
     - None new. It stays listed with its three recorded attempts.
     - Row amp_input_reflection_on: 0.244 at slow_hot in the clean-clone run of section 9, listed in signoff/pending.
   * - H1
     - A ratio-set gain cannot reach its loop gain within the 25 mW rail.
     - high
     - The ratio-set form was not drawn. The stage-2 returns were split instead (P1).
     - As P1.
   * - H2
     - Feedback around stage 1 takes the gain-control range under 8 dB at the cold corners.
     - high
     - Stage 1 keeps its shunt-feedback form.
     - Row gain_control_range: 17.8 dB at slow_cold, the least over the four corners, in the clean-clone run of section 9.
   * - H3
     - An emitter resistor on the stage-2 reference alone breaks the mirror's sinks.
     - high
     - No emitter resistors were added. The stage-2 reference XQR2, both follower sinks XQB1 and XQB2 and the detector-bias sink's degeneration XRD share one ground, vss_ref, which a TopMetal2 Kelvin line ties to the middle of the I stage-2 plane.
     - LVS of chuq_core matches with vss_ref on vss_rfi. The pin benches print 4.333 mA out of VSSRFI and 4.020 mA out of VSSRFQ at both IGC 100 and 10 uA (tt, 50 pH case), the I return carrying the 0.31 mA of the reference and sinks.
   * - K1
     - A difference between the two stage-2 returns degenerates one channel only and becomes a phase error.
     - high
     - The returns are a mirror pair of bars, and the halves are mirror images except for the reference's Kelvin line. sparam_pins also runs either return 3 pH and 15 mohm over the other and takes the worst of the three cases, and the pin sweep steps the difference.
     - Rows sparam_pins_amplitude and sparam_pins_phase: 0.80 dB and 3.94 degrees (slow_cold), the worst of the three cases. `make pin-sweep`: a difference of 5 pH holds, 10 pH reads 5.29 degrees at slow_cold (doc/datasheet.rst, section 3.1).
   * - K2
     - The DC offset between the grounds moves the stage-2 current with IGC, and an open vss would push its current through the stage-2 returns.
     - medium
     - With the reference on the I return only the offset between the two returns reaches a stage-2 current. Both pin benches print each pin's current and the offsets at both gain ends, power_grid solves each ground with its pin at 0 V and fails on any island of metal that reaches no pin, and the lifted vss pin is a bad-input bench.
     - Pin benches: offset between the returns at most 0.06 mV (stability_pins) and 0.08 mV (sparam_pins, skewed), the stage-2 currents equal at both gain ends. Row power_grid_mirror_error: 0.50 mV (0.41 mV inside plus 0.09 mV outside) against 1 mV. bad_ground on the extracted core at tt, slow_cold and fast_cold: with the VSS pin open vss rises to 0.53 to 0.66 V and the stage-2 currents move by at most 2.4 %, where a schematic copy with the reference still on vss drew 17.2 mA a channel (doc/bad_inputs.rst, section 2.1).
   * - K3
     - The shorted-ground guard sensed only vss.
     - medium
     - A zero-volt source in each of the three pins. The posts refuse a pin whose DC current is under 0.5 mA or negative (a pin shorted to node 0 on the core side carries the other pins' current back) or whose in-band AC current is under 1 uA.
     - tests/test_pins.py and tests/test_stability.py short each pin in turn, open one and kill each AC sense, and every case fails the post. Least in-band AC current printed: 0.15 mA (VSSRFQ, stability_pins, slow_hot).
   * - K5
     - The stage-2 substrate ties shared the emitter spine, and LU.b did not look at connections.
     - low
     - The stage-2 tie rows reach vss through Metal2 and the inner spine, away from the return metal. layout/rules.py counts a tie only where its contacts reach a vss pin through the metal and via stack, and prints the floating ties.
     - LVS match with three ground pins. Row layout_rules_lu_b: 0 violations. tests/cases/lu_b_cases.py holds a floating tie row and a joined row, and the floating row raises a violation.
   * - M1
     - The stage-2 mirror spans two grounds, and no row summed the whole offset.
     - high
     - The reference sits on the I return (H3). power_grid takes the loop from the reference's emitter to the VSSRFI pin and from the VSSRFQ pin to the farthest Q unit, with each pin at 0 V, and adds the largest offset between the returns over the pin benches' resistances.
     - Rows power_grid_mirror_drop, 0.41 mV, and power_grid_mirror_error, 0.50 mV, both at most 1 mV. The planted fault starved_reference_landing (the Kelvin line on one TopVia2 cut) reads 1.30 mV and is caught.
   * - M2
     - The stability row held only 10 pH in the leg that all returns share.
     - high
     - stability_pins takes the least mu of both cases, 50 pH on each pin with 10 pH shared and 10 pH on each pin with 50 pH shared, from 10 MHz to 100 GHz at both gain ends.
     - As P1. The shared-leg case is the one that misses.
   * - M3
     - The inductance of each ground's run inside the IP was in no bench.
     - high
     - The layout script estimates each run's partial self-inductance from its drawn segments and writes it beside the GDS, and both pin benches put it in series with the pin. vss got a TopMetal2 pin shape over each stage-1 array, because its run to the bottom bar was estimated at 25 pH and each picohenry there cost about 0.03 dB of amplitude imbalance.
     - build/layout/chuq_core.returns.inc of this revision: 5.8 pH for vss and 57.5 pH for each return, with a known-answer test in tests/test_returns.py. The pin rows of P1 and K1 are measured with them.
   * - H4, H5, K4
     - A listed chuq_hybrid would hide the drawn hybrid cell, a hybrid row into 50 ohm does not bound the loaded share, and the hybrid's recentring breaks the return-loss lines.
     - medium
     - Not built. The hybrid is still a schematic level, as in every earlier revision.
     - Open.

9 CPU time
----------

The whole CI of this revision was measured as `/usr/bin/time -v bash
.ci/run` in a clean clone, with an empty HOME and only PATH, PDK_ROOT,
PYTHON_EXE, FLOW_HOME and CI in the environment, on 8 cores with nothing
else running: 7095 s user and 165 s system CPU, 121 CPU-minutes in all,
and 19 min 51 s of wall time, with the Python environment built by make
inside it. pytest passed 736 tests, signoff/chuq.toml ended SIGNOFF OPEN
on its two pending rows (46 of 48 items met, 5 of 5 faults caught),
signoff/chuq_core.toml ended SIGNOFF PASS, and the run exited 0. The
revision before took 60.4 CPU-minutes and 10 min 18 s. The rise is
mostly det, which now runs every sample at the full test level with
trapezoidal integration, the DET noise at three codes and the band AC
of the whole circuit, and whose post draws the band screen: its 124
runs took 3109 s of ngspice's elapsed time against 1142 s of CPU before,
and its post about 9 s a run. testmode read 1872 s of ngspice elapsed
time over its four runs against 1021 s, with the machine's load not
separated, and the rest was not traced. On 2 cores the same run would
take about an hour. The run is over the 100 CPU-minutes of the
architecture and the 60 of P3, and stays listed in signoff/pending
(ci_cpu). det's transient takes about 25 s of ngspice a run on one core
at tt; a 15 ps or 20 ps maximum step took as long, because the
truncation error then sets the step, and moved the readings by 0.14
degrees at fast_cold, and reltol 1e-3 took 15 % off a run at fast_cold
and moved them by 0.008 degrees. The table below counts the runs. The rows marked as
this revision's were read from this run's logs, and the others were
counted on an earlier revision and not measured again. CPU seconds a
run are ngspice's own totals from the run logs where the bench prints
them, the figure that the flow script prints for itself, and otherwise
one `signoff sim` call of that bench on one core, which includes about
3 s of signoff's own set-up.

.. list-table::
   :header-rows: 1

   * - Bench or step
     - Runs in CI
     - CPU s a run
     - CPU s
   * - sparam, nominal and 30 samples at 4 corners
     - 124
     - 2.2 inside the run, 5.6 alone
     - about 280
   * - det, nominal and 30 samples at 4 corners, band screen (this revision)
     - 124
     - 25 in ngspice (elapsed), about 9 in the post
     - about 4200
   * - testmode, with the 300 ns wait under RF, 12.5 ps steps and the DET noise runs (this revision)
     - 4
     - 443 to 511, ngspice's elapsed time
     - 1872
   * - sparam_pins and stability_pins with three ground pins, bias_pins (this revision)
     - 12
     - 8.9, 7.8 and 5.9
     - 90
   * - function
     - 4
     - 43
     - 172
   * - sparam_off, gain_control
     - 8
     - 4.0 and 5.2
     - 37
   * - stability, core_match, bias_step
     - 12
     - 2.4, 1.7 and 9.3
     - 54
   * - power, noise, sizer
     - 3
     - 5.5, 4.8 and 4.6
     - 15
   * - model, 4 corners, and fault hybrid_shunt_slip, 4 corners
     - 8
     - 7.5 to 8.5 (4.2 to 5.5 in ngspice)
     - about 65
   * - stock flow of the select logic: make ctrl, bench flow, bench logic, fault decoder_swap (logic)
     - 4
     - about 45
     - about 180
   * - fault swapped_quadrature, function_typical at tt
     - 1
     - 43
     - 43
   * - power_grid at tt and its faults narrowed_supply_strap and starved_reference_landing
     - 3
     - about 12 (6.0 in ngspice)
     - about 36
   * - layout_rules (this revision)
     - 1
     - about 6
     - 6
   * - signoff/chuq_core.toml: DRC, LVS, extraction, core_gain, detnodes, dropped_plate_via
     - 1
     - 29
     - 29
   * - drawing, pytest, extraction inside signoff/chuq.toml, pip
     -
     -
     - the rest

testmode took a third of the whole while the first RF-on reading waited
550 ns with the RF on (F1), and the wait is now 300 ns (P2, P3). Its
RF-on step went from 8.33 ps to 12.5 ps in an earlier revision, which moved its readout errors by at most
0.044 dB and 0.077 degrees at tt and fast_cold and took about a quarter
off each run. The decoder fault now reruns only the
logic bench, which took 1291 s off the earlier runs, and the model,
its fault and four runs of the stock flow added about 245 s.
