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

Sizes
-----

=============================== ================================== ==============================================
Device                          Size                               Reason
=============================== ================================== ==============================================
Cc (cap_cmim)                   18.2 um square, about 500 fF       alpha near 0.98, X on the top plate
Cb (cap_cmim)                   13.5 um square, about 275 fF       faster refresh, B on the top plate
Tap and input switches          TG, n 4u / p 4u, L 0.3u            pass 0.25 to 0.95 V; equal n and p cancel edge kicks
VCMX switch                     PMOS 1u / 0.3u                     VCMX sits near 0.78 V; small Cpb
X switch                        TG, n 1u / 0.3u, p 2u / 0.13u      small Cpb and Cx, low channel charge
Wire estimate on A              4 fF                               bottom plate of Cb and a short wire
Wire estimate on B              0.5 fF                             top-plate strap
=============================== ================================== ==============================================

The kit's MIM gives 1.5 fF/um2 plus 40 aF/um of fringe, 10 % less at the fast capacitor corner. Its model has no plate parasitics, so the bottom-plate estimate on A is carried as a wire estimate in the schematic until the slice is extracted. The tap and input switches share plate A's diffusion, and the VCMX and X switches share plate B's.

Figures
-------

Schematic figures from the switch bench (``benches/switch.sp``), run with ``signoff sim`` one corner at a time. Each pair sits on the real preamplifier with 2 fF of X wire. k is read from a pair held at full scale (0.3 V a side) and k near from a pair held 50 mV from the threshold, both after 49 refreshes. The residual is the estimate R x Cpb x dVIN/dt for one side at the steepest point of a full-scale 20 MHz tone, with Cpb taken from k.

======================================= ======= ========================== =========================
Figure                                  tt      slow (ss, -40 C, 1.08 V)   fast (ff, 105 C, 1.32 V)
======================================= ======= ========================== =========================
alpha                                   0.981   0.982                      0.980
k at full scale                         0.976   0.943                      0.982
k near the threshold                    0.973   0.897                      0.978
alpha - k (full scale)                  0.006   0.039                      -0.002
alpha - k (near the threshold)          0.008   0.085                      0.002
X error at the 20 MHz crossing          1.4 mV  5.1 mV                     0.3 mV
Cb                                      276 fF  303 fF                     248 fF
Input gate, worst resistance            2.2     6.2 kohm                   1.4 kohm
X gate, worst resistance                3.5     26.2 kohm                  2.0 kohm
Residual estimate                       1.5 mV  22 mV                      0.6 mV
======================================= ======= ========================== =========================

At tt and fast the memory is within 0.01. At slow it is not. Near 0.6 V at slow, -40 C and 1.08 V every gate of the bucket is close to its threshold, so a refresh removes only a few percent of an error and the edge kicks of the switches on the floating bucket are no longer small beside it. The fixed point then follows those kicks and k drops, most of all near the threshold. Replacing any one of the tap, input or X switches by an ideal one brings k near the threshold back to 0.98, while making them wider does not, because the kicks grow with the width. The slow residual estimate is large for the same reason (its Cpb comes from k), while the measured X error at the crossing stays at 5 mV.

A refresh at slow near mid-rail is slow too. X settles within 0.1 mV only after about 50 refreshes (200 ns) from a 10 mV error near the threshold, so every transient bench presets X and both bucket plates (A at the tap, B at VCMX). Without the bucket presets the first PH2 dumps the floating plates' operating point onto X.
