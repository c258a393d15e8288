# visor-quant

visor-quant is a production-trimmed 4-bit flash quantizer hard macro for the loop of a 1 GHz continuous-time delta-sigma ADC, on IHP SG13G2 with sg13_lv devices, for 1.08 to 1.32 V and -40 to 105 C. Full scale is 1.2 V peak-to-peak differential (LSB 75 mV), and the fifteen comparator slices drive a thermometer code into the loop DAC. Each slice subtracts its ladder tap from the input on a coupling capacitor that a bucket capacitor refreshes at 250 MHz, then amplifies, latches and converts to CMOS.

```
 VINP VINM ----> subtractor (Cc, Cb, PH1/PH2) -> preamp -> CML latch -> C2C -> D[i]
 VREFP/VREFN -> two interleaved rppd ladders       ^ trim DAC (TRIM[i])
 vq_bias: constant-gm reference, trim reference, replica swing loop, VCMX
 vq_clkgen: CLK -> latch clocks, reset, C2C clock; PH1/PH2 buffers
```

The design is at its first cut. Two leaf cells exist as xschem schematics: the CML latch (`sch/vq_latch.sch`) and one side of the subtractor (`sch/vq_subtractor.sch`). The rest of the slice, the bias and clock blocks, the whole flash, the model, the trim logic and the layout are not built yet, and every row of the specification stands open in `signoff/pending`.

## Results

| Figure | Value | Limit | Source |
|---|---|---|---|
| Latch regeneration time constant | 62 ps (tt, -40 C), 82 ps (tt, 105 C) | 45 ps | schematic, `signoff sim signoff/visor_quant.toml regen --corner tt` |
| Subtractor alpha | 0.977 (tt), 0.979 (slow), 0.975 (fast) | 0.98 in the plan | schematic, subtractor bench at each corner |
| Subtractor convergence ratio a refresh | 0.773 (tt), 0.832 (slow) | | schematic, subtractor bench |
| Subtractor switch resistance near 0.6 V | 0.90 kohm (tt), 3.8 kohm (slow) | | schematic, subtractor bench |

No row of the specification is met yet. The regeneration time constant misses its limit, and the other rows have no bench yet.

## Using it

A fresh machine needs the chip tools of this workplace (xschem, ngspice, the IHP SG13G2 kit under `$PDK_ROOT`) and the sign-off command `signoff`, which is a tool that the project needs and does not contain. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`.

Main job (builds the netlists and prints the regeneration bench at the typical corner):

    make netlists && signoff sim signoff/visor_quant.toml regen --corner tt

Tests (what CI runs: build from source, `signoff run` on every configuration, the pending list and the wall time):

    bash .ci/run

## Layout of the repository

| Folder | Contents |
|---|---|
| sch/ | xschem schematics and symbols of the leaf cells |
| benches/ | ngspice decks, one per bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, subtractor analysis |
