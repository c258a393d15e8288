# visor-quant

visor-quant is a production-trimmed 4-bit flash quantizer hard macro for the loop of a 1 GHz continuous-time delta-sigma ADC, on IHP SG13G2 with sg13_lv devices, for 1.08 to 1.32 V and -40 to 105 C. Full scale is 1.2 V peak-to-peak differential (LSB 75 mV), and the fifteen comparator slices drive a thermometer code into the loop DAC. Each slice subtracts its ladder tap from the input on a coupling capacitor that a bucket capacitor refreshes at 250 MHz, then amplifies, latches and converts to CMOS.

```
 VINP VINM ----> subtractor (Cc, Cb, PH1/PH2) -> preamp -> CML latch -> C2C -> D[i]
 VREFP/VREFN -> two interleaved rppd ladders       ^ trim DAC (TRIM[i])
 vq_bias: constant-gm reference, trim reference, replica swing loop, VCMX
 vq_clkgen: CLK -> spines; vq_clklocal in each slice: latch clocks, reset, C2C clock
```

The whole flash exists as a first cut on transistors. Every leaf cell is an xschem schematic in `sch/`, the slice (`vq_slice`) is an xschem schematic of those cells, and the macro (`spice/vq_flash.spice`) is SPICE written by `spice/gen_flash.py`, with estimated wire loads on the input, clock and bias lines. It resolves the staircase at the typical and fast corners, and every transistor row of the specification has its bench. The staircase at slow, the power, threshold-after-trim, delay and noise rows are missed, the model, the trim search logic and the layout are not done yet, and every open item stands in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VINP, VINM | input | 1.2 V pk-pk differential full scale, common mode 0.60 V, about 8 pF each |
| VREFP, VREFN | input | ladder ends, 0.90 V and 0.30 V, from a source of at most 5 ohm |
| CLK | input | 1 GHz CMOS clock, 50 % duty, the rising edge samples |
| PH1, PH2 | input | 250 MHz non-overlapping refresh phases, changing 200 to 400 ps after a rising CLK edge |
| TRIMi_0..TRIMi_3 | input | static trim code of slice i (bit 0 first), offset binary, a higher code raises the threshold |
| D0..D14 | output | thermometer code, CMOS, each line loaded by 20 fF; D*i* is 1 when the input is above (i - 7) x 75 mV |

## Results

Every figure is from the schematic (no layout exists yet), at the typical corner (tt, 1.2 V, 27 C) unless a corner is named, and comes from the named bench; figures with mismatch say so. Slow is ss, 1.08 V, -40 C and fast is ff, 1.32 V, 105 C, with the kit's worst and best resistor and capacitor corners.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Staircase, steps resolved with no bubble | 16 of 16 (tt), 16 (fast), 7 (slow) | 16 | `signoff sim signoff/visor_quant.toml staircase --corner tt` (and slow, fast) |
| Staircase after a wake-up at code 0 | 8 of 16 | 16 | `signoff sim signoff/visor_quant.toml staircase_bottom --corner tt` |
| Macro power, input toggling between the extreme codes | 9.98 mW (tt), 6.93 mW (slow), 13.8 mW (fast) | 9 mW at tt | staircase runs above |
| Threshold error after trim, slices 0, 7 and 14, 20 mismatch samples each | 4.38 mV at most (tt), 17.0 mV (fast, 1 of 60 over 15 mV), up to 95 mV at slow with 5 of 60 runs finding no threshold | 15 mV | `signoff sim signoff/visor_quant.toml trim --samples 20` (each corner) |
| Same, without mismatch, slices 0 / 7 / 14 | 1.53 / 4.38 / 1.53 mV (tt), 3.13 / 3.13 / 3.13 mV (slow), 1.66 / 4.13 / 1.66 mV (fast) | 15 mV | same bench, `--samples 0` |
| Gap to the best of the 16 codes, largest | 0 (tt), 16.75 mV (fast), 55.6 mV (slow), 20 samples | | trim runs above |
| Pre-trim offset, sigma over 20 samples | 14.2 to 14.5 mV (tt), 20.8 to 21.4 mV (fast), 9.0 to 25.9 mV (slow) | 8 mV, stretch | trim runs above |
| Pre-trim offset without mismatch, slices 0 / 7 / 14 (ladder ends through 5 ohm) | +5.5 / +0.4 / -5.5 mV (tt), +9.1 / -0.3 / -9.1 mV (slow) | | trim runs without mismatch |
| Trim range each way, step, pre-trim offset of slice 7 | 79.5 mV, 10.6 mV, -3.75 mV (slow); 66.0 mV, 8.8 mV, -5.25 mV (tt) | 50 mV at slow | `signoff sim signoff/visor_quant.toml trimrange --corner slow` (and tt) |
| Delay, CLK to D at 0.5 LSB after an opposite full-scale hold of 10 refreshes, worst of slices 7 and 14 both ways, -40 C / 105 C | 412.6 / 424.5 ps (tt), 639.4 / 622.9 ps (slow), 310.4 / 323.7 ps (fast) | 400 ps | `signoff sim signoff/visor_quant.toml delay --corner tt` (and slow, fast) |
| Latch regeneration time constant, -40 C / 105 C | 32.0 / 39.7 ps (tt), 41.1 / 44.9 ps (slow), 30.2 / 37.3 ps (fast); at slow, -40 C the latch starts 33 mV apart, so that fit runs from 66 mV, outside the small-signal range | 45 ps | `signoff sim signoff/visor_quant.toml regen --corner tt` (and slow, fast) |
| Input-referred noise of preamplifier and tracking latch, .noise estimate | 1.25 mV (tt), 0.65 mV (slow), 1.74 mV (fast) | 1.5 mV | `signoff sim signoff/visor_quant.toml noise --corner tt` (and slow, fast) |
| Swing loop phase margin, unity gain | 67.5 deg, 35.5 MHz (tt); 66.6 deg (slow); 68.6 deg (fast) | 50 deg | `signoff sim signoff/visor_quant.toml swingloop --corner tt` (and slow, fast) |
| Trim reference phase margin, unity gain | 70.3 deg, 27.1 MHz (tt); 71.5 deg (slow); 70.2 deg (fast) | 50 deg | `signoff sim signoff/visor_quant.toml trimref --corner tt` (and slow, fast) |
| Bias start-up from VDD at 98 %, 20 ns / 20 us ramp | 112.5 / 221.6 ns (tt), 177.2 / 245.5 ns (slow), 84.1 / 240.5 ns (fast); core current within 0.001 % of the forced copy | 1000 ns | `signoff sim signoff/visor_quant.toml startup --corner tt` (and slow, fast) |
| Latch output node with the converter, each side | 16.3 fF, of which the converter 2.3 fF; gm - 1/R 454 uS | 16 fF in the plan | `signoff sim signoff/visor_quant.toml latchcap --corner tt` |
| Subtractor alpha on the slice, P and M sides | 0.9755, 0.9760 (tt); 0.9732, 0.9779 (slow); 0.9751, 0.9740 (fast) | 0.98 in the plan | `signoff sim signoff/visor_quant.toml alpha --corner tt` (and slow, fast) |
| Settled X error, difference of the two sides | -3.1 mV (tt), -3.7 mV (slow), -3.6 mV (fast) | | same runs |
| Subtractor gate resistance, largest over the passed range (input gate / X gate) | 1.24 / 1.82 kohm (tt), 3.83 / 5.28 kohm (slow), 0.79 / 1.19 kohm (fast) | 3 kohm in the plan | `signoff sim signoff/visor_quant.toml switch --corner slow` (and tt, fast) |
| Switch residual for a full-scale 20 MHz tone, R x Cb x (1 - alpha) x dVIN/dt | 0.14 mV (tt), 0.46 mV (slow), 0.09 mV (fast) | 1 mV in the plan | same runs |
| X error at the input's crossing, full-scale 20 MHz tone, differential | 25.8 mV (tt), 25.2 mV (slow), 29.6 mV (fast) | | same runs |
| Bias settling after a 20 ns ramp, within 2 %, from the start of the ramp | 129 ns (tt), 174 ns (slow), 107 ns (fast) | | `signoff sim signoff/visor_quant.toml bias --corner tt` (and slow, fast) |
| Replica swing at full tail current | 699 mV (tt), 687 mV (slow), 714 mV (fast) | 700 mV design | same runs |
| Preamplifier gain, input capacitance, settling of a 2 LSB step to 1 % | 1.19, 5.2 fF, 424 ps (bench bias lines from ideal currents, input common mode 0.65 V) | | `signoff sim signoff/visor_quant.toml preamp --corner tt` |
| Trim step and range with 0.82 uA units, preamplifier alone | 7.96 mV, +-60.4 mV | | same run |
| CLK to D, 5 mV at the latch input | 525 ps (tt), 730 ps (slow) | | `signoff sim signoff/visor_quant.toml clkgen --corner tt` (and slow) |
| Latch tracking window a period | 478 ps (tt), 461 ps (slow) | | same runs |

The power splits as follows at tt, from the block benches (each block with its own bench loads, so the sum differs from the staircase figure):

| Block | Current | Power |
|---|---|---|
| vq_clkgen (splitters and spine drivers) | 1.75 mA | 2.10 mW |
| 15 vq_clklocal | 1.08 mA | 1.30 mW |
| 15 converters, D toggling every cycle into 20 fF | 1.04 mA | 1.25 mW |
| 15 latches, 200 uA tails | 3.0 mA | 3.60 mW |
| 15 preamplifiers | 0.52 mA | 0.62 mW |
| 15 trim DACs, 15 units of 0.82 uA | 0.18 mA | 0.22 mW |
| vq_bias | 0.26 mA | 0.31 mW |
| Ladder, 0.6 V across two strings | 0.65 mA | 0.39 mW |
| Sum | | 9.79 mW |

The clock blocks take 3.4 mW against 2.05 mW in the plan, and the ladder twice its planned current (see the design notes), so the power row is not met.

## Using it

A fresh machine needs the chip tools of this workplace (xschem, ngspice, the IHP SG13G2 kit under `$PDK_ROOT`) and the sign-off command `signoff`, a tool that the project needs and does not contain. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

Main job (builds the netlists and runs the whole flash through the staircase at the typical corner, about 15 minutes of one core):

    make netlists && signoff sim signoff/visor_quant.toml staircase --corner tt

Tests (what CI runs: build from source, the unit tests of `visorq`, `signoff run` on every configuration, the pending list and the wall time):

    bash .ci/run

The staircase bench ramps VDD in 20 ns with no initial conditions and the input at mid-scale, holds CLK and the refresh phases low while the bias wakes, starts the refresh phases at 180 ns and CLK at 260 ns, and steps the input through the sixteen code centres from 280 ns, 4 ns each, after a 5 ns move to code 0. The wake-up time of the macro is therefore stated as 280 ns from the start of the supply ramp, of which the last 100 ns must carry the refresh phases so that every coupling capacitor converges (25 refreshes).

## Benches and their cost

The benches are plain ngspice decks, except trim, swingloop and trimref, which are Python commands that write and run their own decks through the netlists that `signoff` hands them, and regen and delay, whose exponential fit and worst case are taken in Python after the deck. The measurement code (threshold extraction, trim search, loop gain, the fit, the worst delay) lives in `visorq/` and is tested by `python3 -m unittest discover -s tests`. A CI run is `signoff run` over every row at its corners. The long runs, in minutes of one core on the 8-core machine with other runs alongside, as measured in the signoff runs named in the results table:

| Bench | Circuit | Runs in CI | Minutes a run | Core-minutes |
|---|---|---|---|---|
| staircase | whole macro from a supply ramp | 3 corners | 16 | 48 |
| trim | slice with vq_bias and vq_clkgen, ladder through 5 ohm | 3 corners x 3 slices x 20 samples | 0.5 | 87 |
| delay | whole macro, four 10-refresh holds | 3 corners x 2 temperatures | 8 to 9 | 51 |
| regen | slice with vq_bias and vq_clkgen | 3 corners x 2 temperatures | 1.4 | 8 |
| trimrange | slice with vq_bias and vq_clkgen | slow | 4.5 | 4.5 |
| noise, swingloop, trimref, startup | slice or vq_bias | 3 corners (startup at 2 ramps) | under 0.2 | 2 |

That is about 200 core-minutes, or about 100 minutes on 2 cores. A clean clone took 1746 s on 8 cores with `bash .ci/run`, and the trim runs alone take 22 minutes on 4 cores. The search of each trim run is kept short by presetting the coupling capacitors to their converged charge and reading D three times a trial, and the held threshold takes 13 probes of 2 ns.

## Trim procedure as simulated

The trim bench follows the production procedure at 27 C and 1.2 V: the input is forced to the slice's ideal threshold plus half a nominal step (4 mV), and the code is set from the MSB, keeping a bit when D reads 1 in two of three reads. The code is then held at the corner's supply and temperature in the same ngspice session, so that the mismatch sample is the same. There the threshold is found by probes that start at the ideal level, widen in doubling steps from 1 mV until D has read both values, and then halve the bracket (eight probes), and again at the neighbouring code toward the ideal level (five probes). The bench prints the error at the held code, the step, the pre-trim offset (the error less (code - 7.5) steps) and the gap to the best of the 16 codes, all in mV.

## Layout of the repository

| Folder | Contents |
|---|---|
| sch/ | xschem schematics and symbols of the leaf cells and the slice |
| spice/ | the macro, written by its generator |
| benches/ | ngspice decks, one per bench, and the Python commands of trim, swingloop, trimref, the regen fit and the worst delay |
| visorq/ | measurement code: threshold extraction, trim search and figures, loop gain, exponential fit, worst delay, and the ngspice runner and wrdata reader that the command benches share |
| tests/ | unit tests of visorq |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes (every failure met, with the latch probe and the ladder loading), subtractor analysis |
