Input-reference subtractor
==========================

Each side of a slice has a coupling capacitor Cc from the input to the preamplifier gate (node X) and a bucket capacitor Cb. During PH1 the bucket is charged to the ladder tap and to VCMX. During PH2 it is placed across Cc. Node X has no DC path, so the refresh sets the charge on Cc, which converges to (tap - VCMX). Between refreshes X follows the input with alpha = Cc / (Cc + Cx).

Sizes
-----

=========================== ============================= =====================================
Device                      Size                          Reason
=========================== ============================= =====================================
Cc (cap_cmim)               18.2 um x 18.2 um, ~500 fF    alpha near 0.98; top plate on X
Cb (cap_cmim)               9.1 um x 9.1 um, ~125 fF      convergence ratio near 0.8
Tap, VCMX and input switches TG, n 4u / p 8u, L 0.3u      3.8 kohm near 0.6 V at slow
X-side switch               TG, n 4u / p 5u, L 0.3u       p width trims its charge injection
=========================== ============================= =====================================

The kit's MIM gives 1.5 fF/um2 plus 40 aF/um of fringe, with a 7 um minimum side.

Figures
-------

These are schematic figures from the subtractor bench (``benches/subtractor.sp``), run with ``signoff sim`` one corner at a time. X is loaded by an sg13_lv_nmos gate of 1u/0.5u.

================================ ======= ========================= =======================
Figure                           tt      slow (ss, -40 C, 1.08 V)  fast (ff, 105 C, 1.32 V)
================================ ======= ========================= =======================
alpha                            0.977   0.979                     0.975
convergence ratio a refresh      0.773   0.832                     0.768
settled error after 40 refreshes +0.21   -3.39 mV                  +1.87 mV
switch resistance near 0.6 V     0.90    3.80 kohm                 0.59 kohm
================================ ======= ========================= =======================

The ideal ratio (Cc + Cx) / (Cc + Cb + Cx) is about 0.80. The measured 0.77 means that the bucket's B plate carries about 25 fF of switch junction capacitance besides Cb. At slow the switches do not settle fully within the phase, so the ratio rises to 0.83. Alpha of 0.977 means about 12 fF on X besides Cc, just short of the plan's 0.98, so the memory term after an opposite full scale is (1 - alpha) / alpha, about 2.4% of the input change since the last refresh.

Not analysed yet: the switch residual for a moving input, which scales with R x Cb x (1 - alpha) x dVIN/dt (under 1 mV for a full-scale 20 MHz tone at 3.8 kohm by that formula, not simulated), and the power-up convergence from a supply ramp, which needs the whole flash. At a ratio of 0.83, a 0.3 V initial error falls below 1 mV after about 31 refreshes (124 ns).
