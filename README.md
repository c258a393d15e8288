# visor-quant

visor-quant is a production-trimmed 4-bit flash quantizer hard macro for the loop of a 1 GHz continuous-time delta-sigma ADC, on IHP SG13G2 with sg13_lv devices, for 1.08 to 1.32 V and -40 to 105 C. Full scale is 1.2 V peak-to-peak differential (LSB 75 mV), and the fifteen comparator slices drive a thermometer code into the loop DAC. Each slice subtracts its ladder tap from the input on a coupling capacitor that a bucket capacitor refreshes at 250 MHz, then amplifies, latches and converts to CMOS.

```
 VINP VINM ----> subtractor (Cc, Cb, PH1/PH2) -> preamp -> CML latch -> C2C -> D[i]
 VREFP/VREFN -> two interleaved rppd ladders       ^ trim DAC (TRIM[i])
 vq_bias: constant-gm reference, trim reference, replica swing loop, VCMX
 vq_clkgen: CLK -> spines; vq_clklocal in each slice: latch clocks, reset, C2C clock
```

The whole flash exists as a first cut on transistors. Every leaf cell is an xschem schematic in `sch/`, the slice (`vq_slice`) is an xschem schematic of those cells, and the macro (`spice/vq_flash.spice`) is SPICE written by `spice/gen_flash.py`, with estimated wire loads on the input, clock and bias lines. It resolves the staircase at the typical and fast corners. The slow corner, the power row, the trim search, the model and the layout are not done yet, and every open item stands in `signoff/pending`.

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

Every figure is from the schematic (no layout exists yet), at the typical corner (tt, 1.2 V, 27 C) unless a corner is named. Slow is ss, 1.08 V, -40 C and fast is ff, 1.32 V, 105 C, with the kit's worst and best resistor and capacitor corners.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Staircase, steps resolved with no bubble | 16 of 16 (tt), 16 (fast), 7 (slow) | 16 | `signoff sim signoff/visor_quant.toml staircase --corner tt` (and slow, fast) |
| Staircase after a wake-up at code 0 | 8 of 16 | 16 | `signoff sim signoff/visor_quant.toml staircase_bottom --corner tt` |
| Macro power, input toggling between the extreme codes | 9.98 mW (tt), 6.93 mW (slow), 13.8 mW (fast) | 9 mW at tt | staircase runs above |
| Latch regeneration time constant, -40 C / 105 C | 32.2 / 39.8 ps (tt), 44.3 / 44.9 ps (slow), 30.1 / 37.1 ps (fast); at slow, -40 C the latch starts 33 mV apart, so that fit runs from 66 mV, outside the small-signal range | 45 ps | `signoff sim signoff/visor_quant.toml regen --corner tt` (and slow, fast) |
| Latch output node with the converter, each side | 16.3 fF, of which the converter 2.3 fF; gm - 1/R 454 uS | 16 fF in the plan | `signoff sim signoff/visor_quant.toml latchcap --corner tt` |
| Subtractor alpha on the slice, P and M sides | 0.9755, 0.9760 | 0.98 in the plan | `signoff sim signoff/visor_quant.toml alpha --corner tt` |
| Settled X error, difference of the two sides | -3.1 mV | | same run |
| Bias settling after a 20 ns ramp, within 2 % | 129 ns (tt), 174 ns (slow), 107 ns (fast) | | `signoff sim signoff/visor_quant.toml bias --corner tt` (and slow, fast) |
| Replica swing at full tail current | 699 mV (tt), 687 mV (slow), 714 mV (fast) | 700 mV design | same runs |
| Preamplifier gain, input capacitance, settling of a 2 LSB step to 1 % | 1.19, 5.2 fF, 424 ps (bench bias lines from ideal currents, input common mode 0.65 V) | | `signoff sim signoff/visor_quant.toml preamp --corner tt` |
| Trim step and range with 0.82 uA units | 7.96 mV, +-60.4 mV | 50 mV range at slow (not measured there yet) | same run |
| CLK to D, 5 mV at the latch input | 525 ps (tt), 730 ps (slow) | 400 ps (worst corner) | `signoff sim signoff/visor_quant.toml clkgen --corner tt` (and slow) |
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

Tests (what CI runs: build from source, `signoff run` on every configuration, the pending list and the wall time):

    bash .ci/run

The staircase bench ramps VDD in 20 ns with no initial conditions and the input at mid-scale, holds CLK and the refresh phases low while the bias wakes, starts the refresh phases at 180 ns and CLK at 260 ns, and steps the input through the sixteen code centres from 280 ns, 4 ns each, after a 5 ns move to code 0. The wake-up time of the macro is therefore stated as 280 ns from the start of the supply ramp, of which the last 100 ns must carry the refresh phases so that every coupling capacitor converges (25 refreshes).

## Layout of the repository

| Folder | Contents |
|---|---|
| sch/ | xschem schematics and symbols of the leaf cells and the slice |
| spice/ | the macro, written by its generator |
| benches/ | ngspice decks, one per bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes (every failure met, with the latch probe and the ladder loading), subtractor analysis |
