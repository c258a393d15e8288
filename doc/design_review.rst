Design review
=============

The plan was reviewed before design work, read a second time (R1, R2), and reviewed again after the first cells landed (L1 to L4) and after the latch, clocks and budgets were revised (V1 to V10). Each row gives the failing case, its severity, the fix, and the test or run that covers it. Figures are schematic figures from the named bench at the typical corner unless a corner is named. "Not built yet" means that the run does not exist and the item stands in ``signoff/pending``.

==== ============================================ ======== ================================================== ============================================================
Id   Failing case                                 Severity Fix                                                Test or run
==== ============================================ ======== ================================================== ============================================================
DR1  X-node capacitance makes the subtractor      serious  Small input pair (2u/0.2u, 5.5 fF with its Miller  alpha bench (slice, real pair on X): 0.9755 and 0.9760 at
     remember the input at the last refresh                part), Cc about 500 fF, Cb about 125 fF            tt, so the plan's 0.98 is missed; delay bench not built yet
     (alpha too low)
DR2  Trim step follows temperature                serious  Unit current from 0.3 V across matched rppd units  bias bench: VBT unit 0.82 uA at tt; trimrange and trimref
                                                                                                              benches not built yet
DR3  MSB-first search truncates                   serious  Force ideal + half a step, majority of reads       trim bench and logic bench, not built yet
DR4  Latch cannot reach 45 ps at 160 uA, 300 mV   serious  rppd loads, 0.7 V swing set by a loop on the tail  regen bench (slice with vq_bias and vq_clkgen): 32.2 and
                                                           current                                            39.8 ps at tt, 44.3 and 44.9 ps at slow, 30.1 and 37.1 ps at
                                                                                                              fast (-40 C and 105 C)
DR5  Delay budget undercounts gate delays         serious  Two-stage splitter, one local gate to the latch    clock bench: CLK to D 525 ps at tt, 730 ps at slow, so the
                                                           clock                                              row is open; delay bench not built yet
DR6  Clock power is half of C V^2 f               serious  Budget recounted from the staircase bench and the  staircase bench: 9.98 mW at tt, clock blocks 3.4 mW; power
                                                           block benches (README)                             row open
DR7  Ladder loads a 50 ohm reference              serious  Reference through 5 ohm in every bench, 1.4 pF MIM staircase and regen benches drive VREFP and VREFN through 5
                                                           on each end                                        ohm; trim bench at slices 0 and 14 not built yet
DR8  Model cannot reproduce codes held from 27 C  serious  Model carries offset and step at trim point and    model_agreement row, model not built yet
                                                           corner
DR9  Start-up figure passes a dead bias           serious  Timed from VDD at 98 %, bias within 25 % of its    startup bench not built yet; the bias bench prints its
                                                           forced point                                       settling time
DR10 Transmission gates near mid-rail at slow     serious  L of 0.3 um, sized at slow                         subtractor bench: 3.8 kohm near 0.6 V at slow
DR11 Power-up and new forced levels need settling serious  Staircase from a supply ramp; refresh runs 25      staircase bench (refresh from 180 ns, steps from 280 ns): 16
                                                           periods before the first step                      of 16 steps at tt; subtractor bench ratio 0.832 at slow
DR12 CI time over its aim                         minor    Whole-macro benches hold the clocks while the bias wall time printed by .ci/run: 916 s on 8 cores for a clean
                                                           wakes; trim runs at most 30 s (not built yet)      clone, of which the three staircase runs take about 15
                                                                                                              minutes each
DR13 Search has no fail flag and reads unknown D  minor    Out-of-range flag, X on D is a failure             logic bench, not built yet
     as 0
DR14 Tap numbering is ambiguous                   minor    A row's tap is the slice index; slice i takes tap  vq_flash wiring (slice i on utap i+1 and dtap i+1)
                                                           i+1
R1   PMOS cross-coupled pair never turns on in a  serious  PMOS pair removed; rppd loads and 0.7 V swing      regen bench (as DR4); 76.8 ps with the pair against 66.7 ps
     300 mV swing                                                                                             without it in the first cut, tt, 27 C
R2   Delay bench loads the clock tree with two    serious  Clock spines run the whole column with wire        staircase bench runs all fifteen slices on the spines; delay
     slices                                                estimates in vq_flash                              bench not built yet, listed in signoff/pending with this
                                                                                                              rule
L1   Latch load cancels over half of its gain,    serious  Load and current chosen by a probe (design notes): regen bench at both temperature ends and every corner (as
     heavy node                                            rppd 3.5 kohm, 3u cross pair, 1u tracking and      DR4); latchcap bench: 16.3 fF a side with the converter, 0.3
                                                           reset devices                                      fF over the plan, tt
L2   Regen bench gives no value at slow and fast  serious  Bench runs vq_slice with vq_bias and vq_clkgen     regen bench at every corner
L3   Alpha measured with a stand-in gate on X     minor    Alpha measured on the slice, settled error as the  alpha bench: 0.9755 (P), 0.9760 (M), settled error -3.1 mV
                                                           difference of the two sides                        (X difference against the ideal), tt
L4   Makefile restores the top-level .subckt with minor    xschem's top_is_subckt setting                     make netlists
     sed
V1   Triode load at 450 mV cannot give 2 kohm at  serious  rppd load gives R exactly; swing loop on the tail  latch probe in the design notes; regen bench
     balance                                               keeps headroom (0.38 V at the low output, ss, 1.08
                                                           V)
V2   Converter cannot cross in 150 ps within 0.5  serious  Folded amplifier of 40 uA into a rail-to-rail      clock bench: converter 207 ps at tt, 333 ps at slow, open
     mW                                                    node, then a clocked keeper
V3   One-level spine puts a third gate before     serious  Splitter at the input, two spines, NOR of the true clock bench: CLK to LCK 132 ps at tt, 196 ps at slow;
     regeneration                                          clock ends tracking                                tracking window 461 ps at slow
V4   Power table 1.1 mW short                     serious  Recounted block by block (README)                  staircase bench: 9.98 mW at tt, over the 9 mW row
V5   Tail leaves saturation in track at slow, 105 minor    Tracking pair kept at 1u for the tail's headroom   regen bench at slow, 105 C: 44.9 ps with the latch
     C                                                                                                        regenerating
V6   Shared VBP makes the preamplifier gain       minor    Preamplifier loads on their own line VBPA          preamp bench: gain 1.15 at tt, 1.46 at slow, 0.92 at fast
     follow the latch                                                                                         with 1.6 uA trim units; 1.19 at tt with 0.82 uA
V7   Converter loads the latch outputs unequally  minor    Converter input pair symmetric on both outputs     latchcap bench: the converter adds 2.3 fF to each latch
                                                                                                              output in differential mode, tt; the two sides were not
                                                                                                              compared one by one
V8   Delay bench input source too slow            minor    Input through at most 15 ohm                       delay bench, not built yet
V9   Delay bench no longer short                  minor    Faults aimed at regen and trimrange; delay counted not built yet
                                                           in CI
V10  Trim unit formula off by four                minor    step x gm / 2; unit 0.8 uA for 0.22 mS             preamp bench: 15.1 mV a step at 1.6 uA units, 7.96 mV at
                                                                                                              0.82 uA (tt); bias bench 0.82 uA
==== ============================================ ======== ================================================== ============================================================
