Design review
=============

The plan was reviewed before design work, and a second reading of it found two more cases (R1, R2). Each row gives the failing case, its severity, the fix, and the test or run that covers it. "Not built" means the run is written into the pending list and does not exist yet.

==== ====================================================== ======== ============================================================ ==========================================================
Id   Failing case                                           Severity Fix                                                          Test or run
==== ====================================================== ======== ============================================================ ==========================================================
DR1  X-node capacitance makes the subtractor remember the   serious  Small input pair, Cc about 500 fF, Cb about 125 fF            subtractor bench: alpha 0.977 at tt (schematic); delay
     input at the last refresh (alpha too low)                                                                                  bench on slices 7 and 14 not built
DR2  Trim step follows temperature                          serious  Unit current from VREFP - VREFN over a matched rppd           trimrange and trimref benches, not built
DR3  MSB-first search truncates                             serious  Force ideal + half a step, majority of reads                 trim bench and logic bench, not built
DR4  Latch cannot reach 45 ps at 160 uA, 300 mV            serious  NMOS pair alone at 200 uA and about 400 mV (see R1)          regen bench: 62 to 82 ps at tt (schematic), still open
DR5  Delay budget undercounts gate delays                   serious  Budget from slow gate delays, one clock buffer level         delay bench, not built
DR6  Clock power is half of C V^2 f                         serious  Re-budgeted from a gate list, 7.6 mW                         staircase bench power figure, not built
DR7  Ladder loads a 50 ohm reference                        serious  Reference source of 5 ohm or less in every bench             trim bench at slices 0 and 14, not built
DR8  Model cannot reproduce codes held from 27 C            serious  Model carries offset and step at trim point and corner       model_agreement row, not built
DR9  Start-up figure passes a dead bias                     serious  Timed from VDD at 98%, bias within 25% of its forced point   startup bench, not built
DR10 Transmission gates near mid-rail at slow              serious  L of 0.3 um, sized at slow                                   subtractor bench: 3.8 kohm near 0.6 V at slow (schematic)
DR11 Power-up and new forced levels need settling           serious  16-refresh wait; staircase from a supply ramp               subtractor bench: ratio 0.832 at slow; staircase not built
DR12 CI time over its aim                                   minor    X preset near convergence, trim run at most 30 s             wall time printed by .ci/run
DR13 Search has no fail flag and reads unknown D as 0      minor    Out-of-range flag, X on D is a failure                       logic bench, not built
DR14 Tap numbering is ambiguous                             minor    A row's tap is the slice index                               trim bench, not built
R1   PMOS cross-coupled pair never turns on in a 300 mV     serious  PMOS pair removed; 200 uA tail, about 400 mV swing           regen bench: 66.7 ps without, 76.8 ps with the pair at tt,
     swing                                                                                                                      27 C (schematic)
R2   Delay bench loads the clock tree with two slices       serious  Delay bench to hold all fifteen slices on the clock tree     delay bench, not built
==== ====================================================== ======== ============================================================ ==========================================================
