# visor-quant

visor-quant is a production-trimmed 4-bit flash quantizer hard macro for the loop of a 1 GHz continuous-time delta-sigma ADC, on IHP SG13G2 with sg13_lv devices, for 1.08 to 1.32 V and -40 to 105 C. Full scale is 1.2 V peak-to-peak differential (LSB 75 mV), and the fifteen comparator slices drive a thermometer code into the loop DAC. Each slice subtracts its ladder tap from the input on a coupling capacitor that a bucket capacitor refreshes at 250 MHz, then amplifies, latches and converts to CMOS.

```
 VINP VINM ----> subtractor (Cc, Cb, PH1/PH2) -> preamp -> CML latch -> C2C -> D[i]
 VREFP/VREFN -> two interleaved rppd ladders       ^ trim DAC (TRIM[i])
 vq_bias: constant-gm reference, trim reference, replica swing loop, VCMX
 vq_clkgen: CLK -> spines; vq_clklocal in each slice: latch clocks, reset, C2C clock
```

Every leaf cell is an xschem schematic in `sch/`, the slice (`vq_slice`) and the bias block (`vq_bias`, built from five leaf cells: constant-gm core, trim reference, swing loop, preamplifier gain loop and VCMX buffer) are xschem schematics of those cells, and the macro (`spice/vq_flash.spice`) is SPICE written by `spice/gen_flash.py`, with estimated wire loads on the input, clock and bias lines and, inside the slice, on X, the preamplifier and latch outputs, the local clocks and D. Nothing is drawn yet. On the schematic the whole flash resolves the staircase at every corner, the trim range, noise, start-up and stability rows hold at every corner, and the threshold after trim holds in every mismatch sample that has been run. The power at tt (9.28 mW against 9 mW), the delay at slow and the regeneration time constant at 105 C are missed, the model, the trim search logic and the layout are not done, and every open item stands in `signoff/pending`.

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

Every figure is from the schematic with estimated wire loads (no layout exists yet) and comes from the named bench, run as `signoff sim signoff/visor_quant.toml BENCH --corner CORNER`. Slow is ss, 1.08 V, -40 C and fast is ff, 1.32 V, 105 C, with the kit's worst and best resistor and capacitor corners; rows with two temperatures give -40 C / 105 C at the corner's supply. Figures with mismatch say so.

| Figure | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| Staircase, steps resolved with no bubble | 16 of 16 | 16 of 16 | 16 of 16 (before the last VCMX and preamplifier changes) | 16 | staircase |
| Staircase after a wake-up at code 0 | 16 of 16 (earlier cut) | 16 of 16 | 16 of 16 (slow and fast before the last VCMX and preamplifier changes) | | staircase_bottom |
| Macro power, input toggling between the extreme codes, counting the CLK, PH1 and PH2 pins | 9.28 mW, of which 0.20 mW from the pins (missed, pending) | 6.48 mW (before the preamplifier pull-ups) | 12.26 mW (before the VCMX and preamplifier changes) | 9 mW at tt | staircase |
| Threshold error after trim, slices 0, 7 and 14, 20 mismatch samples each, largest | 4.5 mV (own run, before the phase-driver change) | 13 mV in the clean-clone CI run (9 mV before the last subtractor resize) | 5.5 mV | 15 mV | trim |
| Pre-trim offset, sigma over 20 samples, slices 0 / 7 / 14 | 9.9 / 9.3 / 9.6 mV | 14.8 to 17.7 mV in the clean-clone CI run (8.3 to 9.5 mV before the last subtractor resize) | 10.8 / 9.7 / 11.3 mV | 8 mV, stretch | trim |
| Delay, CLK to D at 0.5 LSB after an opposite full-scale hold, worst of slices 7 and 14 both ways | 274.0 / 269.0 ps | 440.7 / 400.4 ps | 190.8 / 194.7 ps (before the preamplifier changes) | 400 ps (extracted) | delay |
| Latch regeneration time constant | 42.9 / 49.3 ps | 37.7 / 48.5 ps | 38.6 / 45.6 ps | 45 ps (extracted), 40 ps aimed for | regen in the clean-clone CI run, with the CLK pin driving the slice as in the macro (missed at 105 C, pending) |
| Input-referred noise of preamplifier and tracking latch, .noise estimate | 0.67 mV | 0.62 mV | 0.74 mV | 1.5 mV | noise |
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

The power at tt, the delay at slow and the regeneration time constant at 105 C are open items; the design notes and `signoff/pending` give what is known of their causes. The figures without a note come from `signoff sim` runs of the last commit's circuits; the clean-clone CI run repeats every row. The power splits as follows at tt, from the block benches (each block with its own bench loads, so the sum differs from the staircase figure):

| Block | Power | Plan | Bench |
|---|---|---|---|
| 15 CML latches, about 230 uA each at 0.8 V of swing | about 4.1 mW, estimated as 15 x 0.8 V / 3.5 kohm x 1.2 V, not measured | 3.60 mW | bias (replica swing 796 mV) |
| 15 preamplifiers | 0.53 to 0.89 mW (-40 to 105 C) | 0.80 mW with the loop | preamp |
| 15 trim DACs | 0.26 mW | 0.25 mW | preamp |
| 15 converters, D toggling every cycle into 20 fF | 0.79 mW | 0.50 mW | clkgen |
| 1 GHz clock, counting the CLK pin | 1.55 mW | 1.70 mW | clkgen |
| Refresh phases, counting the PH pins | 1.28 mW with the 16u/32u line drivers (1.37 mW with 24u/48u, 1.65 mW with 12u subtractor gates) | 0.40 mW | clkgen |
| vq_bias (loops, gain loop, VCMX) | 0.58 mW | 0.40 mW | bias |
| Ladder | 0.39 mW, from the VREFP and VREFN currents | 0.40 mW | staircase at tt |

## Using it

A fresh machine needs the chip tools of this workplace (xschem, ngspice, the IHP SG13G2 kit under `$PDK_ROOT`) and the sign-off command `signoff`, a tool that the project needs and does not contain. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

Main job (builds the netlists and runs the whole flash through the staircase at the typical corner, about 15 minutes of one core):

    make netlists && signoff sim signoff/visor_quant.toml staircase --corner tt

Tests (what CI runs: build from source, the unit tests of `visorq`, `signoff run` on every configuration, the pending list, the wall time and the CPU minutes):

    bash .ci/run

The staircase bench ramps VDD in 20 ns with no initial conditions and the input at mid-scale, holds CLK and the refresh phases low while the bias wakes, starts the refresh phases at 180 ns and CLK at 260 ns, and steps the input through the sixteen code centres from 280 ns, 4 ns each, after a 5 ns move to code 0. The wake-up time of the macro is therefore stated as 280 ns from the start of the supply ramp, of which the last 100 ns must carry the refresh phases so that every coupling capacitor converges (25 refreshes).

## Benches and their cost

The benches are plain ngspice decks, except trim, swingloop, trimref, vcmx and gainloop, which are Python commands that write and run their own decks through the netlists that `signoff` hands them, and regen and delay, whose exponential fit and worst case are taken in Python after the deck. Every deck that holds a slice sets a 1 Tohm shunt on each node and is followed by `benches/op_check.py`, which voids a run whose log shows ngspice's transient operating point, since that fallback drops the presets; the command benches check the same. The measurement code (threshold extraction, trim search, loop gain, the fit, the worst delay, the log check) lives in `visorq/` and is tested by `python3 -m unittest discover -s tests`. A CI run is `signoff run` over every row at its corners, and `.ci/run` prints the CPU minutes it used against a budget of 200. The long runs, in minutes of one core on the 8-core machine with other runs alongside, as measured in the `signoff sim` runs of the results table:

| Bench | Circuit | Runs in CI | Minutes a run | Core-minutes |
|---|---|---|---|---|
| trim | slice with vq_bias and vq_clkgen, ladder through 5 ohm | 3 corners x 3 slices x 20 samples | 0.45 to 0.55 | 80 to 100 |
| delay | whole macro, four holds (the first from its preset fixed point) | 3 corners x 2 temperatures | 9 to 12 | 55 to 70 |
| staircase | whole macro from a supply ramp | 3 corners | 15 to 17 | 45 to 50 |
| regen | slice with vq_bias and vq_clkgen | 3 corners x 2 temperatures | 1.4 | 8 |
| trimrange | slice with vq_bias and vq_clkgen | slow | 4.5 | 4.5 |
| noise, swingloop, trimref, vcmx, gainloop, startup | slice or vq_bias | 3 corners (startup at 2 ramps) | under 1 | 8 |

That sum, 200 to 240 core-minutes, is at or over the budget; the CI run prints what it used. Each trim run is transient-bound (about 0.75 s of one core a simulated nanosecond), and the presets of X and the bucket plates keep its search short.

`make crossings` runs each block's shortest bench once, outside CI, at ss and ff at 1.08 V and 105 C and with the passives' corners opposite to the transistors' (`crossings/visor_quant.toml`); doc/crossings.rst records what ran.

## Trim procedure as simulated

The trim bench follows the production procedure at 27 C and 1.2 V: the input is forced to the slice's ideal threshold plus half a nominal step (4 mV), and the code is set from the MSB, keeping a bit when D reads 1 in two of three reads. The code is then held at the corner's supply and temperature in the same ngspice session, so that the mismatch sample is the same. There the threshold is found by probes that start at the ideal level, widen in doubling steps from 1 mV until D has read both values, and then halve the bracket (six probes), and again at the neighbouring code toward the ideal level (four probes). The bench prints the error at the held code, the step, the pre-trim offset (the error less (code - 7.5) steps) and the gap to the best of the 16 codes, all in mV.

## Layout of the repository

| Folder | Contents |
|---|---|
| sch/ | xschem schematics and symbols of the leaf cells, the slice and vq_bias |
| spice/ | the macro, written by its generator |
| benches/ | ngspice decks, one per bench, the Python commands of trim and the loop-gain benches, the regen fit, the worst delay and the log check |
| visorq/ | measurement code: threshold extraction, trim search and figures, loop gain, exponential fit, worst delay, and the ngspice runner and wrdata reader that the command benches share |
| tests/ | unit tests of visorq |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| crossings/ | the configuration of `make crossings`, which adds the crossing corners to the sign-off one |
| doc/ | design review, design notes (every failure met, with its cause and fix), subtractor analysis, crossings |
