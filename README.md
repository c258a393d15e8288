# visor-quant

visor-quant is a production-trimmed 4-bit flash quantizer hard macro for the loop of a 1 GHz continuous-time delta-sigma ADC, on IHP SG13G2 with sg13_lv devices, for 1.08 to 1.32 V and -40 to 105 C. Full scale is 1.2 V peak-to-peak differential (LSB 75 mV), and the fifteen comparator slices drive a thermometer code into the loop DAC. Each slice subtracts its ladder tap from the input on a coupling capacitor that a bucket capacitor refreshes at 250 MHz, then amplifies, latches and converts to CMOS.

```
 VINP VINM ----> subtractor (Cc, Cb, PH1/PH2) -> preamp -> CML latch -> C2C -> D[i]
 VREFP/VREFN -> two interleaved rppd ladders       ^ trim DAC (TRIM[i])
 vq_bias: constant-gm reference, trim reference, replica swing loop, VCMX
 vq_clkgen: CLK -> spines; vq_clklocal in each slice: latch clocks, reset, C2C clock
```

Every leaf cell is an xschem schematic in `sch/`, the slice (`vq_slice`) and the bias block (`vq_bias`, built from five leaf cells: constant-gm core, trim reference, swing loop, preamplifier gain loop and VCMX buffer) are xschem schematics of those cells, and the macro (`spice/vq_flash.spice`) is SPICE written by `spice/gen_flash.py`, with estimated wire loads on the input, clock and bias lines and, inside the slice, on X, the preamplifier and latch outputs, the local clocks and D. The slice is drawn in Magic (`layout/`, one Tcl script a leaf cell and one that places and wires them, `make layout`) and passes DRC, LVS and extraction in `signoff/vq_slice.toml`, whose regeneration row runs on the extracted slice. The benches of `signoff/visor_quant.toml` still hold the schematic slice with its wire estimates. On the schematic the whole flash resolves the staircase at every corner and meets the power row at tt (8.98 mW, 0.02 mW inside it), the trim range, noise, start-up and stability rows hold at every corner, and the threshold after trim holds in every mismatch sample that has been run. The delay at slow and the regeneration time constant (105 C on the schematic, every corner on the extracted slice) are missed, the model and the trim search logic are not done, and every open item stands in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VINP, VINM | input | 1.2 V pk-pk differential full scale, common mode 0.60 V, about 8 pF each |
| VREFP, VREFN | input | ladder ends, 0.90 V and 0.30 V, from a source of at most 5 ohm |
| CLK | input | 1 GHz CMOS clock, 50 % duty, the rising edge samples. The pin's wire is the regeneration spine of all fifteen slices, about 0.39 pF |
| PH1, PH2 | input | 250 MHz non-overlapping refresh phases, changing 200 to 400 ps after a rising CLK edge |
| TRIMi_0..TRIMi_3 | input | static trim code of slice i (bit 0 first), offset binary, a higher code raises the threshold |
| D0..D14 | output | thermometer code, CMOS, each line loaded by 20 fF; D*i* is 1 when the input is above (i - 7) x 75 mV |

## Results

Every figure is from the schematic with estimated wire loads and comes from the named bench, run as `signoff sim signoff/visor_quant.toml BENCH --corner CORNER`, except the row marked extracted, which comes from `signoff run signoff/vq_slice.toml`. Slow is ss, 1.08 V, -40 C and fast is ff, 1.32 V, 105 C, with the kit's worst and best resistor and capacitor corners; rows with two temperatures give -40 C / 105 C at the corner's supply. Figures with mismatch say so.

| Figure | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Staircase, steps resolved with no bubble | 16 of 16 | 16 of 16 | 16 of 16 | 16 | staircase in the clean-clone CI run |
| Staircase after a wake-up at code 0 | 16 of 16 (earlier cut) | 16 of 16 | 16 of 16 (slow and fast before the last VCMX and preamplifier changes) | | staircase_bottom |
| Macro power, input toggling between the extreme codes, counting the CLK, PH1 and PH2 pins | 8.98 mW, of which 0.20 mW from the pins | 6.36 mW (with 2.4u ladder segments) | 12.26 mW (before the VCMX and preamplifier changes) | 9 mW at tt | staircase |
| Threshold error after trim, slices 0, 7 and 14, 20 mismatch samples each, largest | 4.5 mV | 9.0 mV | 9.0 mV | 15 mV | trim in the clean-clone CI run |
| Pre-trim offset, sigma over 20 samples, slices 0 / 7 / 14 | 13.1 / 12.8 / 13.2 mV | 15.5 / 13.3 / 17.4 mV | 13.8 / 12.2 / 13.8 mV | 8 mV, stretch | trim in the clean-clone CI run |
| Delay, CLK to D at 0.5 LSB after an opposite full-scale hold, worst of slices 7 and 14 both ways | 277.9 / 271.4 ps | 439.8 / 405.3 ps | 192.8 / 198.6 ps | 400 ps (extracted) | delay (column deck) in the clean-clone CI run (missed at slow, pending) |
| Latch regeneration time constant | 42.8 / 49.6 ps | 37.5 / 48.5 ps | 38.7 / 47.1 ps | 45 ps (extracted), 40 ps aimed for | regen in the clean-clone CI run, with the CLK pin driving the slice as in the macro (missed at 105 C, pending) |
| Latch regeneration time constant, extracted slice (vq_bias and vq_clkgen from their schematics) | 47.6 / 54.6 ps | 50.7 / 64.9 ps | 48.8 / 48.2 ps | 45 ps | regen in `signoff run signoff/vq_slice.toml` in the clean-clone CI run (missed, pending) |
| Input-referred noise of preamplifier and tracking latch, .noise estimate | 0.66 mV | 0.62 mV | 0.74 mV | 1.5 mV | noise in the clean-clone CI run |
| Swing loop phase margin | 70.6 deg | 70.9 deg | 70.7 deg | 50 deg | swingloop |
| Trim reference phase margin | 70.3 deg | 71.6 deg | 70.2 deg | 50 deg | trimref |
| VCMX buffer phase margin with the thirty buckets on it, and its level against CMREF | 57.3 deg, -0.6 mV | 56.1 deg, -0.7 mV | 57.9 deg, -0.4 mV | 50 deg | vcmx |
| Preamplifier gain loop phase margin | 88.9 deg | 84.9 deg | 68.2 deg | 50 deg | gainloop |
| Bias start-up from VDD at 98 %, 20 ns / 20 us ramp | 111.4 / 199.7 ns | 320.6 / 233.8 ns | 81.4 / 180.5 ns | 1000 ns | startup |
| Subtractor alpha, and the refresh fixed point k at full scale / within 50 mV of the threshold | 0.981, 0.981 / 0.977 | 0.982, 0.960 / 0.947 | 0.980, 0.982 / 0.977 | | switch |
| Share of an X error removed a refresh, and memory in steps ((alpha - k) near the threshold over that share) | 0.30, 0.014 | 0.23, 0.156 | 0.33, 0.009 | | switch |
| X error at the crossing of a full-scale 20 MHz tone, differential | 0.40 mV | 5.29 mV | -0.06 mV | | switch |
| Preamplifier gain, -40 / 105 C | 3.35 / 3.59 | 3.12 / 3.28 | 3.59 / 3.95 | 3 to 4 in the plan | preamp |
| Preamplifier output time constant, load drop | 224 to 262 ps | 253 to 300 ps | 198 to 232 ps | 150 ps, 0.3 V | preamp |
| Trim range each way, slice 7 | | 71.5 mV (step 9.6 mV) | | 50 mV at slow | trimrange |
| Comparator hysteresis, triangle at 0.25 mV/ns | | 2.0 mV | | 1 mV in the plan | hysteresis |
| Converter, latch half swing to D into 20 fF, rise / fall | 69.7 / 63.6 ps | 186.2 / 184.6 ps | 17.1 / 4.6 ps | 180 ps at slow in the plan | clkgen |
| CLK pin to LCK (regeneration switch) | 22.7 ps | 21.7 ps | 24.1 ps | 100 ps at slow in the plan | clkgen |
| Latch output node with the converter, each side | 15.6 fF | | | | latchcap |

The delay at slow and the regeneration time constant at 105 C are open items; the design notes and `signoff/pending` give what is known of their causes. The figures marked CI come from the clean-clone CI run of this cut; the others come from `signoff sim` runs named in their row.

The power splits as follows at tt. The figures come from `benches/power_split.py` run on the staircase deck of the clean-clone CI run at tt (what `make power` does after its own staircase run): a copy of the deck in which every VDD terminal of a block class hangs on its own 0 V ammeter, averaged over the same 10 ns of full-scale toggling as the power row. The classes add up to 8.979 mW, the split deck's own total, against 8.978 mW in the CI run. The plan's budgets are from its revision after the review's findings Q1 and R4.

| Block class | Power at tt | Plan |
|---|---|---|
| 15 CML latches | 3.55 mW | 3.60 mW |
| 15 local clock blocks (the latch's tracking switch on LCKB 0.58, the converter clock 0.32 and 0.31, the reset pulse 0.34, from a split of an earlier cut with 6u NMOS tap gates) | 1.55 mW | 1.70 mW with the pins |
| Refresh phase line drivers in vq_clkgen | 1.01 mW | 0.70 mW |
| 15 converters | 0.80 mW | 0.85 mW |
| 15 preamplifiers | 0.80 mW | 0.80 mW |
| vq_bias (gain loop 0.21, swing loop 0.13, constant-gm core 0.10, VCMX buffer 0.06, trim reference 0.05) | 0.55 mW | 0.45 mW |
| Ladder, from the VREFP and VREFN currents | 0.32 mW | 0.40 mW |
| CLK, PH1 and PH2 pins | 0.20 mW | |
| 15 trim DACs | 0.20 mW | 0.25 mW |
| Sum | 8.98 mW | 8.70 mW |

## Using it

A fresh machine needs the chip tools of this workplace (xschem, ngspice, Magic, KLayout with its Python module, the IHP SG13G2 kit under `$PDK_ROOT`) and the sign-off command `signoff`, a tool that the project needs and does not contain. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

Main job (builds the netlists and runs the whole flash through the staircase at the typical corner, about 15 minutes of one core):

    make netlists && signoff sim signoff/visor_quant.toml staircase --corner tt

Tests (what CI runs: build from source, the unit tests of `visorq`, `signoff run` on every configuration, the pending list, the wall time and the CPU minutes):

    bash .ci/run

The staircase bench ramps VDD in 20 ns with no initial conditions and the input at mid-scale, holds CLK and the refresh phases low while the bias wakes, starts the refresh phases at 180 ns and CLK at 260 ns, and steps the input through the sixteen code centres from 280 ns, 4 ns each, after a 5 ns move to code 0. The wake-up time of the macro is therefore stated as 280 ns from the start of the supply ramp, of which the last 100 ns must carry the refresh phases so that every coupling capacitor converges (25 refreshes).

## Layout

The slice is drawn in Magic by Tcl scripts in `layout/`, one a leaf cell and one (`vq_slice.tcl`) that places the leaf cells' GDS and draws every wire between them by coordinates. Devices come from the kit's generators, and `layout/extblock.py` adds the EXTBlock layer that Magic leaves off the rppd resistors. `make layout` writes `build/layout/vq_slice.gds` and the slice's schematic netlist without its wire estimates (`build/lvs/vq_slice.spice`), which LVS compares against. `signoff/vq_slice.toml` runs DRC, LVS and extraction of the slice and its regeneration row on the extracted slice.

![vq_slice](doc/vq_slice.png)

The slice is 157 um by 50 um. VSS runs on Metal3 along both long edges and VDD along the middle, so that slices abut with no flip; the bottom row stands on one VSS edge and the top row is mirrored onto the other. From the left: the two ladder segments side by side (FAR on the top edge, TAP on the bottom, so one slice's TAP meets the next one's FAR), the column lines on Metal4 (inputs, refresh phases, VCMX and the bias lines, with CLKT further right beside the latch), the two subtractors (minus side below, plus side mirrored above), the preamplifier with the trim DAC above it, the latch, and the converter with the local clock block above it. Slice wires run on Metal3 across and Metal4 down. Matching inside the cells: the preamplifier's input pair is ABBA with a dummy at each end, the latch's tracking and cross pairs are each interdigitated with equal buses on both outputs, the trim DAC's 17 units are one common-centroid row with dummies, and both MIM capacitors of the subtractor carry X and B on their top plates.

The drawn slice passes DRC, LVS and extraction. Its known differences from the schematic's estimates are larger plate parasitics in the subtractor (about 15 fF on A and 7.7 fF on B, against 4 fF and 0.5 fF), and about 9 fF of wire on each latch output (2.8 fF of it between the two), which slows the regeneration by 6 to 18 ps against the schematic. The converter's CKDB and VBN pins drive no device and are left unwired.

## Benches and their cost

The benches are plain ngspice decks, except trim, swingloop, trimref, vcmx and gainloop, which are Python commands that write and run their own decks through the netlists that `signoff` hands them, and regen and delay, whose exponential fit and worst case are taken in Python after the deck. Every deck that holds a slice sets a 1 Tohm shunt on each node and is followed by `benches/op_check.py`, which voids a run whose log shows ngspice's transient operating point, since that fallback drops the presets; the command benches check the same. The measurement code (threshold extraction, trim search, loop gain, the fit, the worst delay, the log check) lives in `visorq/` and is tested by `python3 -m unittest discover -s tests`. A CI run is `signoff run` over every row at its corners, and `.ci/run` prints the CPU minutes it used against a budget of 200. The long runs, in minutes of one core on the 8-core machine with other runs alongside, as measured in the `signoff sim` runs of the results table:

| Bench | Circuit | Runs in CI | Minutes a run | Core-minutes |
|---|---|---|---|---|
| trim | slice with vq_bias and vq_clkgen, ladder through 5 ohm | 3 corners x 3 slices x 20 samples | 0.45 to 0.55 | 80 to 100 |
| delay | column deck: full slices 7 and 14, thirteen light slices (no converter, lumped tails, the trim DAC's steady currents), vq_bias, vq_clkgen, the ladders and column wires; four holds (the first from its preset fixed point) | 3 corners x 2 temperatures | 4.4 to 5.4 (whole macro 9.9 to 11.7) | 30 (whole macro 64) |
| staircase | whole macro from a supply ramp | 3 corners | 15 to 17 | 45 to 50 |
| regen | slice with vq_bias and vq_clkgen | 3 corners x 2 temperatures | 1.4 | 8 |
| trimrange | slice with vq_bias and vq_clkgen | slow | 4.5 | 4.5 |
| noise, swingloop, trimref, vcmx, gainloop, startup | slice or vq_bias | 3 corners (startup at 2 ramps) | under 1 | 8 |
| regen in signoff/vq_slice.toml | extracted slice with vq_bias and vq_clkgen | 3 corners x 2 temperatures | 1.8 (1.6 on the schematic) | 11 |
| layout | Magic scripts, EXTBlock, then DRC, LVS and extraction of vq_slice | once | under 0.5 | under 0.5 |
| fault slice_missing_via | LVS of the slice with the patch applied | once | under 0.5 | under 0.5 |

The clean-clone CI run of this cut used 209.5 CPU minutes in 27.3 minutes on 8 cores, over the budget (trim 112, delay 33, staircase 29, regen 12 on the schematic and 12 on the extracted slice, trimrange 6.6, the rest under 5); the item stands in `signoff/pending`. Moving the benches of `signoff/visor_quant.toml` to the extracted slice would add about 12 % to every run that holds a slice (regen: 1.84 against 1.64 core-minutes at tt), so it waits for a cheaper column deck or a shorter trim run. Each trim run is transient-bound (about 0.75 s of one core a simulated nanosecond), and the presets of X and the bucket plates keep its search short.

`make layout` builds the slice's GDS and its LVS netlist, as CI does. Two more targets run outside CI: `make power` splits the staircase power at tt by block class (the power table above), and `make delay-macro` runs the whole-macro delay bench at every corner and both temperatures, against which the column deck was compared (doc/delay_column.rst).

`make crossings` runs each block's shortest bench once, outside CI, at ss and ff at 1.08 V and 105 C and with the passives' corners opposite to the transistors' (`crossings/visor_quant.toml`); doc/crossings.rst records what ran.

## Trim procedure as simulated

The trim bench follows the production procedure at 27 C and 1.2 V: the input is forced to the slice's ideal threshold plus half a nominal step (4 mV), and the code is set from the MSB, keeping a bit when D reads 1 in two of three reads. The code is then held at the corner's supply and temperature in the same ngspice session, so that the mismatch sample is the same. There the threshold is found by probes that start at the ideal level, widen in doubling steps from 1 mV until D has read both values, and then halve the bracket (six probes), and again at the neighbouring code toward the ideal level (four probes). The bench prints the error at the held code, the step, the pre-trim offset (the error less (code - 7.5) steps) and the gap to the best of the 16 codes, all in mV.

## Layout of the repository

| Folder | Contents |
|---|---|
| sch/ | xschem schematics and symbols of the leaf cells, the slice and vq_bias |
| spice/ | the macro and the delay bench's column, written by their generator |
| layout/ | Magic scripts of the leaf cells and the slice, the EXTBlock step and the picture script |
| benches/ | ngspice decks, one per bench, the Python commands of trim and the loop-gain benches, the regen fit, the worst delay and the log check |
| visorq/ | measurement code: threshold extraction, trim search and figures, loop gain, exponential fit, worst delay, and the ngspice runner and wrdata reader that the command benches share |
| tests/ | unit tests of visorq, and in tests/faults/ the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| crossings/ | the configuration of `make crossings`, which adds the crossing corners to the sign-off one |
| macro/ | the configuration of `make delay-macro`, the whole-macro delay bench |
| doc/ | design review, design notes (every failure met, with its cause and fix), subtractor analysis, crossings |
