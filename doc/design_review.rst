Design review
=============

The plan was reviewed before design work, read a second time (R1, R2), and reviewed again after the first cells landed (L1 to L4) after the latch, clocks and budgets were revised (V1 to V10), after the whole first cut ran (W1 to W8) and after the plan was revised for it (P1 to P6). Each row gives the failing case, its severity, the fix, and the test or run that covers it. Figures are from the schematic and the named bench, at the typical corner (tt, 1.2 V, 27 C) unless a corner is named; slow is ss, 1.08 V, -40 C and fast is ff, 1.32 V, 105 C. "Not built yet" means that the run does not exist and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - X-node capacitance makes the subtractor remember the input at the last refresh (alpha too low)
     - serious
     - Small input pair (2u/0.2u, 5.5 fF with its Miller part), Cc about 500 fF, Cb about 125 fF
     - alpha bench: 0.9755 / 0.9760 (P / M) at tt, 0.9732 / 0.9779 at slow, 0.9751 / 0.9740 at fast, so the plan's 0.98 is missed. Delay bench (whole macro, 10-refresh holds at the opposite full scale, slices 7 and 14 both ways): D switched in every case at every corner, 424.5 ps at tt (105 C), 639.4 ps at slow (-40 C), 323.7 ps at fast (105 C), so the delay row is missed at tt and slow. Switch bench: X error of 25 to 30 mV at the input's crossing for a full-scale 20 MHz tone, because the refresh removes only a fifth of the remembered charge a period (open, design notes)
   * - DR2
     - Trim step follows temperature
     - serious
     - Unit current from 0.3 V across matched rppd units
     - trimrange bench at slow (ss, 1.08 V, -40 C): 79.5 mV each way, step 10.6 mV; at tt 66.0 mV and 8.8 mV. Trim bench at every corner (see DR3). Trimref bench: 70.3 deg at tt, 71.5 at slow, 70.2 at fast
   * - DR3
     - MSB-first search truncates
     - serious
     - Force ideal + half a step, majority of reads
     - trim bench (slice with vq_bias and vq_clkgen, 20 mismatch samples at slices 0, 7 and 14): largest gap to the best of the 16 codes 0 mV at tt in all 60 runs, where the corner is the trim point, so the search picks the best code; 16.75 mV at fast and 55.6 mV at slow, from drift between the trim point and the corner, and at slow also from hysteresis (design notes). trim_logic bench: vq_trim_search against visorq.search on 105 comparators in seven searches, among them every code boundary and 1 uV either side of it (0 failures); the planted fault trim_search_any_read (a bit kept on any one read) is caught by it
   * - DR4
     - Latch cannot reach 45 ps at 160 uA, 300 mV
     - serious
     - rppd loads, 0.7 V swing set by a loop on the tail current
     - regen bench, as L1
   * - DR5
     - Delay budget undercounts gate delays
     - serious
     - Two-stage splitter, one local gate to the latch clock
     - delay bench (as V2), row open
   * - DR6
     - Clock power is half of C V^2 f
     - serious
     - Budget recounted from the staircase bench and the block benches (README)
     - staircase bench: 9.98 mW at tt, clock blocks 3.4 mW; power row open
   * - DR7
     - Ladder loads a 50 ohm reference
     - serious
     - Reference through 5 ohm in every bench, 1.4 pF MIM on each end
     - trim bench without mismatch, ladder ends through 5 ohm: pre-trim offset +5.5 / +0.4 / -5.5 mV at slices 0 / 7 / 14 (tt) and +9.1 / -0.3 / -9.1 mV (slow), inside the trim range; after trim 1.5 and 3.1 mV at slices 0 and 14 (tt, slow)
   * - DR8
     - Model cannot reproduce codes held from 27 C
     - serious
     - Model carries offset and step at trim point and corner
     - model_agreement row: the trim bench measures the threshold at the held code and its neighbour both at the trim point, right after the search, and at the corner, and prints the gap between the model's post-trim threshold (visorq.model, its own search on the trim-point figures) and the transistors' (figures in ``signoff/pending``)
   * - DR9
     - Start-up figure passes a dead bias
     - serious
     - Timed from VDD at 98 %, bias within 25 % of its forced point
     - startup bench, ramps of 20 ns and 20 us, timed from VDD at 98 %: 112.5 / 221.6 ns at tt, 177.2 / 245.5 ns at slow, 84.1 / 240.5 ns at fast; the core current lands within 0.001 % of a copy started by force, and a block that lands 25 % away voids the run
   * - DR10
     - Transmission gates near mid-rail at slow
     - serious
     - L of 0.3 um, sized at slow
     - switch bench at slow: 3.83 kohm (input and tap gates) and 5.28 kohm (X gate) at their worst level, residual R x Cb x (1 - alpha) x dVIN/dt 0.46 mV for a full-scale 20 MHz tone (1.1 mV counting both gates of the loop); 1.24 kohm and 0.14 mV at tt
   * - DR11
     - Power-up and new forced levels need settling
     - serious
     - Staircase from a supply ramp; refresh runs 25 periods before the first step
     - staircase bench (refresh from 180 ns, steps from 280 ns): 16 of 16 steps at tt; the trim bench presets the coupling capacitors and holds each forced level through the search
   * - DR12
     - CI time over its aim
     - minor
     - Whole-macro benches hold the clocks while the bias wakes; trim runs at most 30 s (not built yet)
     - README cost table: about 200 core-minutes, trim 87 of them (180 runs of 29 s); .ci/run on a clean clone took 1746 s on 8 cores
   * - DR13
     - Search has no fail flag and reads unknown D as 0
     - minor
     - Out-of-range flag, X on D is a failure
     - trim_logic bench: cases beyond the range each way, stuck at 1 and at 0, and an unknown D, each checked for code and flags against visorq.search; the Icarus reset test counts unknown outputs after reset (0)
   * - DR14
     - Tap numbering is ambiguous
     - minor
     - A row's tap is the slice index; slice i takes tap i+1
     - vq_flash wiring (slice i on utap i+1 and dtap i+1)
   * - R1
     - PMOS cross-coupled pair never turns on in a 300 mV swing
     - serious
     - PMOS pair removed; rppd loads and 0.7 V swing
     - regen bench (as DR4); 76.8 ps with the pair against 66.7 ps without it in the first cut, tt, 27 C
   * - R2
     - Delay bench loads the clock tree with two slices
     - serious
     - Clock spines run the whole column with wire estimates in vq_flash
     - delay bench runs the whole macro, all fifteen slices on the spines (see DR1 for the figures)
   * - L1
     - Latch load cancels over half of its gain, heavy node
     - serious
     - Load and current chosen by a probe (design notes): rppd 3.5 kohm, 3u cross pair, 1u tracking and reset devices
     - regen bench at both temperature ends and every corner: 32.0 / 39.7 ps (tt), 41.1 / 44.9 ps (slow), 30.2 / 37.3 ps (fast), least-squares fit in visorq; latchcap bench: 16.3 fF a side with the converter, 0.3 fF over the plan, tt
   * - L2
     - Regen bench gives no value at slow and fast
     - serious
     - Bench runs vq_slice with vq_bias and vq_clkgen
     - regen bench at every corner (figures in L1)
   * - L3
     - Alpha measured with a stand-in gate on X
     - minor
     - Alpha measured on the slice, settled error as the difference of the two sides
     - alpha bench on the slice, every corner (figures in DR1); settled error -3.1 mV (tt), -3.7 mV (slow), -3.6 mV (fast)
   * - L4
     - Makefile restores the top-level .subckt with sed
     - minor
     - xschem's top_is_subckt setting
     - make netlists
   * - V1
     - Triode load at 450 mV cannot give 2 kohm at balance
     - serious
     - rppd load gives R exactly; swing loop on the tail keeps headroom (0.38 V at the low output, ss, 1.08 V)
     - latch probe in the design notes; regen bench (figures in L1)
   * - V2
     - Converter cannot cross in 150 ps within 0.5 mW
     - serious
     - Folded amplifier of 40 uA into a rail-to-rail node, then a clocked keeper
     - delay bench at both temperature ends: 412.6 / 424.5 ps at tt, 639.4 / 622.9 ps at slow, with D falling the slow edge at every corner; clock bench: converter 207 ps at tt and 333 ps at slow. Open
   * - V3
     - One-level spine puts a third gate before regeneration
     - serious
     - Splitter at the input, two spines, NOR of the true clock ends tracking
     - delay bench (as V2); clock bench: CLK to LCK 132 ps at tt, 196 ps at slow; tracking window 461 ps at slow
   * - V4
     - Power table 1.1 mW short
     - serious
     - Recounted block by block (README)
     - staircase bench: 9.98 mW at tt, over the 9 mW row
   * - V5
     - Tail leaves saturation in track at slow, 105 C
     - minor
     - Tracking pair kept at 1u for the tail's headroom
     - regen bench at slow, 105 C: 44.9 ps with the latch regenerating; delay bench at slow, 105 C: 622.9 ps, D switched in every case
   * - V6
     - Shared VBP makes the preamplifier gain follow the latch
     - minor
     - Preamplifier loads on their own line VBPA
     - trim bench at every corner: threshold error after trim at most 4.38 mV at tt, 17.0 mV at fast (1 of 60 runs over 15 mV); noise bench: preamplifier gain 1.41 at tt, 5.0 at slow and 0.94 at fast, so its gain still follows the corner
   * - V7
     - Converter loads the latch outputs unequally
     - minor
     - Converter input pair symmetric on both outputs
     - latchcap bench: the converter adds 2.3 fF to each latch output in differential mode, tt; the two sides were not compared one by one
   * - V8
     - Delay bench input source too slow
     - minor
     - Input through at most 15 ohm
     - delay bench: input through 15 ohm, error at the sampling edge at most 0.19 mV at tt and 0.5 mV at slow
   * - V9
     - Delay bench no longer short
     - minor
     - Faults aimed at regen and trimrange; delay counted in CI
     - delay bench 8 to 9 minutes of one core a run, six runs, counted in the README cost table; no planted fault yet
   * - V10
     - Trim unit formula off by four
     - minor
     - step x gm / 2; unit 0.8 uA for 0.22 mS
     - trimrange bench: step 8.8 mV at tt, 10.6 mV at slow with 0.82 uA units; preamp bench 7.96 mV at tt
   * - W1
     - Refresh settles X at VCMX + k (VIN - TAP) with k 0.80 to 0.87, so X carries (alpha - k) of each input move
     - serious
     - Bucket 275 fF with B on the top plate, X-side switches small and input and tap gates 12u (equal n and p), so that Cpb/Cb follows Cx/Cc
     - switch bench: alpha 0.981 / 0.982 / 0.980 and k at full scale 0.985 / 0.973 / 0.984 at tt / slow / fast; within 50 mV of the threshold k is 0.957 at slow (alpha - k 0.025, over the 0.01 aimed for); convergence 0.34 / 0.28 / 0.36 a refresh; X error at the crossing of a full-scale 20 MHz tone -0.65 / 2.79 / -0.61 mV (25 to 30 mV in the first cut). Delay bench at slow, 105 C: X at the sampling edge 66 and -73 mV at slice 7, 39 and -42 mV at slice 14, where 37 mV is meant (first cut: 110 to 160 mV). Cpa + Cpb stays over 10 fF (open)
   * - W2
     - VCMX cannot deliver the refresh charge
     - serious
     - Two-stage buffer with a PMOS output that sources on demand, Miller compensation and 10 pF decoupling
     - vcmx bench with the thirty buckets on VCMX: 57.3 / 56.1 / 57.9 deg (tt / slow / fast) with the two-stage buffer; staircase bench: VCMX 0.800 to 0.817 V in the steps at slow and 0.792 to 0.815 V at tt, ripple 16.9 and 22.8 mV against 10 mV (open, pending)
   * - W3
     - Preamplifier gain not held, output slow at slow
     - serious
     - Incremental-replica loop on VBPA, trim DAC common mode returned by a PMOS pair, outputs equalised by RSTB
     - preamp bench: gain 3.12 to 3.28 at slow, 3.35 to 3.59 at tt, 3.58 to 3.95 at fast (-40 and 105 C); output time constant 253 to 300 ps at slow, so the outputs are reset by RSTB pull-ups; gainloop bench 84 to 88 deg at slow and tt, 64.8 at fast, with a detector that recovers the loop from its second stable state (trimrange and regen decks at slow); delay bench: slice 14 rising at slow, -40 C switches (440.7 ps); hysteresis bench at slow: 2.0 mV band (open, pending)
   * - W4
     - Converter slow, lopsided, loses its state
     - serious
     - Clocked NMOS-input sense amplifier from its own inverter pair, static output with keeper
     - clock bench: 186 / 70 / 17 ps from the latch's half swing to D at slow / tt / fast (180 ps aimed for at slow), edges within 2 to 13 ps, D agrees with the latch in every cycle at every corner; the 20-sample run at slow was not made
   * - W5
     - Clock path 1.6 slow FO4 and 2.8 mW; clock sources uncounted
     - serious
     - The CLK pin's wire is the regeneration spine; phase buffers of two fingered stages; the staircase counts the CLK, PH1 and PH2 pins
     - clock bench: CLK to LCK 22 to 24 ps, clock power 1.55 mW at tt counting the pin; phase power 1.28 mW at tt against 0.4 mW, set by the subtractor gates (open); staircase bench at tt: 8.94 mW with 0.20 mW from the clock pins, after the phase drivers and the subtractor gates were cut back (9.30 mW before), so the power row is met with no margin
   * - W6
     - Benches misled the design
     - serious
     - 1 Tohm shunt in every slice bench, runs void on the transient operating point, presets of X and the bucket plates, block benches loaded as in the slice, wire estimates in vq_slice
     - op_check after every slice deck and the command benches' failure check (unit test); trim bench with bucket presets (slices 0 and 14 had lost their thresholds without them); preamp bench on vq_bias with the latch and trim DAC
   * - W7
     - CI would not finish on a 2-core machine
     - serious
     - Fewer trim probes, a shorter first delay hold, CPU minutes printed by .ci/run
     - .ci/run prints its CPU minutes; see the README cost table and the closing CI run
   * - W8
     - Latch has no margin for the drawn slice
     - serious
     - 0.8 V swing, 28 tail units, 8u clock switches, half-width reset, converter input 1.0u
     - regen bench with the wire estimates and the CLK pin driving the slice: 38.0 / 48.7 ps at slow, 40.6 / 47.2 ps at tt, 39.8 / 45.8 ps at fast (-40 / 105 C); three rounds of attempts in the design notes (open, pending)
   * - P1
     - A floor on k alone cannot be met with real switches at slow
     - serious
     - Match the ratios, larger bucket, memory in steps printed
     - switch bench: memory a step (alpha - k near the threshold over the convergence) 0.091 at slow (0.68 before), 0.004 at tt, 0.005 at fast
   * - P2
     - Triode loads leave triode at a gain of 4, drop starves the latch
     - serious
     - Gain 3 to 4, trim common mode off the loads
     - preamp bench: load drop 131 to 188 mV at slow, 172 to 235 mV at fast, within 0.3 V
   * - P3
     - Noise bench gives X no DC level
     - serious as reported, not a fault
     - X held at VCMX through 100 Mohm noiseless resistors and checked
     - noise bench
   * - P4
     - CI budget does not close
     - minor
     - Each long bench budgeted in the README; shorter trim and delay runs
     - README cost table; .ci/run CPU minutes
   * - P5
     - Power table's first-cut column does not add up
     - minor
     - Block benches and the staircase figure both stated
     - README power split and the staircase power figure
   * - P6
     - Alpha below 0.975 at the fast MIM corner
     - minor
     - Floor 0.96 with alpha matched to k
     - switch bench at fast: alpha 0.980, k 0.984

The cut that closed most corners was reviewed again (Q1 to Q8), and the plan revised for it was read once more (R1 to R5). Figures in these rows come from the runs named in them. Rows marked open are not yet fixed and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - The power row, once met, regressed to 9.28 mW at tt
     - serious
     - PMOS tap and input gates 8u/0.3u to 4u/0.2u, VCMX switch 4u/0.3u to 3u/0.13u, ladder segments 1.6u to 2.0u long (design notes, Power). On the extracted slice the converter fires from CLKT without the local CKDB/CKD pair, and the latch swing is back at the plan's 0.70 V (design notes, Swing reference back to 0.70 V). The plan's 8.70 mW is not reached
     - staircase bench at tt on the extracted slice, clean-clone CI run: 8.94 mW against the 9 mW row (9.82 mW before the slice redesign); the split by block class was not rerun on the redesigned slice
   * - Q2
     - Latch misses 45 ps at 105 C (tail in triode at slow, converter kick at tt)
     - serious
     - Open. The latch is redrawn for less output wire (6.4 / 6.8 fF against 9.4 / 9.0 fF, design notes, Latch outputs redrawn for less wire); the headroom sum and four attempts on the stack are in the design notes (Tail in triode at balance on the drawn slice)
     - regen bench on the extracted slice, in both configurations, clean-clone CI run: 43.3 / 47.1 ps at tt, 40.3 / 49.0 ps at slow, 52.1 / 50.9 ps at fast (-40 / 105 C), against 47.5 / 54.7, 52.2 / 65.0 and 48.5 / 48.1 ps before the redesign
   * - Q3
     - Converter sets the delay at slow
     - serious
     - The converter fires from the CLKT spine (22 ps after CLK at slow) with an NMOS input that only the winning side discharges and a PMOS restore pair; the local CKDB/CKD pair is gone (design notes, Converter fired from the regeneration spine)
     - delay bench (column deck) on the extracted slice, clean-clone CI run: 360.5 / 351.3 ps at slow (-40 / 105 C), 235.8 / 236.2 ps at tt, 166.4 / 173.5 ps at fast; clock bench 326.9 / 334.7 ps CLK to D at slow; trim bench counts 21 reads in 5437 where D disagrees with a decided latch (signoff/pending, converter_decisions)
   * - Q4
     - The 0.5 LSB decision after an opposite full scale leans on the refresh memory
     - serious
     - The preamplifier's outputs are equalised while the latch regenerates (gate on LCKB), with a 4u input pair and the gain loop's resistor at 3.67 units (design notes, Recovery after an opposite full scale on the drawn slice). The refresh memory itself is open: three of the four delay cases at slow still start with X at about twice its ideal value
     - preamp bench prints the recovery: 0.52 / 0.59 of the settled output at slow, 0.60 to 0.69 at tt, 0.63 to 0.72 at fast; delay bench prints X and the latch input of each case (slow, -40 C: X +68.5 / -82.7 / +67.7 / -36.1 mV for slice 7 rising and falling and slice 14 rising and falling)
   * - Q5
     - Thresholds depend on the input's history at slow
     - serious
     - Open
     - staircase_bottom bench at slow (see the design notes, Power, for the run with the landed sizes); on the extracted slice the staircase itself reads 12 of 16 at slow (slices 7 to 10 early) after the slice redesign, 15 of 16 (slice 9 early) before it. The trim bench shows it at the trim point too: slice 14, sample 5 at tt held code 6 after reading 1 at the 529 mV force, and the threshold probed right after was 534 +- 2 mV
   * - Q6
     - CI has no room for the drawn slice, the faults and the flow
     - serious
     - The delay row runs on a column deck within 2.7 ps of the whole macro in every case at 0.47 of its CPU time (doc/delay_column.rst; the macro's own run at slow, -40 C falls back to the transient operating point); the whole macro stays as ``make delay-macro``. vq_bias's parallel unit devices became instances with m, which cut a trim run by a third
     - .ci/run prints its CPU minutes: 167.8 in the clean-clone CI run of the redesigned slice (195.5 before it), with the extracted slice in every bench, the trim-point probes, the sqnr, trim_logic and trim_flow benches and four planted faults; README cost table
   * - Q7
     - The pre-trim offset is twice what the devices explain
     - minor
     - Open
     - trim bench, 20 samples a slice on the extracted slice: sigma 11.0 to 16.3 mV against the stretch row's 8 mV
   * - Q8
     - A wire estimate hangs on a net that nothing uses
     - minor
     - The 3 fF estimate was CWCLKT on CLKT; the slice has since lost its estimates to the extraction
     - slice netlist read (build/vq_slice.spice)
   * - R1
     - An up-and-down staircase counted naively passes wrong codes
     - serious
     - Open: the two-way staircase is not built yet
     - staircase at every corner, both directions (not built yet)
   * - R2
     - The landed latch tail cannot saturate at balance at slow, 105 C
     - serious
     - Open. The headroom sum is written in the design notes for three stacks; only a 10u pair meets it, and its capacitance costs more than the tail gains
     - regen bench prints the tail's Vds where regeneration starts: 116 / 89 mV at slow (-40 / 105 C), 197 / 186 mV at tt, 323 / 302 mV at fast, clean-clone CI run
   * - R3
     - Firing the converter earlier moves its kick into the fit
     - serious
     - Open. The converter now fires 22 ps after CLK, and its kick is not yet bounded
     - regen bench fits with the converter clocked and held (held by its tail): 1.8 / 2.8 ps apart at slow, 3.6 / 3.4 ps at tt, 4.3 / 4.3 ps at fast (-40 / 105 C) against 1 ps, clean-clone CI run
   * - R4
     - A faster converter does not fit 0.60 mW
     - serious
     - Budgets revised to converters 0.85 mW, phase lines 0.70 and bias 0.45. The new converter draws 0.94 mW for fifteen at tt with D toggling every cycle, 0.4 mW of it drive contention, and the local clock blocks fall from 1.55 to 0.79 mW, so the two together drop by 0.62 mW
     - clock bench at tt (converters and local clock blocks, run of this cut); staircase power at tt, clean-clone CI run
   * - R5
     - A fault aimed at the model's agreement reruns 180 trim runs
     - serious as reported
     - The README's cost table lists every added item against 200 minutes
     - .ci/run prints its CPU minutes; README cost table
