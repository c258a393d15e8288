Input-reference subtractor
==========================

Each side of a slice has a coupling capacitor Cc from the input to the preamplifier gate (node X) and a bucket capacitor Cb with plates A and B. During PH1 plate A is charged to the ladder tap and plate B to VCMX. During PH2 plate A goes to the input and plate B to X. Node X has no DC path, so the refresh sets the charge on Cc, not the voltage on X.

Tracking gain and fixed point
-----------------------------

Between refreshes X follows the input with alpha = Cc / (Cc + Cx), where Cx is everything else on X (the preamplifier gate with its Miller part, the X-side junctions of the X switch and the wire).

With a constant input the refresh does not settle X at VCMX + (VIN - tap). Plate B carries a parasitic Cpb of its own (the junctions and overlaps of the VCMX and X switches, and about half the channel of the X switch, which stays behind when it opens). Cpb is charged to VCMX in PH1 and shared with X in PH2, so it leaks X towards VCMX beside the bucket. X therefore settles at VCMX + k (VIN - tap), with k = Cb / (Cb + Cpb). The threshold stays where VIN equals the tap, because k only scales X.

After the input moves by dV, X jumps by alpha dV while its fixed point moves by k dV. X then carries (alpha - k) dV until the refresh removes it. This memory vanishes when k equals alpha, that is when Cpb / Cb equals Cx / Cc, however slowly the switches settle.

As an example, take the tt figures below. Cb is 275 fF and k is 0.976, so the effective Cpb is 275 x 0.024 / 0.976, about 6.8 fF. Cc is 500 fF and alpha is 0.981, so Cx is about 9.5 fF, and Cpb / Cb (0.025) is close to Cx / Cc (0.019). After a full-scale step of 0.6 V differential, X first carries (0.981 - 0.976) x 0.6 V, about 3 mV, and the refresh removes it. With the first cut's k of 0.80 and alpha of 0.977 the same step left about 100 mV.

The bucket's A plate carries Cpa (switch junctions and the bucket's bottom plate). A is always driven, so Cpa does not enter k, but each refresh moves about (Cpa + (1 - k) Cb) (tap - VIN) of charge through the tap.

At slow the switches do not settle the bucket within a 1.84 ns phase, and k then also depends on how far each plate gets. Plate A is the one that matters: near 0.6 V at slow the tap and input gates are at their weakest, and with ideal tap and input switches k near the threshold is 0.989. We size for the memory an input move leaves on X, counted in steps, (alpha - k) / c, where c is the share of an error removed a refresh. The landed cell before this sizing had (0.982 - 0.899) / 0.123 = 0.68 at slow, so X carried 0.68 of a step in total after each input move. Wider tap and input gates raise k near the threshold, and a wider VCMX switch raises c. A wider X switch lowers k, because its channel and junctions are part of Cpb, and it lowers alpha as well, so it stays small.

Sizes
-----

=============================== ================================== ==============================================
Device                          Size                               Reason
=============================== ================================== ==============================================
Cc (cap_cmim)                   18.2 um square, about 500 fF       alpha near 0.98, X on the top plate
Cb (cap_cmim)                   13.5 um square, about 275 fF       faster refresh, B on the top plate
Tap and input switches          TG, n 8u / 0.3u, p 4u / 0.2u       pass 0.25 to 0.95 V; the NMOS sets k at slow
VCMX switch                     PMOS 3u / 0.13u                    VCMX sits near 0.8 V; sets the refresh rate at slow
X switch                        TG, n 1u / 0.3u, p 2u / 0.13u      small Cpb and Cx, low channel charge
Wire estimate on A              4 fF                               drawn: about 15 fF (vq_subtractor extraction)
Wire estimate on B              0.5 fF                             drawn: about 7.7 fF (vq_subtractor extraction)
=============================== ================================== ==============================================

The kit's MIM gives 1.5 fF/um2 plus 40 aF/um of fringe, 10 % less at the fast capacitor corner. Its model has no plate parasitics, so the bottom-plate estimate on A is carried as a wire estimate in the schematic until the slice is extracted. The tap and input switches share plate A's diffusion, and the VCMX and X switches share plate B's.

Figures
-------

Schematic figures from the switch bench (``benches/switch.sp``), run with ``signoff sim`` one corner at a time on the landed sizes (8u/0.3u NMOS and 4u/0.2u PMOS tap and input gates, 3u/0.13u VCMX switch). Each pair sits on the real preamplifier with 2 fF of X wire. k is read from a pair held at full scale (0.3 V a side) and k near from a pair held 50 mV from the threshold, both after 49 refreshes. The convergence is the share of a 20 mV error on X removed a refresh near the threshold. Memory steps is (alpha - k near) / convergence. The residual is the estimate R x Cpb x dVIN/dt for one side at the steepest point of a full-scale 20 MHz tone, with Cpb taken from k.

======================================= ======= ========================== =========================
Figure                                  tt      slow (ss, -40 C, 1.08 V)   fast (ff, 105 C, 1.32 V)
======================================= ======= ========================== =========================
alpha                                   0.981   0.982                      0.980
k at full scale                         0.982   0.963                      0.982
k near the threshold                    0.980   0.947                      0.979
alpha - k (full scale)                  -0.000  0.019                      -0.002
alpha - k (near the threshold)          0.001   0.035                      0.000
Convergence a refresh                   0.33    0.22                       0.35
Memory steps                            0.004   0.160                      0.001
X error at the 20 MHz crossing          0.1 mV  4.8 mV                     -0.2 mV
Cb                                      276 fF  303 fF                     248 fF
Input gate, worst resistance            1.44    4.20 kohm                  0.80 kohm
VCMX gate, worst resistance             2.7     4.4 kohm                   1.8 kohm
X gate, worst resistance                3.5     26.2 kohm                  2.0 kohm
Residual estimate                       1.0 mV  13.4 mV                    0.5 mV
======================================= ======= ========================== =========================

The bench also prints the gate area each phase line drives in one subtractor:

========= =============== ==================================
Line      Gate area       Devices
========= =============== ==================================
PH1       2.4 um2         tap NMOS
PH1B      1.19 um2        tap PMOS, VCMX PMOS
PH2       2.7 um2         input NMOS, X switch NMOS
PH2B      1.06 um2        input PMOS, X switch PMOS
========= =============== ==================================

That is 7.35 um2 a subtractor (switch bench), against 11.4 um2 with the earlier 8u/0.3u PMOS and 4u/0.3u VCMX switch. The PMOS shrank because at L 0.2u it carries at 0.65 V what the 8u/0.3u did, while the NMOS width sets the memory at slow (design notes, Power).

At slow near mid-rail every gate of the bucket is close to its threshold. k near the threshold stays 0.035 below alpha, and the X switch (26 kohm) is the slowest of the four. We keep it small because widening it raised Cpb more than it sped the refresh (PMOS 4u / 0.3u gave k near 0.926 and memory steps 0.22 with 8u tap and input gates). The slow residual estimate is large because its Cpb comes from k, while the measured X error at the crossing is 4.8 mV.

A refresh at slow near mid-rail is still slow. X loses 22 % of an error a refresh, so an error of 10 mV takes about 30 refreshes to fall below 0.1 mV, and every transient bench presets X and both bucket plates (A at the tap, B at VCMX). Without the bucket presets the first PH2 dumps the floating plates' operating point onto X.
