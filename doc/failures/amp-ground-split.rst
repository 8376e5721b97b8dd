Stage-2 returns split from the shared ground pin
================================================

In the first drawn core both channels' stage-2 emitters returned through
the one vss pin that stage 1, the bias, the detectors and the hybrid also
use. The load current of stage 2 then crossed the impedance of that pin
on its way back to the emitters, and the same impedance sat in series
with the input of stage 1, so the pin closed a feedback loop around the
amplifier. With 50 pH and 0.2 ohm in vss and 1 nH and 0.5 ohm in VCC the
least mu was 0.271 at fast_cold, 0.632 at slow_cold and 0.792 at tt on
the extraction of the redrawn supply grid (stability_pins), and three
attempts inside the amplifier failed on the gain spread over the
corners (amp-ground-return.rst). Setting the gain by resistor ratios
was not drawn, because it needs about 35 mW and takes the gain-control
range under 8 dB.

1 Change
--------

Each channel's 40 stage-2 emitters now return through a pin of their
own (vss_rfi, vss_rfq), drawn as a mirror pair of TopMetal2 bars on the
top edge. Their substrate terminal stays on vss, with every other body
and tie, so the extraction does not join the grounds through the
substrate. The stage-2 mirror reference XQR2, the follower sinks XQB1
and XQB2 and the detector-bias sink's degeneration sit on vss_ref, which
a TopMetal2 Kelvin line ties to the middle of the I channel's stage-2
plane. With the reference on vss the stage-2 current followed the drop
of the vss pin, which moves with IGC (4.00 mA at IGC 10 uA against
4.15 mA at 100 uA at fast_cold with 0.2 ohm on each pin, schematic), and
the inside drop of the return run (0.75 mV) left no room under 1 mV for
the outside offset. Each stage-1 array got a TopMetal2 vss pin shape
over its plane, because the pin benches showed about 0.03 dB of
amplitude imbalance for every picohenry of inductance in the vss run
(0.53 dB at 0 pH, 1.13 dB at 20 pH at slow_cold on a copy of the
extraction), and the run to the bottom bar was estimated at 25 pH.

2 Runs before and after
-----------------------

The figures below come from `signoff sim` of each bench on the
extracted core without mismatch samples. The pin benches put each run's
estimated inductance in series with its pin (5.8 pH for vss, 57.5 pH for
each return).

.. list-table::
   :header-rows: 1

   * - Case
     - Single pin
     - Split returns
   * - stability_pins, 50 pH and 0.2 ohm on each pin, 10 pH common
     - not defined (the single pin carried 50 pH): 0.271 fast_cold
     - met at every corner (1.0003 to 1.0004, the passive floor at 10 MHz)
   * - stability_pins, 10 pH on each pin, 50 pH common
     - 0.271 fast_cold, 0.632 slow_cold, 0.792 tt
     - 0.668 fast_cold, 0.955 slow_cold, tt and slow_hot met
   * - sparam_pins, 10 pH on each pin and common, worst of equal and skewed returns
     - 0.47 dB and 2.87 degrees (10 pH shared)
     - 0.80 dB and 3.97 degrees (slow_cold)
   * - power_grid, stage-2 mirror drop inside the core
     - 0.42 mV
     - 0.41 mV, and 0.50 mV with the largest offset between the returns

The split holds 50 pH on each pin, which the single pin could not, but
not 50 pH in the leg that all three pins share, because the load current
still returns through that leg to the emitters while the source and
stage 1 return through it too. The attempts on that case are recorded
in amp-ground-return/attempt-4-split-feedback-capacitor.rst,
attempt-5-split-degeneration.rst and attempt-6-split-collector-rc.rst.
