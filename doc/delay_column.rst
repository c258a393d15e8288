Column delay deck
=================

The delay bench holds the whole macro, and a run takes 10 to 12 minutes of one core, so the sign-off runs a column deck in its place (``benches/delay_column.sp`` on ``spice/vq_column.spice``). The column keeps vq_bias, vq_clkgen, both ladder strings, the column wires and full slices 7 and 14, which the bench measures. The other thirteen slices are ``vq_slice_light``, which is vq_slice without its converter, with its preamplifier and latch written out flat so that each tail is one device of the same total width, and with only the steady currents of its trim DAC: the PMOS mirror, and one sink of 8 units on PP and one of 7 on PM, which is where the bench's code 8 steers the units. The whole-macro deck stays as ``make delay-macro``.

Two lighter stand-ins came first. Ladders, subtractors and local clocks alone ran up to 5.3 ps fast at slow, because with only two latches and preamplifiers on the bias lines VBL sat about 2 mV higher after the first hold and VBN moved by 1 mV, so slices 7 and 14 got more tail current. Adding the preamplifier and latch brought the difference to 1.1 ps, but at slow, -40 C ngspice fell back to its transient operating point (the trim DAC's pull-ups on PP and PM were missing), and the log check voided the run. The whole trim DAC then went back in, which matched the macro within 0.90 ps but cost 0.87 of its CPU time. Now its steady currents stand in for it, and each tail is one device.

The table compares this column with the whole macro, both on the schematic, run with ``signoff sim`` on a scratch configuration holding both decks, on the landed cells (the last subtractor and ladder sizes). At slow, -40 C the macro's own operating point falls back to ngspice's transient one, so op_check voids that run; longer gmin and source stepping, and nodesets taken from the column, did not help. Its figures are shown for reference only. The column solves that point directly.

.. csv-table::
   :header: Corner, Temp (C), Case, Column (ps), Macro (ps), Column - macro (ps)

   tt, -40, s7 rise, 274.36, 271.66, +2.70
   tt, -40, s7 fall, 271.16, 268.66, +2.50
   tt, -40, s14 rise, 277.90, 275.30, +2.60
   tt, -40, s14 fall, 276.50, 274.00, +2.50
   tt, 105, s7 rise, 268.17, 266.93, +1.24
   tt, 105, s7 fall, 264.76, 263.48, +1.28
   tt, 105, s14 rise, 271.40, 270.20, +1.20
   tt, 105, s14 fall, 270.00, 268.90, +1.10
   slow, -40, s7 rise, 434.47, 434.51 (void), -0.04
   slow, -40, s7 fall, 429.19, 428.10 (void), +1.09
   slow, -40, s14 rise, 439.80, 437.90 (void), +1.90
   slow, -40, s14 fall, 435.80, 434.20 (void), +1.60
   slow, 105, s7 rise, 401.65, 400.40, +1.25
   slow, 105, s7 fall, 395.45, 394.21, +1.24
   slow, 105, s14 rise, 405.30, 403.80, +1.50
   slow, 105, s14 fall, 401.60, 400.10, +1.50
   fast, -40, s7 rise, 190.04, 187.90, +2.14
   fast, -40, s7 fall, 187.23, 185.70, +1.53
   fast, -40, s14 rise, 192.80, 191.70, +1.10
   fast, -40, s14 fall, 191.70, 190.10, +1.60
   fast, 105, s7 rise, 195.44, 193.66, +1.78
   fast, 105, s7 fall, 193.08, 191.43, +1.65
   fast, 105, s14 rise, 198.60, 196.20, +2.40
   fast, 105, s14 fall, 196.50, 194.90, +1.60

The largest difference is 2.70 ps (tt, -40 C, slice 7 rising), inside the 5 ps that lets the column carry the delay row. Against the valid macro runs the column reads 1.1 to 2.7 ps slow. The lighter column roughly halves the CPU time: 30.2 core-minutes for the six runs against 64.0 for the macro, so the column costs 0.47 of the macro's CPU time. The user time of each run's ngspice process:

.. csv-table::
   :header: Corner, Temp (C), Column (min), Macro (min)

   tt, -40, 5.0, 10.6
   tt, 105, 4.4, 10.6
   slow, -40, 5.4, 11.7
   slow, 105, 5.1, 10.2
   fast, -40, 5.1, 10.7
   fast, 105, 4.8, 9.9

The light slice takes its preamplifier and latch from the built netlists, lumping parallel units, so a change to either cell changes ``spice/vq_column.spice`` and this comparison must be rerun.
