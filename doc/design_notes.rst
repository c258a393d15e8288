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

Subtractor
----------

Charge injection on X
   With the X-side switch at 4u/8u the settled error was -14 mV at tt. The charge that this switch leaves on X is multiplied by 1/(1 - ratio), about 5. Its PMOS width was swept (4u gives +5 mV, 8u gives -12 mV) and set to 5u, which gives +0.2 mV at tt, -3.4 mV at slow and +1.9 mV at fast. Most of it is common to both sides of the pair.

Convergence ratio measured against the wrong target
   The bench first took its ratio against the ideal level, so the injection offset skewed it (0.76 to 0.86). It now takes the ratio against the settled level.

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

Preamplifier and trim DAC
-------------------------

Gain of 3 and 500 ps settling cannot both be had
   Each output carries about 20 fF and each pair device gives about 0.22 mS at 17 uA (2u/0.2u, chosen for 5.5 fF of input capacitance with its Miller part). Settling to 1 % within the track phase limits the gain to about 1.1, so the load was sized for settling: gain 1.15 and 529 ps at tt (preamp bench). The gain row of the plan is not met. The latch's offset is then divided by only 1.15, which the trim absorbs.

Triode loads saturate on the pulled-down side
   With narrow loads the side pulled down by the pair and the trim DAC saturated, and the output settled slowly (over 1 us). Wider loads fixed it at the cost of gain.

Trim step uneven with equal switches
   With equal 0.3u switches the 8-unit bit's node sat lower, so its units lost current (13.1 mV for the middle step against 15.1 mV for the others). The switch widths now scale with the bit current.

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
   At slow (ss, 1.08 V, -40 C) the trim bench gave a step of 12 mV for slice 0 against 7.75 mV at the other corners, with a bracket of 1 mV. Scratch runs of slice 0 at code 6 held the input at -532.9 mV for 11 ns (three refreshes) after a step: coming from -515 mV every read was 1, coming from -540 mV every read was 0, and from a preset at that level the reads were 0. Coming from above, the threshold lies between -536.9 and -532.9 mV, and coming from below between -532.9 and -528.9 mV. The comparator therefore holds on to its last decisions by up to a few mV at that corner. The cause (the latch reset, the converter's keeper, or the X memory above) was not found, and the trim bench's figures at slow carry this uncertainty.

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

Simulation time
---------------

Whole flash too slow to simulate
   The whole flash takes about 7.8 s of one core for each nanosecond with the 1 GHz clock running at reltol 1e-4 (about 4.8 s at 1e-3), against about 0.4 s for one slice with the bias and clock generator. The KLU solver gave no gain in a first probe. Later the delay bench ran 1.46 times faster with it (39.4 s against 57.6 s on a 12 ns probe, results equal to nine digits), so that bench uses it, while a staircase run with KLU stopped at 180 ns with a time step too small, so the staircase does not. The staircase and regeneration benches therefore hold CLK and the refresh phases low while the bias wakes, start the refresh phases at 180 ns and CLK at 260 ns, and the staircase runs at reltol 1e-3. A staircase run takes about 16 minutes of one core at tt.
