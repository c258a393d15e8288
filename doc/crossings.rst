Crossings
=========

The corners of the sign-off hold every range at one extreme together. ``make crossings`` runs each block's shortest bench once at four crossings of those ranges, from ``crossings/visor_quant.toml``, which adds these corners to the sign-off configuration:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors, capacitors
   * - ss_hot_low
     - ss
     - 1.08 V
     - 105 C
     - worst (wcs)
   * - ff_hot_low
     - ff
     - 1.08 V
     - 105 C
     - best (bcs)
   * - ss_passives_fast
     - ss
     - 1.08 V
     - -40 C
     - best (bcs)
   * - ff_passives_slow
     - ff
     - 1.32 V
     - 105 C
     - worst (wcs)

What ran
--------

One pass ran the bias, startup, swingloop, trimref, vcmx, gainloop, preamp and noise benches at all four corners (schematic), after the VCMX buffer got its eight tail units and before the gain loop's start-up circuit, its degeneration, the larger subtractor gates and the 2u equaliser. The startup bench ran again at all four corners after the gain loop's start-up fix. The switch, regen and clkgen benches have not been run at the crossings, because their blocks were still changing; they stay listed in ``signoff/pending`` with the crossings.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_hot_low
     - ff_hot_low
     - ss_passives_fast
     - ff_passives_slow
   * - bias: VCMX, replica swing, supply current, settling within 2 %
     - 0.761 V, 770 mV, 359 uA, 157 ns
     - 0.753 V, 774 mV, 543 uA, 128 ns
     - 0.783 V, 779 mV, 282 uA, 157 ns
     - 0.797 V, 814 mV, 588 uA, 108 ns
   * - startup, 20 ns / 20 us ramp, first pass
     - lands 59 % off / 238.6 ns
     - lands 42 % off / 200.5 ns
     - lands 49 % off / 241.6 ns
     - 1265.9 ns / 160.5 ns
   * - startup after the gain loop's start-up fix
     - 230.6 / 223.3 ns
     - 121.0 / 200.5 ns
     - 245.3 / 241.7 ns
     - 89.8 / 160.5 ns
   * - swingloop phase margin
     - 73.6 deg
     - 73.2 deg
     - 70.0 deg
     - 71.5 deg
   * - trimref phase margin
     - 75.8 deg
     - 72.5 deg
     - 70.7 deg
     - 70.6 deg
   * - vcmx: phase margin, level against CMREF
     - no run: VCMX 39 mV below CMREF, outside the check's window
     - no run: 47 mV below
     - 90.5 deg, -16.7 mV
     - 90.9 deg, -2.9 mV
   * - gainloop phase margin
     - 85.6 deg
     - 80.7 deg
     - 82.2 deg
     - 76.0 deg
   * - preamp: gain (-40 / 105 C ends of the bench's own loop), time constant
     - 3.04 to 3.16, 227 to 265 ps
     - 3.27 to 3.58, 180 to 213 ps
     - 2.96 to 3.04, 191 to 219 ps
     - 3.63 to 4.05, 211 to 252 ps
   * - noise, .noise estimate
     - 0.84 mV
     - 0.80 mV
     - no value: the bias is off in the operating point
     - 0.75 mV

Failures and what became of them
--------------------------------

* The bias start-up failed at three crossings and at tt and slow themselves, because the gain loop could settle with its replica drains at ground. This was mended (design notes, gain loop lost at start-up), and the startup bench is the case that keeps it.
* VCMX sits 39 mV (ss) and 47 mV (ff) below CMREF at 1.08 V and 105 C, outside the vcmx bench's window, because the buffer's mirror runs out of headroom at low supply and high temperature. This is listed in ``signoff/pending`` (vcmx_level).
* The preamplifier's gain leaves 3 to 4 slightly with the passives opposite to the transistors (2.96 and 4.05), because the gain loop's resistor and the pair's gm then move apart; listed with the preamplifier's open items.
* The noise bench's operating point has the bias off at ss with the fast passives; the transient benches start it (startup passes there). Listed in ``signoff/pending`` (crossing_noise_op).
