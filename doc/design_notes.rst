Design notes
============

Each design failure met so far, with its cause and fix. Figures are from the schematic.

CML latch
---------

Loads too weak
   With 1u/0.5u triode loads (about 4 kohm) the outputs sat near 0.4 V, and tracking could not clear the previous decision (70 mV left at the end of tracking). The loads became 2.5u/0.13u and the reset PMOS 2u.

Loads too strong
   With 3u to 5u loads at VBP 0.2 to 0.4 V and a 2u cross-coupled pair, the loop gain stayed below one and the latch did not regenerate (swing under 40 mV). The cross-coupled pair was widened to 6u.

PMOS cross-coupled pair
   The plan's PMOS pair at 160 uA and 300 mV swing gave 76.8 ps at tt (27 C), against 66.7 ps for the NMOS pair alone at 200 uA and about 420 mV. At ss, 105 C and 1.08 V the figures were 82.4 ps and 70.0 ps. The gate drive of the PMOS pair is at most the swing, below its threshold, so it adds capacitance and little gain. It was removed, as the second review of the plan suggested.

Triode load leaves triode (open)
   Near full tail current the load's saturation current is close to its triode current, so above a VBP threshold the swing jumps (318 mV to 680 mV between VBP 0.28 V and 0.35 V at tt). The replica loop will have a narrow, steep window. Not fixed yet.

Regeneration time constant (open)
   The fit gives about 60 ps, which means about 38 fF on each output at gm x R near 2. Smaller tail switches and tail units, and more current, are the next steps. The row stays pending.

Subtractor
----------

Charge injection on X
   With the X-side switch at 4u/8u the settled error was -14 mV at tt. The charge that this switch leaves on X is multiplied by 1/(1 - ratio), about 5. Its PMOS width was swept (4u gives +5 mV, 8u gives -12 mV) and set to 5u, which gives +0.2 mV at tt, -3.4 mV at slow and +1.9 mV at fast. Most of it is common to both sides of the pair.

Convergence ratio measured against the wrong target
   The bench first took its ratio against the ideal level, so the injection offset skewed it (0.76 to 0.86). It now takes the ratio against the settled level.
