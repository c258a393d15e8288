# visor-quant

visor-quant is a production-trimmed 4-bit flash quantizer hard macro for the loop of a 1 GHz continuous-time delta-sigma ADC, on IHP SG13G2 with sg13_lv devices, for 1.08 to 1.32 V and -40 to 105 C. Full scale is 1.2 V peak-to-peak differential (LSB 75 mV), and the fifteen comparator slices drive a thermometer code into the loop DAC. Each slice subtracts its ladder tap from the input on a coupling capacitor that a bucket capacitor refreshes at 250 MHz, then amplifies, latches and converts to CMOS. The tester trims every slice once at 27 C and 1.2 V with the search in `rtl/vq_trim_search.sv`, and a Python model of the fifteen comparators predicts the held thresholds and the SQNR of the loop around them.

```
 VINP VINM ----> subtractor (Cc, Cb, PH1/PH2) -> preamp -> CML latch -> C2C -> D[i]
 VREFP/VREFN -> two interleaved rppd ladders       ^ trim DAC (TRIM[i])
 vq_bias: constant-gm reference, trim reference, replica swing loop, VCMX
 vq_clkgen: CLK -> spines; vq_clklocal in each slice: tracking clock and reset; C2C fires from CLKT
 tester:  vq_trim_search (force_index, D[14:0] -> trim_code) ; model: visorq/model.py, visorq/loop.py
```

Every leaf cell is an xschem schematic in `sch/`, the slice (`vq_slice`) and the bias block (`vq_bias`, built from five leaf cells: constant-gm core, trim reference, swing loop, preamplifier gain loop and VCMX buffer) are xschem schematics of those cells, and the macro (`spice/vq_flash.spice`) is SPICE written by `spice/gen_flash.py`, with estimated wire loads on the input, clock and bias lines. The slice is drawn in Magic (`layout/`, one Tcl script a leaf cell and one that places and wires them, `make layout`), passes DRC, LVS and extraction in `signoff/vq_slice.toml`, and every bench of `signoff/visor_quant.toml` that holds a slice simulates its extracted netlist. On the extracted slice the flash meets the power row (8.94 mW at tt), the delay row at every corner (360.5 ps at slow) and the trim range, threshold after trim, noise, start-up and stability rows, and resolves the staircase at tt and fast but not at slow (12 of 16). The latch misses its regeneration row at four of six points (up to 52.1 ps against 45 ps), and the model, the SQNR, the trim search and its flow meet their rows except the model's agreement. Every open item stands in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VINP, VINM | input | 1.2 V pk-pk differential full scale, common mode 0.60 V, about 8 pF each; driven from at most 15 ohm a side; through 50 ohm a side the staircase fails at tt |
| VREFP, VREFN | input | ladder ends, 0.90 V and 0.30 V, from a source of at most 5 ohm |
| CLK | input | 1 GHz CMOS clock, 50 % duty, the rising edge samples; driven from at most 50 ohm with 30 ps edges; from one sg13g2_buf_16 the delay at slow fails the 400 ps row. The pin's wire is the regeneration spine of all fifteen slices: the spine's wire is about 0.32 pF (fifteen 10 fF column segments estimated in vq_flash and 11.2 fF extracted inside each slice, summed from the CI run's netlists), and the gates that it clocks add more |
| PH1, PH2 | input | 250 MHz non-overlapping refresh phases, changing 200 to 400 ps after a rising CLK edge |
| TRIMi_0..TRIMi_3 | input | static trim code of slice i (bit 0 first), offset binary, a higher code raises the threshold |
| D0..D14 | output | thermometer code, CMOS, each line loaded by 20 fF; D*i* is 1 when the input is above (i - 7) x 75 mV |

## Results

The rows come from the clean-clone CI run of this cut (`signoff run signoff/visor_quant.toml`), in which the slice is the drawn one, extracted with its wire capacitance, and vq_bias, vq_clkgen and the other slices' ladder segments are simulated from their schematics (signoff labels such rows "on the schematic"). Slow is ss, 1.08 V, -40 C and fast is ff, 1.32 V, 105 C, with the kit's worst and best resistor and capacitor corners; rows with two temperatures give -40 C / 105 C at the corner's supply. `doc/datasheet.rst` has the per-slice trim figures and the plots.

| Row | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Staircase, steps resolved with no bubble | 16 of 16 | 12 of 16 | 16 of 16 | 16 | staircase (missed at slow, pending) |
| Macro power, input toggling between the extreme codes; the CLK, PH1 and PH2 pins count as the net power delivered into them; what the clock drivers spend charging the pins is not included | 8.94 mW | | | 9 mW at tt | staircase |
| Threshold error after trim, slices 0, 7 and 14, 20 mismatch samples each, largest | 9.0 mV | 9.0 mV | 9.0 mV | 15 mV | trim |
| Model against transistors, post-trim threshold, largest gap | 10.5 mV | 10.5 mV | 8.1 mV | 3 mV | trim (missed, pending) |
| Pre-trim offset, sigma over 20 samples, slices 0 / 7 / 14 | 15.6 / 13.7 / 16.0 mV | 15.9 / 13.5 / 17.1 mV | 13.4 / 12.5 / 13.9 mV | 8 mV, stretch | trim |
| Trim range each way, slice 7 | | 57.5 mV | | 50 mV at slow | trimrange |
| Delay, CLK to D at 0.5 LSB after an opposite full-scale hold, -40 / 105 C | 235.8 / 236.2 ps | 360.5 / 351.3 ps | 166.4 / 173.5 ps | 400 ps | delay, column deck |
| Latch regeneration time constant, -40 / 105 C | 43.3 / 47.1 ps | 40.3 / 49.0 ps | 52.1 / 50.9 ps | 45 ps | regen (missed, pending) |
| Input-referred noise of preamplifier and tracking latch, .noise estimate | | | 0.50 mV at worst | 1.5 mV | noise |
| Swing loop phase margin | | 68.2 deg and more | | 50 deg | swingloop |
| Trim reference phase margin | | | 70.2 deg and more | 50 deg | trimref |
| VCMX buffer phase margin with the thirty buckets on it | | 56.1 deg and more | | 50 deg | vcmx |
| Preamplifier gain loop phase margin | | 87.0 deg and more | | 50 deg | gainloop |
| Bias start-up from VDD at 98 %, worst of the 20 ns and 20 us ramps | | 405 ns | | 1000 ns | startup |
| Model in-band SQNR, -3 dBFS tone, OSR 25, nominal | 80.0 dB | | 79.96 dB at worst | 78 dB, stretch | sqnr (model) |
| Trim search against the model, failures / checks / unknown bits after reset | 0 / 105 / 0 | | | 0 / 45 / 0 | trim_logic (Icarus) |
| Trim search flow, setup / hold slack, routing violations | 0.397 / 0.057 ns, 0 | | | 0 ns, 0 | trim_flow (OpenROAD, its own slow and fast corners, 5 % derate) |

Where a cell is empty the row's worst case is given in another column. The design figures below come from the block benches, which hold the leaf cells' schematics with their estimated wire loads, run as `signoff sim signoff/visor_quant.toml BENCH --corner CORNER`. The switch rows are from earlier cuts, the preamplifier and clock rows from runs of this cut (the preamp bench carries the extracted output wire as estimates), and the hysteresis row from a run of this cut on the extracted slice:

| Figure | tt | slow | fast | Plan | Bench |
|---|---|---|---|---|---|
| Subtractor alpha, and the refresh fixed point k at full scale / within 50 mV of the threshold | 0.981, 0.981 / 0.977 | 0.982, 0.960 / 0.947 | 0.980, 0.982 / 0.977 | | switch |
| Share of an X error removed a refresh, and memory in steps ((alpha - k) near the threshold over that share) | 0.30, 0.014 | 0.23, 0.156 | 0.33, 0.009 | | switch |
| Preamplifier gain | 3.35 to 3.62 | 3.12 to 3.30 | 3.59 to 3.98 | 3 to 4 | preamp |
| Preamplifier output time constant, with the extracted output wire | 418 to 487 ps | 469 to 550 ps | 374 to 435 ps | 150 ps | preamp |
| Preamplifier output at the sampling edge 750 ps after an opposite full-scale step, share of its settled value | 0.60 to 0.69 | 0.52 / 0.59 | 0.63 to 0.72 | 0.5 | preamp |
| CLK pin to the converter's firing (CLKT at the far slice) | 22.3 ps | 21.5 ps | 23.4 ps | 110 ps at slow | clkgen |
| CLK pin to D, latch driven from +-5 mV, rise / fall | 235.4 / 231.2 ps | 326.9 / 334.7 ps | 240.2 / 178.2 ps | | clkgen |
| Fifteen converters with D toggling every cycle / fifteen local clock blocks | 0.94 / 0.79 mW | 0.63 / 0.60 mW | 1.98 / 1.04 mW | 0.85 mW converters at tt | clkgen |
| Comparator hysteresis, triangle at 0.25 mV/ns | | 3.25 mV | | 1 mV | hysteresis |

The power splits as follows at tt. The figures come from `benches/power_split.py` run on a staircase deck at tt (what `make power` does after its own staircase run): a copy of the deck in which every VDD terminal of a block class hangs on its own 0 V ammeter, averaged over the same 10 ns of full-scale toggling as the power row. The first column is from the schematic slice with its wire estimates, where the classes add up to 8.979 mW against 8.978 mW in that run; the second is from the staircase run on the extracted slice, in which the flat slice is one class. The plan's budgets are from its revision after the review's findings Q1 and R4.

| Block class | Schematic slice | Extracted slice | Plan |
|---|---|---|---|
| 15 CML latches | 3.55 mW | | 3.60 mW |
| 15 local clock blocks | 1.55 mW | | 1.70 mW with the pins |
| 15 converters | 0.80 mW | | 0.85 mW |
| 15 preamplifiers | 0.80 mW | | 0.80 mW |
| 15 trim DACs | 0.20 mW | | 0.25 mW |
| The fifteen slices together | 6.90 mW | 7.57 mW | |
| Refresh phase line drivers in vq_clkgen | 1.01 mW | 1.38 mW | 0.70 mW |
| vq_bias (gain loop 0.21, swing loop 0.13, constant-gm core 0.10, VCMX buffer 0.06, trim reference 0.05) | 0.55 mW | 0.55 mW | 0.45 mW |
| Ladder, from the VREFP and VREFN currents | 0.32 mW | 0.32 mW | 0.40 mW |
| CLK, PH1 and PH2 pins | 0.20 mW | 0.20 mW | |
| Sum | 8.98 mW | 10.02 mW | 8.70 mW |

The extracted column is from the layout before the column lines were reordered and before the slice redesign. The redesigned slice reads 8.94 mW in the staircase at tt, and its split has not been run (a split run did not finish in 70 minutes of one core). Its changes were measured in other ways: the converter fired from CLKT and the local clock block without its CKDB/CKD pair took 0.99 mW off the staircase figure, the equalised preamplifier put 0.52 mW on it, and the latch swing back at 0.70 V took 0.41 mW off (design notes, Swing reference back to 0.70 V).

## Using it

A fresh machine needs the chip tools of this workplace (xschem, ngspice, Magic, KLayout with its Python module, Icarus Verilog, Yosys, OpenROAD with its flow under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and NumPy, which CI installs if it is missing) and the sign-off command `signoff`, a tool that the project needs and does not contain. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

Main job (builds the netlists and runs the whole flash through the staircase at the typical corner, about 15 minutes of one core):

    make netlists layout && signoff sim signoff/visor_quant.toml staircase --corner tt

Tests (what CI runs: build from source, the unit tests of `visorq`, `signoff run` on every configuration, the pending list, the wall time and the CPU minutes):

    bash .ci/run

The staircase bench ramps VDD in 20 ns with no initial conditions and the input at mid-scale, holds CLK and the refresh phases low while the bias wakes, starts the refresh phases at 180 ns and CLK at 260 ns, and steps the input through the sixteen code centres from 280 ns, 4 ns each, after a 5 ns move to code 0. The wake-up time of the macro is therefore stated as 280 ns from the start of the supply ramp at tt and fast, of which the last 100 ns must carry the refresh phases so that every coupling capacitor converges (25 refreshes); at slow the bias needs up to 405 ns from VDD at 98 % (start-up row).

The sources in the port table are those of the benches and of two runs outside CI. Every bench drives CLK through 50 ohm with 30 ps edges; the delay bench drives the input through 15 ohm a side, and the staircase bench through 25 ohm a side, walking up only and reading the third decision of each step. The failures named there come from runs that the project does not carry and CI does not repeat: a staircase walked up and back down through 50 ohm a side at tt, reading the first decision after each refresh, and the delay case at slow with CLK from one sg13g2_buf_16. Which netlist those runs used, schematic or extracted slice, is not recorded here.

## Layout

The slice is drawn in Magic by Tcl scripts in `layout/`, one a leaf cell and one (`vq_slice.tcl`) that places the leaf cells' GDS and draws every wire between them by coordinates. Devices come from the kit's generators, and `layout/extblock.py` adds the EXTBlock layer that Magic leaves off the rppd resistors. `make layout` writes `build/layout/vq_slice.gds` and the slice's schematic netlist without its wire estimates (`build/lvs/vq_slice.spice`), which LVS compares against. `signoff/vq_slice.toml` runs DRC, LVS and extraction of the slice and its regeneration row on the extracted slice.

![vq_slice](doc/vq_slice.png)

The slice is 157 um by 50 um. VSS runs on Metal3 along both long edges and VDD along the middle, so that slices abut with no flip; the bottom row stands on one VSS edge and the top row is mirrored onto the other. From the left: the two ladder segments side by side (FAR on the top edge, TAP on the bottom, so one slice's TAP meets the next one's FAR), the column lines on Metal4 (from the left VINP, VINM, PH1T, VBN, PH1C, CLKC, PH2T, VBPA, PH2C, VCMX, VBL and VBT, so that a static line stands between each phase line and its complement, with CLKT further right beside the latch), the two subtractors (minus side below, plus side mirrored above), the preamplifier with the trim DAC above it, the latch, and the converter with the local clock block above it. Slice wires run on Metal3 across and Metal4 down. Matching inside the cells: the preamplifier's input pair is ABBA with a dummy at each end, the latch's tracking and cross pairs are each common-centroid (A B B A, mirrored) with the OUTP bus on Metal3 over OUTM on Metal1, the converter's inputs face the latch's output pads on short Metal2 runs, the trim DAC's 17 units are one common-centroid row with dummies, and both MIM capacitors of the subtractor carry X and B on their top plates.

The drawn slice passes DRC, LVS and extraction, and its extracted netlist (`signoff extract`, flat, with the schematic's slice-level net names) is what every bench simulates. The slice's schematic no longer carries wire estimates; the subtractor leaf keeps its plate estimates for its own block benches. The extraction's largest differences from the old estimates, as the sum of the extracted capacitors on each net in the CI run's slice netlist: the preamplifier outputs 20.7 and 17.3 fF (2 fF estimated), 4.9 fF of it between them, LCKB 21.6 fF (3), RSTB 10.5 fF (2), each refresh phase line about 17 fF a slice, the subtractor's plate A about 16 fF and B about 7.7 fF (4 and 0.5), and each latch output 4.9 fF, 1.0 fF of it between the two (2).

## Benches and their cost

The benches are plain ngspice decks, except trim, sqnr, swingloop, trimref, vcmx and gainloop, which are Python commands that write and run their own decks through the netlists that `signoff` hands them, trim_logic and trim_flow, which run Icarus and the OpenROAD flow, and regen and delay, whose exponential fit and worst case are taken in Python after the deck. Every deck that holds a slice sets a 1 Tohm shunt on each node and is followed by `benches/op_check.py`, which voids a run whose log shows ngspice's transient operating point, since that fallback drops the presets; the command benches check the same. The measurement code (threshold extraction, trim search, loop gain, the fit, the worst delay, the log check), the model and the SQNR loop live in `visorq/` and are tested by `python3 -m unittest discover -s tests`. A CI run is `signoff run` over every row at its corners and every planted fault, and `.ci/run` prints the CPU minutes it used against a budget of 200. The runs of the clean-clone CI run of this cut, in minutes of one core each (wall time of each run folder, with eight runs alongside):

| Bench | Circuit | Runs in CI | Minutes a run | Core-minutes |
|---|---|---|---|---|
| trim | extracted slice with vq_bias and vq_clkgen, ladder through 5 ohm; search, then the held code and its neighbour at the trim point and at the corner | 3 corners x 3 slices x 20 samples | 0.58 on average | 104 |
| staircase | whole macro with fifteen extracted slices, from a supply ramp | 3 corners | 12.2 | 37 |
| delay | column deck: extracted slices 7 and 14, thirteen light slices (no converter, lumped tails, the trim DAC's steady currents), vq_bias, vq_clkgen, the ladders and column wires | 3 corners x 2 temperatures | 3.9 | 23 |
| regen | extracted slice with vq_bias and vq_clkgen from its operating point, converter clocked and held | 3 corners x 2 temperatures | 0.75 | 4.5 |
| regen in signoff/vq_slice.toml | the same | 3 corners x 2 temperatures | 0.75 | 4.5 |
| trimrange | extracted slice with vq_bias and vq_clkgen | slow | 3.9 | 4 |
| sqnr | switch deck and one trim run of slice 7 at nominal, then the model's loop | 3 corners | 1.0 | 3 |
| trim_flow | the OpenROAD flow on vq_trim_search, on two cores | once | 2.0 | 3 |
| noise, swingloop, trimref, vcmx, gainloop, startup, trim_logic | slice or vq_bias; Icarus | 3 corners (startup at 2 ramps) | under 0.2 | 3 |
| layout | Magic scripts, EXTBlock, then DRC, LVS and extraction of vq_slice | once | under 0.5 | under 1 |
| faults | trimref_half_width (trimrange at slow), gainloop_small_miller (gainloop, 3 corners), trim_search_any_read (trim_logic), slice_open_output (LVS), each after its own build | once each | | about 5 wall |

That run used 167.8 CPU minutes in 29.2 minutes on 8 cores. The extracted slice makes a trim run about 30 % slower than the schematic one, and the probes at the trim point that the model needs add a third to it; merging vq_bias's parallel unit devices into instances with m (design notes, Simulation time) won back about as much. Each trim run is transient-bound, and the presets of X and the bucket plates keep its search short. The regen bench now starts from the operating point with the same presets (design notes, Regeneration bench from the operating point), and the delay deck runs faster since D switches in every case.

`make layout` builds the slice's GDS and its LVS netlist, as CI does. `make model` runs the model's unit tests and the sqnr bench at tt, and `make logic` runs the trim search's testbenches and its flow. Two more targets run outside CI: `make power` splits the staircase power at tt by block class (the power table above), and `make delay-macro` runs the whole-macro delay bench at every corner and both temperatures, against which the column deck was compared (doc/delay_column.rst).

`make crossings` runs each block's shortest bench once, outside CI, at ss and ff at 1.08 V and 105 C and with the passives' corners opposite to the transistors' (`crossings/visor_quant.toml`); doc/crossings.rst records what ran.

## Trim procedure as simulated

The trim bench follows the production procedure at 27 C and 1.2 V: the input is forced to the slice's ideal threshold plus half a nominal step (4 mV), and the code is set from the MSB, keeping a bit when D reads 1 in two of three reads, 1 ns after each trial code is applied. Right after the search, still at the trim point, the threshold is found at the held code by probes that start at the ideal level, widen in doubling steps from 1 mV until D has read both values, and then halve the bracket (six probes), and again at the neighbouring code toward the ideal level (five probes, widening from 2 mV). The code is then held at the corner's supply and temperature in the same ngspice run, so that the mismatch sample is the same, and the two thresholds are found again. At tt the trim point is the corner, so its probes stand for both. The bench prints the error at the held code, the step, the pre-trim offset (the error less (code - 7.5) steps) and the gap to the best of the 16 codes, all in mV, and the model's code and gap: `visorq.model` searches its own code on the trim-point offset and step with the same search (`visorq/search.py`), applies it with the corner's offset and step, and the gap is the distance from that threshold to the transistors' at their held code.

## Layout of the repository

| Folder | Contents |
|---|---|
| sch/ | xschem schematics and symbols of the leaf cells, the slice and vq_bias |
| spice/ | the macro and the delay bench's column, written by their generator |
| layout/ | Magic scripts of the leaf cells and the slice, the EXTBlock step and the picture script |
| benches/ | ngspice decks, one per bench, the Python commands of trim, sqnr and the loop-gain benches, the regen fit, the worst delay and the log check, the trim search's testbenches (trim_logic/) and flow set-up (trim_flow/) |
| rtl/ | vq_trim_search, the production trim search in SystemVerilog |
| visorq/ | the model (model.py), the SQNR loop (loop.py), the production search (search.py), and the measurement code: threshold extraction, trim figures, loop gain, exponential fit, worst delay, and the ngspice runner that the command benches share |
| tests/ | unit tests of visorq, and in tests/faults/ the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| crossings/ | the configuration of `make crossings`, which adds the crossing corners to the sign-off one |
| macro/ | the configuration of `make delay-macro`, the whole-macro delay bench |
| doc/ | datasheet (with its generator, datasheet.py, and the tables and plots it writes), design review, design notes (every failure met, with its cause and fix), subtractor analysis, crossings |
