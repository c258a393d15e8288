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

Triode load leaves triode
   Near full tail current the load's saturation current is close to its triode current, so above a VBP threshold the swing jumps (318 mV to 680 mV between VBP 0.28 V and 0.35 V at tt). This load is gone (see the probe below).

Load and current chosen by a probe
   The latch alone was probed at tt at both temperature ends, at ss, 1.08 V at both ends and at ff, 1.32 V, 105 C, with an ideal loop setting VBP or the tail current for the stated swing, a 3 fF converter load a side, 0.2 mV of input through 7.5 kohm, and a fit from 10 mV to 100 mV of output difference (a scratch deck, not a bench of the project).

   * PMOS triode loads held to 450 mV at full current gave 57 to 63 ps at tt. At balance the outputs sit only 100 to 130 mV below VDD, where the load is deep in triode, so R at balance is low and cancels most of gm.
   * A PMOS current source in parallel with an rppd load did no better (50 to 80 ps). The source sits in triode at balance for the same reason.
   * An rppd load with the loop on the tail current gives R at balance exactly. At 200 uA, a 450 mV swing gave 44 ps at -40 C and 66 ps at 105 C (tt), 600 mV gave 36 and 48 ps, and 700 mV gave 34 and 43 ps. The chosen 700 mV, 3.5 kohm design gave 37.5 ps and 48.9 ps at ss, 1.08 V, -40 C and 105 C, and 40.5 ps at ff, 1.32 V, 105 C.
   * Wider cross pairs (5u to 8u) were slower, because their gate and drain capacitance grows faster than gm. A 2u pair was slower too. Halving the tracking pair to 0.5u saved 3 to 4 ps but leaves the tail without headroom at slow and 105 C, so it stays at 1u.
   * The converter's input is a large share of the node: removing the 3 fF load took 48 ps to 39 ps at tt and 105 C (600 mV design).

   The latchcap bench (latch and converter at balance in the regeneration state, differential AC current into the outputs) gives 16.3 fF a side at tt, of which the converter's input is 2.3 fF, and gm - 1/R of 454 uS, so tau = 35.8 ps at 27 C. The node is 0.3 fF over the plan's 16 fF.

   The latch therefore has 3.5 kohm rppd loads, a 3u/0.13u cross pair, 1u tracking and reset devices and 4u clock switches, and vq_bias sets its tail (twenty units on VBL) so that the output carrying all of it sits 0.70 V below VDD. The tail then follows the rppd corner (180 uA at slow, 222 uA at fast, from the bias bench's replica). The row stays pending at the slow and hot corners, where the probe is above 45 ps.

Latch margin for the wire estimates
   With 2 fF of estimated wire on each latch output (and 2 to 3 fF on X, the preamplifier outputs and the local clocks), the regen bench gave 47.2 ps (-40 C) and 50.9 ps (105 C) at slow with the first cut's latch. A scratch probe of the latch alone, with an ideal loop holding the swing at full tail current, showed why: at balance the cross pair needs its whole gate drive, the regeneration node sits at 0.07 V at slow, 105 C, and the tail leaves saturation, so the balance current falls from 181 to 155 uA. Wider clock switches (8u) and tail (40u to 80u) gained 1 to 2 ps, and a smaller swing lost more (0.6 V: 52.5 ps), because the swing loop sets the current as swing over R. A 0.8 V swing with the same 3.5 kohm loads (about 230 uA at tt) gave 42.2 ps in the probe, so the reference string grew from 21 to 24 units, the tail from 20 to 28 units, the clock switches to 8u and the reset device to 0.5u. With the new converter's 0.7u inputs and the CLK pin driving the regeneration spine, the regen bench gives 29.5 / 39.6 ps at slow, 35.8 / 31.1 ps at tt and 32.0 / 38.4 ps at fast (-40 / 105 C), inside the 40 ps that leaves room for the drawn slice.

Regeneration starts after the clock edge, from a dip
   At slow, 105 C the latch output difference fell from 46 mV at the CLK edge to 4.3 mV 240 ps later before it grew, because the tail is switched over from the tracking pair while the clock edge crosses the slice. The fit took its window from the difference at a fixed 50 ps after the edge (twice 15 mV) and so started inside the transition. The fit now starts from the smallest difference after the edge (visorq.fit.regeneration_start), at twice that level or 10 mV.

Tail in triode at balance on the drawn slice
   The regen bench on the extracted slice reads 52.4 / 65.0 ps at slow, 47.4 / 54.6 ps at tt and 48.3 / 48.0 ps at fast (-40 / 105 C), and prints the tail's Vds where regeneration starts: 91 mV at slow, about 205 mV at tt and 290 to 300 mV at fast. The headroom sum at ss, 1.08 V, taken from a scratch deck of the latch alone at balance (schematic devices, rppd loads at the corner, 6.8 fF to ground, 2.6 fF between the outputs and 1.5 fF of converter a side, as extracted), with VBL swept so that the outputs sit at VDD - 0.35 V:

   ========================================  ======  ============  ========  ==============  ===========  ==========
   Stack                                     Temp    VDD - I R/2   Vgs pair  Vds clock sw.   Left, tail   Vdsat tail
   ========================================  ======  ============  ========  ==============  ===========  ==========
   3u pair, 8u switches, 28 x 2u/0.5u tail   105 C   0.730         0.656     0.022           0.052        0.21
   same                                      -40 C   0.732         0.711     0.016           0.005        (VBL at the rail)
   8u pair, 12u switches, 28 x 4u/0.3u tail  105 C   0.733         0.548     0.018           0.167        0.151
   same                                      -40 C   0.730         0.616     0.013           0.101        0.104
   10u pair, 12u switches, 28 x 4u/0.3u      105 C   0.726         0.528     0.020           0.179        0.151
   same                                      -40 C   0.733         0.597     0.014           0.122        0.103
   ========================================  ======  ============  ========  ==============  ===========  ==========

   The clock switch takes only 15 to 20 mV, so taking it out of the pair's path gains little. The cross pair's Vgs is the term that matters, and only width lowers it, while the tail's Vdsat stays near 0.10 V (-40 C) and 0.15 V (105 C) even at twice the width and 0.3 um. The swing loop's real reference also sits 0.78 to 0.81 V below VDD, not 0.70 V, which takes another 40 mV. Three attempts, none kept:

   * A replica of the balanced state (two 3.5 kohm units in series and a quarter-size diode-connected cross device above a quarter clock switch and tail), with two NMOS followers that shift the replica and reference levels into the PMOS-input amplifier's range, since without them the amplifier starved and the latch swing fell to 52 mV. The loop is then nearly railed at slow (8.3 dB of gain), and the extracted slice gave 60.6 / 62.9 ps at slow, against 52.2 / 65.0 ps.
   * A 10u cross pair, 12u switches and a 28 x 4u/0.3u tail meet the headroom sum by 20 to 30 mV, but each output gains about 15 fF, tracking no longer clears the last decision (63 mV left at the edge at slow, 105 C) and the fit read 93 ps (schematic slice with the extracted wire as estimates).
   * PMOS bleed sources that lift the outputs' common mode gave 69.5 ps at slow, 105 C in the latch deck, because at balance they sit in triode and add their drains to both outputs.

   The same deck gives 23.4 / 30.9 ps at slow with no wire on the outputs and 33.8 / 44.8 ps with 4 fF a side, 0.5 fF between and 1 fF of converter, against 46.8 / 62.3 ps with the extracted wire. The wire is the larger lever, at about 3 ps a femtofarad, and the headroom sum holds only with a wider pair whose own capacitance costs more than it gains. The row stays pending.

Subtractor
----------

Charge injection on X
   With the X-side switch at 4u/8u the settled error was -14 mV at tt. The charge that this switch leaves on X is multiplied by 1/(1 - ratio), about 5. Its PMOS width was swept (4u gives +5 mV, 8u gives -12 mV) and set to 5u, which gives +0.2 mV at tt, -3.4 mV at slow and +1.9 mV at fast. Most of it is common to both sides of the pair.

Convergence ratio measured against the wrong target
   The bench first took its ratio against the ideal level, so the injection offset skewed it (0.76 to 0.86). It now takes the ratio against the settled level.

Refresh fixed point below alpha
   The first cut's bucket (125 fF) carried about 25 fF on its X-side plate, so the refresh held X at VCMX + k (VIN - TAP) with k of 0.80 to 0.87 against alpha near 0.975 (see the design review, W1). The bucket is now 275 fF with B on the top plate, the X-side switches small (VCMX switch PMOS 1u/0.3u, X switch n 1u/0.3u with p 2u/0.13u) so that Cpb/Cb follows Cx/Cc, and the input and tap gates are equal n and p (4u, L 0.3u) so that their edge kicks cancel on the floating bucket. The switch bench gives alpha 0.981 and k 0.976 at tt, 0.980 and 0.982 at fast.

Bucket presets
   Presetting only X let the first PH2 dump the floating bucket's operating point onto X: X's common mode fell to 0.66 V and took 300 ns to recover at slow. The switch bench presets the input plate at the tap and the other plate at VCMX. The trim bench met the same fault at slices 0 and 14 (X 100 to 150 mV apart after the first refresh, no threshold found within 23 mV), and now presets the plates too.

k at slow, first and second attempts
   At slow (ss, 1.08 V, -40 C) every bucket gate near 0.6 to 0.8 V is close to its threshold: input gate 6.2 kohm, VCMX switch 16.2 kohm, X switch 26.2 kohm, so the bucket's time constant is about 6 ns in PH1 and 9 ns in PH2 against 1.84 ns phases, and a refresh removes only 12 % of an error. The fixed point then falls to k = 0.943 at full scale and 0.899 within 50 mV of the threshold, against alpha 0.982. Making the tap and input gates ideal brought k near the threshold to 0.989 and an ideal X gate to 0.965. Dummies on X, half-size dummies on A, a wider X-switch NMOS, an input gate on PH1's complement (0.915) and a 100 ps later turn-off of the input-side gates changed k by less than 0.02. A second attempt with 8u gates and a 500 fF bucket gave convergence 0.29 and k 0.924 near the threshold at slow, with alpha 0.972, and was not landed then. The memory this leaves shows in the delay bench at slow: after an opposite full-scale hold, X at slice 14 reads +93 to +106 mV where +37 mV is meant.

k at slow, third attempt
   The switch bench now prints the memory in steps, m = (alpha - k near the threshold) / convergence, which is what a moving input accumulates. A sweep of about thirty sizings at slow showed that plate A's settling near 0.6 V sets k near the threshold (the tap and input gates must grow together: 0.931 with only the tap gate at 8u, 0.913 with only the input gate, 0.945 with both), that a wider VCMX switch raises the convergence but lowers k at full scale past 4u (0.914 at 12u/0.3u, cause not found), that a wider X switch lowers both k and alpha, that a 500 fF bucket is no better than 275 fF, and that L 0.13u on the A side is much worse (m 1.47). The cell now has 12u input and tap gates and a 4u/0.13u VCMX switch: at slow alpha - k is 0.009 at full scale and 0.025 near the threshold, the convergence 0.28 a refresh and m 0.091 (0.68 before); at tt and fast alpha - k stays within 0.005. The gate load on the four phase lines grows from 5.7 to 15.5 um2 a subtractor, and the 10 fF limit on Cpa + Cpb is not met (the input plate alone carries 8.2 um2 of junction and the 4 fF bottom-plate estimate).

Bias
----

Swing reference moved over corners
   A reference made from a constant-gm current through an rppd string gave 310 mV at slow and 627 mV at fast for 450 mV, because the current still follows mobility. The reference is now the trim reference current (0.3 V across 18 rppd units) mirrored twice into 21 matched units, so the drop is a resistor ratio times 0.3 V: 695 mV at tt, 685 mV at slow and 708 mV at fast against 700 mV (bias bench).

Swing mirror error at slow
   A simple 1:2 NMOS mirror gave 3 % too much current, because its output drain sat 80 mV above the diode's. Longer devices moved the error to slow (-3.7 %). A self-cascoded mirror holds both drains within 6 mV and fixed it.

PMOS drain and source swapped
   A schematic generator put the drain on the top pin of PMOS devices. Reading the netlist showed the swing mirror and the amplifier's devices reversed before any run.

Bias too slow to wake
   After a 20 ns supply ramp the lines took 235 ns (VBN), 546 ns (VBL) and 286 ns (VCMX) at tt, and VBT had not settled after 1.5 us, because small currents slewed large capacitors: VBT carries 225 trim-unit gates (about 3.5 pF) fed by 1.6 uA, VBL carries 300 tail gates fed by a 10 uA amplifier, and the constant-gm core's positive feedback loop held the 9 pF VBN line. The core now runs on its own diode node, a 40 uA branch drives VBN, VBT is fed by fifteen 1.6 uA sources into thirty diode units (still 0.8 uA a unit), the swing amplifier's tail is 30 uA, and the loop capacitors are smaller. Every line settles within 2 % in 129 ns at tt, 174 ns at slow and 107 ns at fast (bias bench), with phase margins of 66 to 68 degrees (swing loop) and 77 degrees (trim loop) from hand AC probes with the column's loads. The supply current rose to 255 uA at tt.

Trim unit current and VCMX
   With 1.6 uA trim units the preamplifier's step was 15 mV, because its pair gives 0.22 mS, not 0.4 mS. A second VBT diode unit halves the unit to 0.8 uA (0.82 uA in the bias bench at tt). VCMX at 0.65 V left the preamplifier's tail node at 0.19 V (0.10 V at slow), so the tail lost current. VCMX now comes from 9/12 of the reference divider (0.78 V at tt). With 0.82 uA units the preamp bench gives a 7.96 mV step and a range of +-60.4 mV at tt.

VCMX buffer
   The first cut's VCMX ripple was the thirty VCMX switches' channel charge on 0.94 pF, a square wave at PH1's edges rather than a sag. The buffer's 4u/2u mirror left its input pair in triode (88 mV of offset at fast), and a two-stage symmetric version had -30 mV of offset from unequal drain voltages. The buffer is a five-transistor amplifier with an 8u/1u pair, a 16u/1u mirror and 5 pF of decoupling, and thirty subtractors then leave 4 to 9 mV of ripple. With three tail units the 5 pF took 232 ns to settle at slow, and the staircase at slow started its refresh with VCMX at 0.48 V; eight units settle it in 118 ns. Its level stays 5 to 15 mV below CMREF, because the pair's drains sit up to 0.27 V apart at slow, where the pair is in weak inversion; longer devices made it worse (-19.7 mV with L 2u), a 16u/4u pair gave -7.8 mV.

VCMX sags under the refresh
   In the staircase VCMX runs 0.70 to 0.75 V during the steps at slow, 0.72 to 0.77 V at tt and 0.74 to 0.79 V at fast, against about 0.80 V. A DC load sweep of vq_bias at slow found why: the five-transistor buffer has about 3.4 kohm of output resistance (its pair gives only about 0.29 mS), 13.8 mV of offset with no load, and it collapses at 35 uA. The thirty X nodes wake at the input's common mode (0.596 V) and the refresh lifts them about 0.18 V, which still draws 12 to 25 uA at 280 ns, so VCMX sits 85 to 94 mV low through the steps. Fourteen tail units in place of six gained only 20 mV, and a 4:1 partial-diode mirror halved the resistance (-66.7 mV at worst, 17 % more bias current). The ripple a refresh, 20 to 23 mV, is mostly the VCMX switches' channel charge, about 2.8 fC a switch at each PH1 edge; a 2u/0.3u PMOS dummy on the opposite phase with both ends on VCMX took it to 16 to 18 mV, and a 4u dummy over-cancelled it (25 mV, inverted). These figures are from scratch decks of the flash with the latches cut out, which reproduce the staircase bench's VCMX at slow. The buffer is now a two-stage Miller amplifier: an NMOS pair on two tail units with a 16u/0.5u mirror, a gain node driving three 16u/0.5u PMOS output devices at the mirror's current density (so the gain node rests at the mirror's level, 0.4 to 0.7 mV of offset), a three-unit sink, about 2 pF of Miller capacitance with an 8 kohm nulling resistor, and 10 pF of decoupling. Its output holds within 10 mV up to about 130 uA at slow, and the bias supply current is unchanged (465.2 against 467.1 uA at tt, bias bench). Three traps were met. The thirty buckets hang on VCMX during PH1 (about 8 pF through their switches), and with a 2.6 kohm nulling resistor the margin fell to 39 degrees under that load, so the vcmx bench now carries them. Four sink units drew 10 uA more at tt, because at 0.8 V of drain voltage each sank about 20 % over a tail unit. At 1.08 V the output devices have only about 0.28 V across them, and 8u units left saturation above 50 uA. In the staircase VCMX now stays between 0.800 and 0.817 V during the steps at slow and 0.792 to 0.815 V at tt, with 16.9 and 22.8 mV of ripple against 10 mV: about 10.7 mV a refresh on 10 pF and the rest an overshoot of up to 19 mV after the wake-up, while the first stage recharges the Miller capacitor. A half-size dummy on the VCMX switches (2u/0.3u) is the next step for the ripple.

Gain loop on VBPA
   A replica load held at the load's current and at a drop of k x Rc kept the gain only between 2.84 and 5.24, because the gain follows the triode load's small-signal resistance while the loop held its large-signal one, and their ratio (Vov - V/2)/(Vov - V) moves with the drop. The loop now holds the small-signal resistance: two replica loads at 0.75 I and 1.25 I, and 4.83 constant-gm resistor units between them carrying the difference. Three traps were met on the way. Replica sinks made of bare tail units carried 15.7 uA against the load's 10.3 uA, because the preamplifier's tail units sit at 0.23 to 0.28 V, so each sink copies the half circuit (an input device on VCMX over two tail units). An NMOS output stage could not pull VBPA below the amplifier's tail node (about 0.5 V), so VBPA railed and the gain fell to 0.41; the output stage is a PMOS with a one-unit sink. With five Rk units the gain reached 4.05 at fast, -40 C. The first loop-gain bench opened the loop at the output stage's gate and reported 323 degrees, because the Miller capacitor bridged the break; opened at the replicas' gates it gave -44 to -75 degrees (crossover 60 to 130 MHz, second pole at VBPA near 20 MHz). A 40 um Miller capacitor, a quarter-unit amplifier tail and a 20 um nulling resistor give 80 to 89 degrees; an output sink of 1.5 or 2 units lost its range at slow (the loop settled dead, with a 33 mV drop). The preamp bench gives gains of 3.01 to 3.15 at slow, 3.29 to 3.52 at tt and 3.53 to 3.89 at fast (-40 and 105 C).

Gain loop lost at start-up
   After a 20 ns supply ramp the startup bench found VBPA at 0.63 V against 0.49 V for the copy started by force (tt), and at slow and at three of the four crossings too. The replica drains had fallen to 0.05 V: once VBPA was high enough that the replica loads could not carry their sinks, the loop amplifier's inputs sat at ground, its pair was off, and nothing pulled VBPA back. A start-up device now holds VBPA low while a weak pull-up and a VBN-driven device keep its gate high; held only until the constant-gm core ran, the loop still landed in that state, so the release waits for VBN, which also runs the amplifier and the sinks. The bias then took 1294 ns at slow, because the loop amplifier's quarter-unit tail slewed the 2.4 pF Miller capacitor at about 1 mV/ns. The pair now has a full tail unit with 20 um rppd degeneration, which keeps the crossover near where the quarter unit put it: start-up 320.6 ns at slow, 230 to 245 ns at the crossings, phase margin 68 to 89 degrees.

Gain loop lost again once VCMX woke late
   The start-up device fixed the standalone bias, but in the benches that hold a slice VCMX wakes much later than VBN (0.49 V at 100 ns, 0.71 V at 150 ns at slow, where the slices load it). The loop is released while the replicas' input devices, whose gates sit on VCMX, are still off, so it sees no error and leaves VBPA near 0.5 V. When VCMX comes up the replica drains fall to 0.03 V, the amplifier's pair is off, and the loop stays there: at slow, -40 C the trimrange probe found the preamplifier outputs at 0.06 V and the latch deciding on nothing, and at slow, 105 C the regen bench regenerated from 0.26 mV with the tracking pair off. This explains the regen bench's start at slow, 105 C, and very likely the staircase at slow. A detector now watches DA: an inverter that trips near 0.7 V at slow (0.5 V at tt, 0.6 V at fast, while DA sits at 0.9 V or more) drives OA high, which turns the output device off, and pulls VBPA low, which turns the loads fully on. Pulling only VBPA low gave a limit cycle, since the output device was still on when the pull-down let go; pulling only OA high coupled OA's step onto VBPA through the Miller capacitor and left VBPA at 0.8 V for 200 ns. With both, the trimrange probe at slow settles VBPA at 0.36 V by 200 ns, the value of the forced operating point, and the gainloop bench keeps 87.7 / 84.4 / 64.9 degrees at tt, slow and fast. The startup bench did not show the fault, because its VCMX wakes with no slices on it.

Preamplifier and trim DAC
-------------------------

Gain of 3 and 500 ps settling cannot both be had
   Each output carries about 20 fF and each pair device gives about 0.22 mS at 17 uA (2u/0.2u, chosen for 5.5 fF of input capacitance with its Miller part). Settling to 1 % within the track phase limits the gain to about 1.1, so the load was sized for settling: gain 1.15 and 529 ps at tt (preamp bench). The gain row of the plan is not met. The latch's offset is then divided by only 1.15, which the trim absorbs.

Triode loads saturate on the pulled-down side
   With narrow loads the side pulled down by the pair and the trim DAC saturated, and the output settled slowly (over 1 us). Wider loads fixed it at the cost of gain.

Trim step uneven with equal switches
   With equal 0.3u switches the 8-unit bit's node sat lower, so its units lost current (13.1 mV for the middle step against 15.1 mV for the others). The switch widths now scale with the bit current.

Recovery after an opposite full scale on the drawn slice
   On the extracted slice the delay bench never switched D: the preamplifier outputs carry 20 to 22 fF of wire each, 8.1 fF of it between PP and PM (2.3 fF in the preamplifier's crossed output buses, 1.0 fF in the trim DAC cell, 0.8 fF in the latch's input bars and about 4.9 fF where the trim DAC's output risers ran 0.9 um apart for 33 um). With that wire the output time constant at slow is about 690 ps, and in a scratch deck the clamped output (-0.72 V during the hold) was still at -333 mV 750 ps after the step. The preamp bench now holds the wire as extracted (15.6 and 12.7 fF to the rest, 4.9 fF between) and prints the recovery: the output at the sampling edge, 750 ps after the opposite full-scale step with X at its ideal value, as a fraction of its settled value.

   * An output equaliser alone (two 0.5u/0.13u PMOS halves across the outputs, gate on LCKB, on while the latch regenerates, in place of the reset pull-ups and the diode clamps) gave 0.40 / 0.39 at slow (-40 / 105 C), because the 440 ps between LCKB rising and the next edge is less than one time constant.
   * A 4u/0.2u input pair without a change to the gain loop raised the gain (4.14 at slow, -40 C), not the speed, because the loop holds the load's resistance at a multiple of the constant-gm resistor. With the loop's resistor cut from 4.83 to 3.67 units, the load follows the gm gained, and the time constant falls from 687 to 550 ps at slow, -40 C.
   * Narrower loads (0.6u, 0.4u/0.2u, 0.3u/0.3u with the loop's replicas to match) gained only 301 to 276 ps on the schematic, and 0.3u/0.3u put VBPA at 26 mV at slow, -40 C.
   * A cascode with the trim currents injected at its sources took the trim DAC's capacitance off the output (272 ps against 301 ps), but its source nodes kept the overload and the recovery went negative.
   * The trim DAC's OUTP riser now comes down 4.3 um from OUTM's, which takes the wire between the outputs from 8.1 to 4.9 fF.

   The landed cut has the equaliser on LCKB, the 4u pair and the loop at 3.67 units: recovery 0.52 / 0.59 at slow, 0.60 to 0.69 at tt and 0.63 to 0.72 at fast, gain 3.12 to 3.98, and the delay bench at slow switches D in every case (646 to 659 ps at -40 C, 590 to 603 ps at 105 C). The output time constant is 374 to 550 ps against 150 ps. At a gain of 3 to 4 it needs about 10 fF an output at the present tail current, and the preamplifier's devices and the latch input alone are about 8.5 fF, so the trim DAC (about 6.4 fF a side, most of it the return pair and the switch drains), its 29 um output buses and most of the slice wire would have to leave that node. The wider pair lowers alpha by 0.004 at slow and 0.011 at fast, 105 C, and raises gm, so the trim step falls (7.8 mV in the trimrange bench at slow, range 58.5 mV). With this preamplifier the staircase at slow reads 12 of 16 (slices 7 to 10 each fire at their own step, half an LSB early) against 15 of 16 before it, on the same slice otherwise and again after the latch and converter changes. The lower alpha alone would shrink the memory that the earlier analysis found, so it is not the cause, and the equaliser's kick through the pair's gate-drain capacitance onto X, which the refresh sees in one half of the clock and not the other, is the next suspect. It was not traced.

Clocks and converter
--------------------

Splitter too slow
   A first splitter of four stages took 250 ps from CLK to the spines (FO4 about 64 ps at tt). The pin now drives an inverter and a passgate directly, with a cross-coupled pair between them, two stages to each spine: 132 ps from CLK to LCK in a far slice at tt and 192 ps at slow (clock bench). The skew between CLKT and CLKC is 40 ps at tt and 89 ps at slow, and stays open.

Wide single-finger PMOS drivers lose drive
   At ss, -40 C, 1.08 V an sg13_lv_pmos 40u wide in one finger gave 1.66 mA against 4.97 mA in eight fingers, so the spine drivers' rising edges took about 160 ps and the skew between CLKT and CLKC was 89 ps. The wide devices of vq_clkgen are now drawn in 5 um fingers: skew 15 ps at slow, 9 ps at tt (clock bench).

Tracking started after the next rising edge at slow
   At slow LCKB rose 515 ps after CLK fell, so the latch never tracked. The NOR's series pull-up and the CKD inverter were too weak for about 20 fF on LCKB. With 4u pull-ups and a 1u/2u CKD inverter tracking starts 286 ps after CLK falls at slow (192 ps at tt) and lasts 461 ps a period (478 ps at tt). The start is still later than the 150 ps aimed for, and LCKB falls 30 to 50 ps after LCK rises, so both switches conduct briefly.

Smaller clock blocks slow the latch at slow
   To bring the macro under 9 mW, the CLK splitter, spine drivers, PH buffers and local gates were resized for a fan-out near 4 (input inverter 6u/12u, spine drivers 12u/24u, local inverters 0.5u/1u, NOR pull-ups 2.5u). The clock bench gave 2205 uA for vq_clkgen and the fifteen vq_clklocal at tt against 2830 uA (about 0.75 mW less), with every timing figure kept (tracking window 471 ps and CLK to LCK 201 ps at slow). The regen bench then missed at slow (45.9 ps at -40 C, 45.3 ps at 105 C, against 44.3 and 44.9 ps), because the slower LCK edge delays the regeneration switch, and the saving alone would not have met the power row (about 9.2 mW estimated). The change was not kept. About 1.2 mA of the clock current is set by the loads (phase lines, spine wire, local outputs) rather than the gates.

Reset pulse too long
   Three inverters gave 200 ps. One inverter at L 0.3 um gives 71 ps at tt.

Converter output could not go low
   A pair with a PMOS mirror load cannot pull its output below about VDD - VGS, which is above the next inverter's threshold (reasoned, not simulated). The converter is a folded amplifier with 2x mirrors into a 40 uA node that swings rail to rail, followed by a clocked keeper and the output inverter. Its delay is 207 ps at tt and 333 ps at slow (clock bench), against 120 ps budgeted, and CLK to D is 575 ps at tt. This is open.

Passgate splitter has no drive at slow
   At ss, 1.08 V the CLK splitter's passgate sees about 0.54 V of gate drive on each device against thresholds near 0.5 V, and even a 24u/48u passgate measured about 750 ohm and 112 to 131 ps to the spine. The CLK pin's own wire is now the regeneration spine: 26 ps from CLK to LCK at slow (clock bench, with its estimated column wire and clock gates on the pin). vq_clkgen keeps a small passgate output for the benches that hold one slice, and vq_clklocal makes the converter clock, tracking and reset from that spine.

Converter restorer without a clear
   A PMOS-input restorer against an NMOS cross pair, unclocked, flipped only at 0.35 to 0.6 V of latch difference and took 300 to 550 ps at slow. Gating its pull-downs with the latch outputs did not help, because an NMOS with its gate at VDD - 0.7 V is still on at tt and fast. Its nodes are now cleared while the latch tracks, so the inputs never fight a held state, and D agrees with the latch in every counted cycle at every corner. The converter still fires only near full latch swing, 332 ps after the latch's half swing at slow against 180 ps.

Reset pulse lost
   With the delay inverter sized backwards (weak pull-up) the delayed node never rose, so there was no reset pulse and a spurious partial reset at the CLK rise; with both devices long the pulse was 280 to 325 ps. A 0.3u/0.3u pull-down, a normal pull-up and a 1.5u NAND pull-down give 82 to 89 ps.

Converter fired from the heavy tracking clock
   The sense-amplifier converter that replaced the restorer first took its clock as the inverse of LCKB, whose load (the track switch and its wire) made it fire 200 ps after CLK at slow, so the converter took 267 ps. Its own inverter pair on the spine fires it 183 ps after CLK at slow, and it takes 186 ps from the latch's half swing to D. Once LCKB came from a plain inverter, RSTB only reached 0.72 V at slow; a 0.5 um delay device and 1.5u NAND pull-downs restore a 122 ps pulse. Falling D was 20 to 28 ps slower (one more stage); a skewed inverter on XM and a stronger pull-down bring the edges within 2 to 13 ps. A static-current window that caught the precharge read 30 to 50 uA; between precharge and firing it reads 0.4 to 1.2 uA.

Floating converter header
   With the header off, the header node and one internal node are pumped to about 1.3 V by the rising latch outputs through the input devices' gate capacitance, which forward-biases the well junction. It is likely part of the 12 uA drawn during tracking at slow.

Regeneration regressed at slow, 105 C
   The clean-clone CI run gave 47.0 ps at slow, 105 C and 44.97 ps at fast, 105 C, against 39.6 and 38.4 ps in the regen runs made before the sense-amplifier converter, the larger subtractor gates, the gain loop's start-up and the stronger phase drivers went in. Probes of the regen deck found three causes stacked. At slow, 105 C the gain loop had landed in its second stable state (see the gain loop notes), so the preamplifier outputs sat at 0.09 V, the tracking pair carried nothing and the regeneration started from 0.26 mV, which put the fit window 261 to 347 ps after the clock, just when the converter fires. The converter's firing slows the latch while the difference is still small: its tail falls about 0.6 V, the latch outputs' common mode dips 20 to 30 mV, and the local time constant rises from about 40 to 55 ps (slow, 105 C) and from 38 to 52 ps (fast, 105 C); with its clock held low the bench gave 40.6 ps. And the benches that hold one slice clocked it through vq_clkgen's small passgate and 200 fF, 88 ps to 50 % at slow, while the macro drives the regeneration spine from the CLK pin (22 ps), so the tracking pair kept current through the hand-over. Those benches now drive CLKT from the CLK pin with 360 fF for the other slices and the column wire. With the gain loop recovered and the pin clock, the regen bench gives 37.97 ps at slow, -40 C and 48.70 ps at slow, 105 C. At tt and fast the same bench then gives 47.25 and 45.83 ps at 105 C (40.64 and 39.77 ps at -40 C), over the 45 ps row, because the faster edge brings the fit window onto the converter's firing: the local time constant is about 44 ps before CKD rises and 52 to 55 ps while the converter fires. Three rounds of attempts followed, each on copies of the regen deck and then the regen bench, all schematic:

   * A faster LCKB pull-down (3u to 6u) and a 4u tracking switch gained 4.7 ps at slow, 105 C with the preamplifier working, but moved the window onto the converter's firing at the other corners. A 2u tracking pair and smaller converter inputs (0.7u) saved 0.15 to 0.4 fF a node; the 0.7u inputs took the converter from 186 to 216 to 257 ps at slow, which the delay row cannot give.
   * A 4u cross pair with the 4u tracking switch gave 45.47 / 47.81 / 47.12 ps (slow / tt / fast, 105 C); with a 0.4u pull-down that fires the converter later, 46.11 / 40.9 / 43.8 ps, but the converter's delay follows its clock one for one (186 to 243 ps at slow), about 50 ps more on the delay row. The latch core alone, with the converter's clock held low, has a floor of about 42 to 43 ps at slow, 105 C: the cross pair is most of the node (about 3.7 fF per um a side), so width barely helps (3u 43.4 ps, 4u 42.4 ps, 6u 44.3 ps).
   * At balance the latch's tail sits at about 0.10 V at slow, 105 C, in triode, so the loads carry about 179 uA against the 207 uA that the swing loop sets: its replica copies the decided state, one output at full current, where the tail is in saturation. A replica of the balanced state (a diode-connected 1.5u cross device under a half load, compared with the midpoint of the swing reference) gave 43.85 ps at slow, 105 C, but the loop then set 28 % more tail current at tt (10.7 against 8.4 uA a unit in the bias bench), about 1.1 mW more at tt, and had no loop gain at slow. Not kept.

   The row stays open. The latch needs more headroom under its tail at balance (a lower-saturation tail or a higher common mode at the same current) and a converter that does not disturb the latch outputs while it fires.

Refresh phase lines too slow for the larger switches
   With the subtractor's gates at 12u the pin's 3u/6u passgate and a 4u/8u inverter drove about 1.2 pF a line, and at slow the far slice saw PH2 fall from 1.0 V to 0.2 V in about 1 ns and PH1 rise over 1.3 ns, so the refresh edges ran into the tracking phase. Two inverter stages a line, the last 24u/48u in fingers, give about 100 ps at the far slice at slow, with the non-overlap kept. The phase power is then 1.65 mW at tt, set by the switch gates' C V^2 f rather than by the buffers, and the input and tap gates went back to 8u (1.37 mW, memory 0.16 of a step at slow instead of 0.09).

Staircase at slow
   With the matched fixed point, the faster phase lines and VCMX settled before the refresh starts, the staircase at slow still resolves 1 of 16 steps: slices 0 to 2 read 1 through the first eight steps and the others fire about five steps late. VCMX sags from 0.78 V to 0.72 V with 41 mV of ripple once the refresh runs (50 mV and 40 mV at tt, where all 16 steps resolve). The trim bench, which holds one slice, finds every threshold within 9 mV after trim at slow, so the fault needs the whole column. It was not traced further; a stiffer VCMX under the refresh is the next thing to try. The trimrange probe at slow later pointed to the gain loop's second stable state (see the gain loop notes).

Preamplifier overload at slow, -40 C
   In the delay bench at slow, -40 C slice 14 never switched in the rising case: after the -0.6 V hold its X was +35.6 mV at the sampling edge, as it should be, but the preamplifier's output was still -126 mV. The triode loads sit close to saturation at slow, -40 C (0.21 V of gate overdrive against 0.14 V across the load), so a load gives only about 10 % above its working current. During the hold the whole tail current runs through one side, that load saturates, and its output falls to the tail node (0.16 to 0.33 V against about 0.94 V at balance). After the step the output climbs only at the load's spare current into about 16 fF, about 0.8 V/ns. The RSTB equaliser barely conducts at slow, because the reset pulse reaches only about 0.28 V for about 80 ps there, which is why a 2u equaliser changed nothing. Two PMOS diodes across the outputs, off at balance, now limit the hold's output swing from about 1.0 V to 0.66 V: tt, -40 C then gives 275.1 ps, and slice 14 at slow, -40 C reaches -47.7 mV at the latch input, still the wrong sign. Narrower loads (0.3u) recovered faster but railed the gain loop at slow, 105 C; 0.6u loads pushed the replica drop at fast out of its window; PMOS diodes from each output to VDD conducted at fast, 105 C. The PMOS equaliser then gave way to two 0.5u/0.13u reset pull-ups, one from VDD to each output with its gate on RSTB. Their source sits at VDD, so even the shallow pulse at slow gives them about 0.8 V of gate drive, and they lift the collapsed output from 0.66 V to about 0.87 V; after the pulse the pair's own current pulls both outputs to balance, which is fast. Slice 14 rising at slow, -40 C then switches, with +4.1 mV at the latch input and 440.7 ps (delay bench). The margin is small, because the pull-ups let go about 170 ps before the latch closes while the outputs settle with 250 to 300 ps. Wider pull-ups (two 1u, two 0.75u, or 0.5u beside a 1u equaliser) made the whole macro's operating point at slow, -40 C fall back to ngspice's transient operating point, which voids the run; the operating point with the slices in overload at that corner is marginal, so every change to a slice cell is checked for it there. A slice bench reads the preamplifier from build/vq_slice.spice, which carries its own copy, so a cell's netlist alone is not enough: `make netlists` rebuilds both.

PMOS-input restorer cannot see the latch swing at slow
   A converter of a PMOS-input cross-coupled restorer driven by the latch outputs, into a latch transparent while CLK is high, was built in a one-slice scratch deck to remove the local CKDB/CKD pair and the clocked stage's energy. At ss, -40 C a 1u/0.13u PMOS carries 19.8 uA at 0.75 V of gate drive and 1.2 uA at 0.55 V, so its threshold is about 0.6 V against the latch's 0.70 to 0.75 V swing. With plain NMOS cross pull-downs the restorer never flipped on a slow ramp at slow. With NMOS pull-downs in series, gated by the same latch outputs, it flipped at about 0.5 V of latch difference and reached mid-rail 370 to 380 ps after CLK, so D fell 570 to 616 ps after CLK and two of five decisions were missed. Not kept. A converter at slow needs more than the swing as gate drive, or an NMOS differential input.

Converter fired from the regeneration spine
   The review found that the converter set the delay at slow: 183 ps from CLK to its clock through the local CKDB/CKD pair and 275 ps in the converter (clock bench, 458 ps from CLK to D). Clocking the landed sense amplifier straight from CLKT left D at 0.45 and 0.57 V at slow, -40 C. It fired on about 7 mV of latch difference, its input pair went into triode at once, and its two internal nodes fell together into the band where neither device of its NMOS and PMOS cross pairs conducts, because Vtn + \|Vtp\| is 1.10 to 1.15 V there against a 1.08 V supply. The same run explained the held D at 1.122 V: the precharge of the node on MPD's gate coupled about 42 mV onto D through its overlap, and the 0.15u/0.5u keeper took about 1 ns to bring it back.

   The converter now fires from CLKT itself (22 ps after CLK at slow) and the local CKDB/CKD pair is gone. Its front end has no cross device in the discharge path: the input pair (1u/0.13u on the latch outputs, 1u tail switch on CLKT, 0.5u precharge) lets only the side with the higher latch output fall to VSS, a 1u PMOS cross pair restores the losing node once the winner is below VDD - \|Vtp\|, and the two nodes drive a 2.5u PMOS that sets D and, through a skewed inverter, a 3u NMOS that clears it. The keeper's pull-up and pull-down stacks are cut by the node that drives D the other way, so a 1u keeper never fights the drivers, and the overshoot of held D falls to about 20 mV. The clock bench gives 327 / 335 ps from CLK to D at slow (rise / fall) against 458 / 456 ps, 235 / 231 ps at tt, and no decision where D disagrees with the latch. The local clock block falls from 997 to 600 uW at slow and 790 uW at tt for fifteen slices. The converter draws 0.94 mW at tt for fifteen with D toggling every cycle, against 0.85 mW budgeted, and its gate list accounts for about 0.54 mW of that. The rest is not traced.

   Drawn into the slice, the converter's inputs face the latch's output pads and run on Metal2 without vias (0.50 / 0.43 fF of wire, against 2.08 / 2.32 fF before). With the latch and the converter both redrawn, each latch output carries 4.9 fF in the slice netlist of the clean-clone CI run, 1.0 fF of it between the two. On the extracted slice the delay bench at slow gives 364 ps at -40 C and 353 ps at 105 C (row 400 ps). These stay open:

   * Its kick on the latch. The regen bench gives 1.2 / 2.0 ps more with the converter clocked than held at slow, 3.6 / 4.0 ps at tt and 5.1 / 3.3 ps at fast (-40 / 105 C), against 1 ps. A 0.5u tail switch moved the figures by under 0.7 ps, so the kick is not the tail's fall rate. The early fire puts the converter's channel charge and the winner's drain swing into the fit window, as the review's finding R3 expected.
   * The trim bench at slow, slice 14, 20 samples, before the latch was redrawn, counted 5 reads in 679 where D disagreed with a latch decided by 100 mV. In those the converter started on what the latch outputs still held from the previous cycle, the latch then decided late the other way, and D was left half swung when CLKT fell.
   * At fast, 105 C the losing input still conducts against the restoring PMOS, because the latch's low output is about 0.51 V there: 24 uA a converter until CLKT falls. A 1u series device on each side cut by the other node removed the path but slowed D at fast from 202 / 264 to 269 / 324 ps and was not kept.
   * D's edges differ by 58 ps at fast (240 / 178 ps) against 15 ps.

Ladder and refresh
------------------

Bucket refresh loads the ladder taps
   The first staircase runs resolved only 4 of the 16 steps: slices 2 to 13 fired one code early. A run that saved the taps showed tap 8 of the up string at 0.559 V and of the down string at 0.628 V, 69 mV apart where they should be equal, after the input had rested at code 0 through the wake-up. Every refresh takes a charge of about C x (tap - VIN) from each tap, where C is the switch junctions on the bucket's input plate plus Cb x Cpb / (Cb + Cpb) from the junctions on its X plate (about 30 fF together). With the input far from a string's taps, all fifteen slices pull that string the same way, and the mid taps move by about 32 segment resistances times one slice's current. The error follows the input with the refresh loop's time constant (about 15 ns), so it acts as an input-dependent threshold shift. The same charge pulled VCMX from 0.78 V to 0.65 V once the refresh started.

   Four whole-flash runs at tt compared the fixes (scratch decks, 4 ns steps): the ladder as drawn with the input at mid-scale through the wake-up resolved 9 steps, half the segment resistance with the input at code 0 resolved 8, half the resistance with the input at mid-scale resolved 16, and a quarter of the resistance with the input at code 0 resolved 15 (slice 14 fired at 487 mV). The segments are now 4u/1.6u (about 122 ohm, 0.31 mA a string, 0.37 mW for the ladder), and the staircase bench rests the input at mid-scale while the macro wakes. The case with the input at code 0 stays as the staircase_bottom bench, a listed miss. The ladder needs a lower impedance, or the refresh less charge, before the thresholds can hold 15 mV after trim with a moving input, and this is open.

Thresholds and trim
-------------------

Coupling capacitor remembers large input excursions
   The first trim bench found each threshold by bisection over +-48 mV. Its held threshold of slice 7 at tt disagreed with the search by 0.7 mV: the search read 1 at +4.0 mV with code 8, the bisection put the threshold at +4.7 mV. A scratch run that stepped the input through the bisection's levels (0, 24, 12, 6 and 4.5 mV, 2 ns each) read 0 at 4.5 mV for eight cycles and 1 after that, while a run that rested at 4.3 mV read 1 throughout. A step of the input changes the charge on the coupling capacitor by (1 - alpha) of the step, and each refresh removes only a fifth of that error (ratio 0.8 a period, about 18 ns). The bench now starts at the expected level and widens in doubling steps from 1 mV until both answers are seen, then halves the bracket, so the input stays within a few mV of the threshold. The switch bench shows the same memory with a moving input: for a full-scale 20 MHz sine the differential X error at the input's crossing is 25.8 mV at tt, 25.2 mV at slow and 29.6 mV at fast, almost independent of the switch resistance (1.2 to 3.8 kohm). That is a threshold shift of a third of an LSB that follows the input's slope, far above the 2 mV that the threshold budget gives to the switches and charge injection. This is open. A larger share of Cb in the refresh, or a faster refresh, would shorten the memory.

Comparator hysteresis at slow, -40 C
   At slow (ss, 1.08 V, -40 C) the trim bench gave a step of 12 mV for slice 0 against 7.75 mV at the other corners, with a bracket of 1 mV. Scratch runs of slice 0 at code 6 held the input at -532.9 mV for 11 ns (three refreshes) after a step: coming from -515 mV every read was 1, coming from -540 mV every read was 0, and from a preset at that level the reads were 0. Coming from above, the threshold lies between -536.9 and -532.9 mV, and coming from below between -532.9 and -528.9 mV. The comparator therefore holds on to its last decisions by up to a few mV at that corner. The cause (the latch reset, the converter's keeper, or the X memory above) was not found, and the trim bench's figures at slow carry this uncertainty. With the gain loop recovered, the hysteresis bench at slow gives thresholds of +3.125 mV rising and +1.125 mV falling on a 0.25 mV/ns triangle, a band of 2.0 mV against the 1 mV aimed for. The refresh lag alone accounts for about 0.1 mV at that slope. The cause is not traced.

Alpha bench without an operating point at slow
   At slow the alpha bench stopped with "timestep too small" at the operating point, because the bucket and X nodes float while both refresh phases are low, and gmin stepping failed at -40 C. A 1 Tohm shunt on every node (``.option rshunt=1e12``) gives the operating point, and alpha is 0.9732 (P) and 0.9779 (M) at slow.

X does not converge to VIN - TAP + VCMX
   The delay bench first preset each X node to VIN - TAP + VCMX, and X still drifted after a 40 ns hold. A 40 ns probe of the whole macro at tt showed the fixed point at X = VCMX + k (VIN - TAP), with k between 0.79 and 0.87 by slice: the junctions on the bucket's X plate are charged to VCMX in PH1 and share that charge with X in PH2, so part of the input difference is lost each refresh. The threshold does not move (X = VCMX where VIN = TAP), but the overdrive that reaches the preamplifier shrinks by k. The delay bench now presets X with the measured k of each slice. The trim bench keeps VIN within a few mV of the tap, where the difference does not matter.

Falling D is the slow edge
   In every delay case the slice whose D falls is 40 to 110 ps slower than the same slice rising (412.6 ps against 323.4 ps for slice 14 at tt, -40 C). The clock bench shows the same lean (490 ps rise, 532 ps fall). The cause is not traced yet, and the delay row stays open.

Noise bench without an operating point
   With both refresh phases off at slow the bucket plates float, ngspice fell back to a transient operating point, and X settled 230 mV from VCMX; the bench's window on the bias and X levels caught it. PH1 is now held on, as between refreshes. The resistor that gives X its DC path had to come down to 100 Mohm (noiseless, ``noisy=0``), because junction leakage moved X by 33 mV through 100 Gohm at tt and by 74 mV through 1 Gohm at fast. Its corner, about 3 kHz, lies below the band, which starts at 10 kHz.

Trim code switched while the clock ran
   The trimrange bench first switched codes with CLK running, and at slow the first decision after a switch came at -30.25 mV, far from the threshold. The preamplifier and trim DAC had not settled. Codes now switch while CLK is stopped.

Trimrange thresholds depend on how the input reaches them
   At tt the threshold at code 8 read +3.25 mV on a falling ramp with the clock running throughout, against -1.25 mV on a rising ramp, and at slow the code-0 threshold read -82.25, -86.25 and -83.25 mV in three stimulus variants. The refresh memory alone predicts about 0.4 mV at 1 mV/ns. All four thresholds are now taken on rising ramps with the same window, which cancels most of it in the step and the range but not in the offset. This is open, together with the hysteresis at slow.

Power
-----

Staircase power regressed to 9.28 mW at tt
   The power row (9 mW at tt) was met before the VCMX buffer and the preamplifier's reset pull-ups went in, and the staircase bench then gave 9.28 mW. ``make power`` splits the staircase figure by block class with one 0 V ammeter a class in a copy of the deck. At 9.285 mW (the landed cut with the CLKT estimate moved) the latches took 3.54 mW, the local clock blocks 1.55, the phase line drivers 1.24, the preamplifiers and converters 0.80 each, vq_bias 0.55, the ladder 0.40, the pins 0.20 and the trim DACs 0.20. A second split of the local clocks gave the LCKB inverter 0.58 mW, the CKDB and CKD inverters 0.32 and 0.31 and the reset NAND 0.34, about the C V^2 f of their loads (the latch's 8u tracking switch, the converter's clock), and of vq_bias the gain loop 0.21, the swing loop 0.13, the core 0.10, the VCMX buffer 0.06 and the trim reference 0.05 mW. Three attempts followed, all on the schematic at tt unless named.

   * Sharing charge between each phase's true and complement lines, with the drivers tri-stated and a transmission gate between the lines (an earlier cut, a phase-only deck): 1103 to 1481 uW against 1283 uW, with the edges 460 to 650 ps after the pin, past the start of tracking. Not kept.
   * Smaller tap and input gates. A conductance probe at ss, -40 C, 1.08 V showed that the NMOS is best at L 0.3u and the PMOS at L 0.2u near 0.6 to 0.65 V (shorter channels have higher thresholds there), so a PMOS of 4u/0.2u (0.8 um2) carries what 8u/0.3u (2.4 um2) did at 0.65 V. The switch bench at slow then showed that the NMOS width sets the memory (6u gave 0.20 of a step against 0.16 at 8u, 0.21 convergence against 0.23), while the PMOS can shrink to 4u (0.160) and the VCMX switch to 3u/0.13u (0.145 with the 5u PMOS, and less channel charge on VCMX: its ripple went from 22.8 to 16.7 mV at tt). The phase drivers went from 1.24 to 1.01 mW and the staircase to 8.98 mW with 8u/0.3u NMOS, 4u/0.2u PMOS and the 3u/0.13u VCMX switch (with the ladder change below, 2.0u segments). At tt and fast the switch bench's memory fell to 0.004 and 0.001 of a step.
   * A longer ladder segment. The ladder draws 0.40 mW from the references at 0.31 mA a string. Segments of 2.0u and 2.4u (1.25 and 1.5 times the resistance) gave 0.32 and 0.27 mW and 8.98 and 8.94 mW in all, with 16 of 16 steps in the staircase at tt with both and at slow with 2.4u. The staircase that wakes at code 0 then read 14 of 16 at slow with 2.4u and the new switches (slice 7 fired one step early, at steps 7 and 8) and 13 of 16 with 2.4u and the old switches, against 16 of 16 with 1.6u and either switch and with 2.0u and the new switches. The higher tap impedance brings back the history dependence of the review's finding Q5.

   The landed cut has 2.0u segments (16 of 16 in the bottom-wake staircase at slow, 8.98 mW at tt). With 2.4u segments a 14 um tap capacitor in place of the 10 um one also gave 16 of 16 at slow, but it does not fit the 14 um ladder cell, so it was left for a redraw. The row is met by 0.02 mW, and the plan's 8.70 mW is not: the rest sits in loads that the latch's regeneration and the converter's timing set (LCKB, CKD), in the gain loop's replicas and in the phase lines' column wire, none of which was changed here.

Swing reference back to 0.70 V for the power row
   With the redrawn slice the staircase gave 9.35 mW at tt, against 9.82 mW before the redesign. The converter fired from CLKT and the local clock block without its CKDB/CKD pair saved about 0.99 mW, and the new preamplifier cost 0.52 mW: a single-slice probe at tt with the input 300 mV past the threshold drew 15 uA more from VDD with the equalised preamplifier, whose outputs no longer clamp during an overload, so the latch's tail, which sits near triode, carries more current while tracking. The swing loop's reference had grown to 24 units (0.78 to 0.81 V below VDD) for the regeneration of an earlier cut, where the plan sets 0.70 V and 3.55 mW for the fifteen latches. With 21 units the staircase gives 8.94 mW at tt and the regen bench 40.3 / 49.0 ps at slow, 43.3 / 47.1 ps at tt and 52.1 / 50.9 ps at fast (-40 / 105 C), against 36.5 / 46.7, 42.9 / 45.8 and 48.5 / 46.6 ps with 24 units. The swing loop's phase margin stays 68 to 70 degrees and the start-up 404 ns at slow. The power row is met again by 0.06 mW, and the regeneration row, missed either way, loses up to 4 ps. The converter's energy with D toggling (0.94 mW at tt against 0.54 mW from its gate list) was probed first: the losing node sags to about 0.55 V before the PMOS restore pair takes over, so MPD or the clearing NMOS conducts against the other driver for about 40 ps an edge. A 2u restore pair or a 1u/0.5u inverter on Q moved the converter's power by under 3 %, so it was left.

Layout
------

Leaf cells fail DRC once placed in the slice
   The first slice script loaded the leaf cells from their .mag files, and the slice's GDS then failed Gat.a, Act.a, Cnt.c, V1.c and M1.b inside cells that had passed on their own (trim DAC, local clocks, converter, preamplifier). Magic generated the kit's devices again when it read the .mag files. The slice now reads each leaf cell's own checked GDS with ``gds readonly true``, and only M3.b notches were left where a short Metal3 run joined two via squares at 0.3 um of height. Runs under 1 um are drawn at the squares' full 0.4 um.

Plate parasitics of the drawn subtractor
   The extraction of vq_subtractor gives about 15 fF on plate A (4.8 fF to VIN, 4.6 fF to VSS, 2.5 fF to TAP) against the 4 fF estimate and 7.7 fF on B (2.5 fF to X, 2.4 fF to VSS, 1.6 fF to A) against 0.5 fF. Much of it is Cb's Metal5 bottom plate over the substrate and the 0.6 um gap between the two capacitors. B's share moves k (Cpb / Cb against Cx / Cc), so the fixed point and the memory at slow must be checked on the extracted slice before the benches move to it.

Regeneration on the extracted slice
   The regen bench on the extracted slice first gave 28.6 / 31.5 ps at tt, 22.7 / 24.3 ps at fast and 45.2 / 48.1 ps at slow (-40 / 105 C), faster than the schematic at tt (42.8 / 49.6 ps), and one earlier run 73.95 ps at slow, -40 C. The bench's trace is the magnitude of the output difference, which hid the sign. With the signed differences at slow, -40 C the schematic's latch holds +7.4 mV at the edge and grows from there, while the extracted one holds -34 mV, the preamplifier outputs are kicked from -22 to +50 mV within 100 ps, and the latch passes through zero at about 175 ps and regenerates the other way, so the fit started from 0.7 mV. PM carried 3.00 fF to LCKB and PP 0.11 fF: 0.87 fF where the latch's INM bar ran 0.89 um above its LCKB bar for 17 um, and about 2.1 fF from the slice's LCKB riser, 0.7 um beside PM's riser. Two attempts, both on the kick:

   * LCKB inside the latch moved off the INM bar (Metal1 1.3 um above the tail gate, rising beside the tracking switch): PM to LCKB 2.48 fF, slow 44.6 / 46.2 ps, and the latch still reversed (23.7 mV at the edge, 1.3 mV before it grew).
   * The slice's LCKB riser moved 3.7 um clear of the preamplifier outputs' risers, over the latch: PM to LCKB 0.78 fF, and the reversal is gone. The row then reads 48.9 / 55.9 ps at tt, 50.7 / 65.3 ps at slow and 50.2 / 51.0 ps at fast, against 34.1 / 46.9 ps at slow on the schematic. This is the drawn latch's own figure: each output carries about 9 fF of wire (2.76 fF to the other output, 1.7 to 2.0 fF to the regeneration node, about 2 fF to VSS) against the 2 fF estimate, at about 3 ps a fF at slow.

   * The latch's output buses 1.6 um apart instead of 1.0 um (the cell grows from 19.46 to 20.06 um): OUTP to OUTM 2.64 fF against 2.76 fF, and the row reads 47.6 / 54.6 ps at tt, 50.7 / 64.9 ps at slow and 48.8 / 48.2 ps at fast (-40 / 105 C). The buses carry little of the outputs' 9 fF, so the rest sits in the device rows and the load resistors beside them.

   All three changes are kept, because a kick on one input is an offset that follows the clock edge, and the wider bus pitch moved no figure the wrong way. The row stays pending. Shorter outputs (two rows of tail units to halve the latch's width, a symmetric cross-pair gate run) belong to the latch's redesign.

Latch outputs redrawn for less wire
   The probe under "Tail in triode at balance on the drawn slice" showed that the wire on the latch outputs costs more than the tail. The latch was redrawn with the same devices: both pairs common-centroid (A B B A, mirrored, so that facing contact columns carry the same net), one via a terminal on the pair devices in place of the generator's Metal2 over every contact column, the OUTP bus on Metal3 over OUTM on Metal1, and the reset switch and the OUTM load moved left so that no OUTM wire runs beside an OUTP riser. The extracted outputs went from 9.42 / 8.96 fF of wire (lp / lm) to 6.44 / 6.77 fF, and from 2.64 to 1.41 fF between them. About 1.1 to 1.5 fF a side of the rest sits in the converter's input wiring and about 1 fF in the slice route to it. The regen bench on the extracted slice then gives 38.2 / 46.7 ps at slow, 34.0 / 39.1 ps at tt and 39.4 / 41.7 ps at fast (-40 / 105 C), against 48.9 / 59.5, 47.9 / 50.4 and 52.2 / 53.2 ps with the same preamplifier before, about 3 ps a femtofarad. Moving OUTP's route away from the converter's clock riser unbalanced that riser's coupling (0.31 against 0.53 fF) and made the clocked fit 6.5 ps slower than the held one at slow, -40 C, so that route stays where it was.

Simulation time
---------------

Whole flash too slow to simulate
   The whole flash takes about 7.8 s of one core for each nanosecond with the 1 GHz clock running at reltol 1e-4 (about 4.8 s at 1e-3), against about 0.4 s for one slice with the bias and clock generator. The KLU solver gave no gain in a first probe. Later the delay bench ran 1.46 times faster with it (39.4 s against 57.6 s on a 12 ns probe, results equal to nine digits), so that bench uses it, while a staircase run with KLU stopped at 180 ns with a time step too small, so the staircase does not. The staircase and regeneration benches therefore hold CLK and the refresh phases low while the bias wakes, start the refresh phases at 180 ns and CLK at 260 ns, and the staircase runs at reltol 1e-3. A staircase run takes about 16 minutes of one core at tt.

Presets dropped by the transient operating point
   In the first cut three slow trim runs lost their X presets to ngspice's fallback to a transient operating point, which leaves latches undecided. Every bench that holds a slice now sets a 1 Tohm shunt on each node, and a run whose log shows "Transient op started" is void: the command benches raise on it (visorq.ngspice), and the decks run benches/op_check.py after the simulation.

Trim runs are transient-bound
   A trim run takes about 35 s of one core: the circuit loads in under a second, and the rest is the 42 ns of transient with the clocks running (0.75 s a nanosecond). KLU gave no gain (36.1 s against 35.4 s) and a 100 ps print step only 9 %. The probes at the held code went from eight to six and at the neighbour from five to four (0.5 mV resolution), and the delay bench's first hold starts from its preset fixed point and runs 5 refreshes instead of 10, to keep CI within its CPU budget. Later, with CI at 209.5 CPU minutes, a 50 ps print step was tried on the 60 slow trim runs: they took 33 s of one core each (user time of the whole signoff sim command), but the pre-trim offset sigma at slice 14 moved from 17.44 to 16.55 mV, so the step size reaches the figures and the change was not kept.

Unit devices of vq_bias cost a third of a trim run
   The trim reference, the gain and swing loops, the core and the VCMX buffer were drawn in the schematic as rows of unit devices (30 diode units on VBT, 15 trim source units, 10 tail units in the gain loop's replica, and so on), 242 devices in all, against about 130 in the slice. Each unit is a PSP instance that ngspice evaluates every iteration, so vq_bias took more of a trim run than the slice it serves. Each group of units with the same size and the same nets in the core, the trim reference and the two loops is now one instance with m set to the count (the same devices and nets when counted with m), since the kit's device model scales its threshold mismatch with m. A hand run of the trim deck at tt, slice 7, nominal, on the schematic slice gave the same trace in 21 s instead of 31 s of one core. The VCMX buffer was merged the same way at first, and the vcmx bench's loop-gain deck then lost its operating point at slow (gmin and source stepping failed, and ngspice fell back to the transient operating point), so the buffer keeps its unit devices. Mismatch samples draw fewer numbers now, so every sample of the trim bench is a new draw. The slice keeps its units, since they are drawn.

Extracted slice in the array benches
   The trim bench's presets name the subtractor plates by their schematic paths (xsp.a), which the flat extracted slice calls xsp_a. visorq.trim reads which of the two the netlist holds and fails on a netlist with neither. The ladder segments of the other slices come from vq_ladder's schematic, since the extracted slice holds its own two segments flat.

   With the extracted slice in every bench, the clean-clone CI run missed three rows that the schematic slice with its wire estimates had met: the staircase at slow (15 of 16, slice 9 fires at step 9), the power at tt (10.02 mW) and the delay, whose D never switches at any corner. The extraction explains the last two. The preamplifier outputs carry 21.9 and 20.1 fF of wire against the 2 fF estimate, and in the delay bench at tt, -40 C slice 7's latch input is still -257 mV when the clock samples 750 ps after the opposite full-scale hold, with X already at +63 mV. A split of the extracted staircase run gives the fifteen slices 7.57 mW (6.90 on the schematic) and the phase line drivers 1.38 mW (1.01), from the clock nets inside the slice (LCKB 20.9 fF, RSTB 16.5, CKD 13.0 against estimates of 2 to 3 fF) and about 17 fF a slice on each refresh phase line. Attempts on the layout:

   * Less wire on the preamplifier outputs and the clock nets: the trim DAC's outputs on Metal3 ending at its last drain, PP and PM brought straight down 3.4 um apart instead of side by side for 33 um, the clock block's pads and stubs removed, LCKB landing beside the latch's switch, and no two clock wires side by side. The extraction then gave PP 15.2 and PM 14.7 fF, LCKB 12.8, RSTB 12.4 and CKD 11.1 fF, the rest unchanged. The staircase read 10.07 mW and 16 of 16 at tt and 13 of 16 at slow (slices 8, 9 and 10 early), the delay bench's D switched at tt, 105 C but not at -40 C, and the regeneration row read 56.6 / 78.6 ps at tt against 47.6 / 54.6 ps. The old figure had leaned on a kick from LCKB onto PM (0.78 fF) that happened to favour the bench's input. Not kept: no row improved, and two got worse.
   * The column lines reordered and respaced so that no refresh phase line runs beside its own complement, which swings the other way at the same edge: VBN between PH1T and PH1C, VBPA between PH2T and PH2C, CLKC (tied to VSS in the macro) between the two phases, about 1 um beside every phase line instead of 0.5 um, and the bias lines 0.3 um wide. True to complement fell from 5.05 to 0.10 fF on each phase, each phase line from about 17 fF to 11 to 12.7 fF a slice, and the switched capacitance of the four lines, counting the opposite pairs twice, from about 90 to 48 fF a slice. The bias lines' kicks from the two sides nearly cancel. The staircase at tt read 9.82 mW and 16 of 16 steps (a ``signoff sim`` run on that layout). Kept; the row is still missed by 0.82 mW.
   * The first attempt's cuts on the preamplifier outputs and clock nets on top of the reordered columns (each change kept its own figures in the extraction: PP 15.2, PM 14.7, LCKB 12.8, RSTB 12.4, CKD 11.1 fF, the phase lines 11 to 12.7 fF): the staircase read 9.87 mW and 16 of 16 at tt and 13 of 16 at slow, and the regeneration row 56.3 / 78.4 ps at tt. Not kept. Cutting 14 fF from the three clock nets, which switch every cycle, should have saved about 0.3 mW at 1.2 V and 1 GHz, and it saved nothing in either attempt, so the rest of the slice's extra 0.67 mW is not yet located; a split of the extracted slice by net (its flat netlist has no blocks to hang ammeters on) is the next step.

   The staircase's miss at slow is the refresh memory. With the inner nets saved in a staircase run at slow on the extracted slice (before the column reorder), X on slices 8 to 10 sits a steady +52 to +54 mV ahead of the fixed point k (VIN - TAP) from step 8 on, so at step 9 slice 9's X reads +13 to +14 mV where VIN - TAP is -27 to -36 mV. From that run, k is about 0.85 at slow (0.925 at tt, from X against VIN - TAP during the rest before the steps), alpha about 0.92 (X moves 68.7 mV for a 75 mV step), and a refresh removes only about 0.11 of that excess, so the memory is about 0.6 of a step (the schematic's switch bench gives 0.16). The preamplifier is still climbing out of the earlier steps (-34 mV at the edge before, -6.6 mV at the deciding one), and each rising CLK edge kicks PM down about 24 mV and PP about 5 mV (PM has 0.78 fF to LCKB and 0.31 fF to the latch's tracking node, PP neither), which tips slice 9 over. Slices 8 and 10 have the same wrong-signed X and read right only because their preamplifiers lag past the read. A static offset is ruled out (the fixed point's intercept is +2.2 mV). One more attempt on it:

   * Wider tap and input switches in the subtractor (NMOS 12u/0.3u as three fingers, PMOS 4.2u/0.2u), schematic and layout, DRC and LVS clean: k at rest stayed at about 0.82, the refresh's share rose only to 0.12, plate A grew from 16.3 to 18.7 fF, and the staircase read 13 of 16 at slow (steps 8 to 10 one high) and 16 of 16 at tt with 10.17 mW. Not kept. The next levers are plate B's drawn parasitic (about 7.5 fF: 2.3 to X, 2.3 to VSS, 1.4 to A, 0.7 to VCMX), the X and VCMX switches' speed at slow, and the kick's imbalance between PM and PP.

Regeneration bench from the operating point
   The regen bench woke the bias from a supply ramp with the clocks held low and fitted the decision at 285 ns, about 1.5 minutes of one core a run. It now starts from the operating point with X and the bucket plates preset to their converged charge, as the trim bench does, and fits the 26th clock edge at 29 ns. At every corner and both temperatures the time constant moved by at most 0.2 ps (slow 52.36 / 64.95 ps against 52.18 / 65.04 ps). The saved time pays for a second transient with the converter held (its tail tied to VDD through 1 ohm, since it now fires from the latch's own clock), which gives the time constant without the converter's kick, and both runs take about 55 s of one core. The bench fails when the converter's tail does not fall in the first run or does not stay up in the second, so a hold that misses its net cannot pass.
