CHUQ design review findings
===========================

1 Plan review
-------------

The table below keeps each finding of the plan review with its failing
case, its severity, the fix taken into the design (or the reason for
none), and the run that covers it. The figures are schematic results
of the first transistor build, from `signoff run signoff/chuq.toml` and
from the block benches named, at the corners given.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 40

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R1
     - DET settles with (detector output resistance + gate on-resistance) x 10 pF, not the detector filter, and mid-rail levels pass neither gate device at slow_cold.
     - high
     - Detector outputs sit at 0.13 to 0.20 V so the n device conducts. Detector plus gate resistance is at most 1 kohm. RF-off readings come first with a long time step, and each SEL code is held 100 ns.
     - `gate_sweep` at slow_cold: 609 ohm detector plus gate (limit 1 kohm), at least 4.4 mS over 0 to 0.3 V, 0.11 mS at the worst mid-rail level (not used). DET time constant about 7.4 ns, so each code is held 13 time constants. `testmode` at slow_cold: DET moves 0.063 mV over the last fifth of a reading (limit 0.1 mV); at fast_cold the same figure is 0.18 mV, mostly 6 GHz ripple at the larger fast-corner signal, and no limit is set there.
   * - R2
     - Resistor and HBT corners paired so that the gain and loop-gain extremes were never run.
     - high
     - Locked corners pair them against each other (slow_hot gain corner, fast_cold loop-gain corner).
     - Rows gain and stability at every corner: least gain 8.43 dB at slow_hot, least mu 1.023 at fast_cold.
   * - R3
     - A DC-coupled feedback resistor sets the stage current to (VCC - VBE)/Rc whatever the mirror asks.
     - high
     - Each feedback resistor has a series cap_cmim, each base is fed from its mirror node through 2 kohm of rppd.
     - `bias_op` transient at tt: stage 1 3.018 mA and 0.304 mA at IGC 100 and 10 uA, stage 2 4.028 mA (all within 1.3 % of target), 0.0006 and 0.0017 uA with both bias currents at zero. Rows gain_control_range (17.4 dB worst), power (21.2 mW) and input_return_loss_off (15.7 dB worst) are met.
   * - R4
     - Unequal output match of the hybrid returns equal amplifier reflections unequally, and the sum path of the detector network pulls the phase.
     - high
     - The hybrid share is judged with its real loads. Amplifier input reflection at most 0.151 when on (`amp`, every corner). Network resistors are 4.5 kohm and the phase network is centred 0.4 degrees high.
     - `hybrid` alone at cap typ, wcs and bcs: at most 0.53 dB and 2.56 degrees into 50 ohm. `sparam` with the simulated amplifiers and network: at most 0.47 dB and 2.34 degrees nominal at any corner. Removing the detector network from the core changes the gain by 0.12 to 0.13 dB and the phase imbalance by at most 0.12 degrees (tt, slow_hot, slow_cold, fast_cold).
   * - R5
     - Q-12 inductors make the hybrid lose more than budgeted, with a high-pass to low-pass loss slope at the slow corner.
     - medium
     - Hybrid loss line 5.7 dB at its worst corner. Each output path holds one high-pass and one low-pass section, so the loss slopes cancel.
     - `hybrid` alone: worst through loss 4.94 dB (fast_cold, cap bcs), 4.64 to 4.67 dB at cap wcs, 4.68 dB at typ.
   * - R6
     - Input return loss fails with the amplifiers off, set by the hybrid output mismatch and the rppd corner.
     - medium
     - Hybrid alone at least 12 dB at every corner. Amplifier input reflection at most 0.5 when off, set by a 170 ohm shunt to ground.
     - `hybrid` alone: input return loss at least 16.5 dB into 50 ohm at every corner; with the outputs open 11.2 dB and shorted 11.6 dB at slow_cold, 13.6 and 14.2 dB at fast_cold. `amp`: off-state reflection at most 0.447. Row input_return_loss_off at every corner: 15.7 dB worst. The model sweep of the off-state reflection phase was not run, because the model is not built yet.
   * - R7
     - The sign of the phase imbalance was undefined, so a true 3 degree error could read as 6 degrees of disagreement, and a falling detector flips every reading.
     - medium
     - Every figure compared with the detectors is the folded magnitude of the I to Q angle less 90. Corrected readings must rise with power, and a reading that is not positive stops the readout.
     - `tests/test_readout.py`: known answers at +93 and -93 degrees, negated readings refused, factor-of-2 and swapped-sign cases. All pass.
   * - R8
     - The CI time budget did not add up.
     - medium
     - Runs are counted per bench and corner, faults are aimed at short rows.
     - CPU seconds of one run of each bench at tt, taken with `signoff sim signoff/chuq.toml BENCH --corner tt -j 1`, are listed in section 3. The whole `signoff run` on 8 cores took 788 s of wall time, 618 s for the specification rows and 169 s for the two planted faults.
   * - R9
     - With the amplifiers off each collector reaches vce_max of 1.6 V at fast_cold.
     - low
     - None in the circuit. The base is held low by its mirror, so BVCER applies.
     - `bias_op` at fast_cold with warnings on, amplifiers off: collectors at 1.6 V, no safe-operating-area warning. The sparam_off operating point at fast_cold with `.option warn=1` gave collectors at 1.6000 V and no warning. The short -20 dBm transient with the amplifiers off was not run.

2 Second review
---------------

Three further cases of a second reading of the plan and the
specification are kept below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - C1
     - A swapped quadrature (QOUT leading) reads 90 degrees after folding, so every phase and image-rejection figure passes while the downconverter keeps the image.
     - high
     - The sparam and hybrid figures use the signed angle of IOUT relative to QOUT with +90 degrees as target, and the function figure is 10 log10 of the wanted over the image sideband, which goes negative for a swapped pair. Only the comparison with the detectors folds the angle. The model, when written, must use the signed angle too.
     - Planted fault swapped_quadrature (hyb_i and hyb_q crossed into the core) must fail the row phase_imbalance. Tests in `tests/test_sparam.py`, `tests/test_irr.py` and `tests/test_post.py` hold a swapped pair to near 180 degrees and to a negative rejection.
   * - C2
     - Nothing holds the extracted core to the binding rows, since the locked rows judge schematics.
     - high
     - Not built yet. Once chuq_core is drawn it gets its layout key in the sign-off configuration, so every binding-row bench, mismatch samples included, runs on its extracted netlist at every corner, and those runs are counted in the CI budget.
     - Listed in signoff/pending as chuq_core.
   * - C3
     - Detector accuracy is judged only with three identical detectors, while conversion-gain and resistor mismatch move the readout directly.
     - high
     - The detectors and network resistors are sized for matching, and the project rows detector_mismatch_amplitude and detector_mismatch_phase hold the detector group to 0.5 dB and 5 degrees over 30 fixed-seed samples at every corner.
     - Worst of 120 samples: 0.346 dB and 2.66 degrees, both at slow_hot.

3 CPU time
----------

The CPU seconds (user) of one run of each bench at tt are listed below.
Each figure covers the whole `signoff sim` call on one core.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU s
     - Runs in CI
   * - sparam
     - 2.8
     - 124
   * - sparam_off
     - 2.0
     - 4
   * - gain_control
     - 2.5
     - 4
   * - stability
     - 2.1
     - 4
   * - power
     - 3.3
     - 1
   * - noise
     - 2.2
     - 1
   * - sizer
     - 3.0
     - 1
   * - function
     - 24.9
     - 4
   * - testmode
     - 105.6
     - 4
   * - det
     - 33.5
     - 120
