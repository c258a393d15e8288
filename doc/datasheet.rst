visor-quant datasheet
=====================

visor-quant is a 4-bit flash quantizer hard macro for the loop of a 1 GHz continuous-time delta-sigma ADC, on IHP SG13G2 with sg13_lv devices. Fifteen comparator slices compare the differential input against the taps of two interleaved rppd ladders and drive a 15-line thermometer code into the loop DAC. Each slice carries a 4-bit current trim DAC, whose codes are searched once by the tester at 27 C and 1.2 V and then held over supply and temperature.

Operating conditions
--------------------

=====================  ==================================================
Supply VDD             1.08 to 1.32 V
Temperature            -40 to 105 C
Clock CLK              1 GHz, 50 % duty, the rising edge samples; driven from at most 50 ohm with 30 ps edges; from one sg13g2_buf_16 the delay at slow fails the 400 ps row
Refresh PH1, PH2       250 MHz, non-overlapping, changing 200 to 400 ps after a rising CLK edge
Input VINP, VINM       1.2 V peak-to-peak differential full scale, common mode 0.60 V; driven from at most 15 ohm a side; through 50 ohm a side the staircase fails at tt
References             VREFP 0.90 V and VREFN 0.30 V from at most 5 ohm
Wake-up                280 ns at tt and fast from the start of the supply ramp, the last 100 ns with PH1 and PH2 running; at slow the bias needs up to 405 ns from VDD at 98 % (start-up row)
=====================  ==================================================

The CLK and input sources are those of the benches behind the figures below: CLK through 50 ohm with 30 ps edges in every bench, the input through 15 ohm a side in the delay bench. The failures through 50 ohm a side and from one sg13g2_buf_16 come from runs outside CI that the project does not carry, and which netlist they used, schematic or extracted slice, is not recorded. The wake-up at tt and fast is the staircase bench's schedule, and the 405 ns is the start-up row, both from the CI run named in the generated tables.

Ports
-----

=============  =========  ============================================================
Port           Direction  Description
=============  =========  ============================================================
VDD, VSS       supply
VINP, VINM     input      about 8 pF each, the fifteen subtractors' switches and plates
VREFP, VREFN   input      ladder ends, about 0.31 mA a string
CLK            input      CMOS, source as in the operating conditions. The pin's wire is the regeneration spine of all fifteen slices: the spine's wire is about 0.32 pF (fifteen 10 fF column segments estimated in vq_flash and 11.2 fF extracted inside each slice, summed from the CI run's netlists), and the gates that it clocks add more
PH1, PH2       input      CMOS refresh phases into vq_clkgen's line drivers
TRIMi_0..3     input      static trim code of slice i, bit 0 first, offset binary; a higher code raises the threshold
D0..D14        output     thermometer code, CMOS, each line loaded by 20 fF; Di is 1 above (i - 7) x 75 mV
=============  =========  ============================================================

Trim procedure
--------------

The tester trims each part once, at 27 C and 1.2 V, with ``vq_trim_search`` (``rtl/vq_trim_search.sv``) clocked at the 250 MHz refresh rate. For each slice in turn the search names the slice on ``force_index``, and the tester forces the input to that slice's ideal threshold plus half a nominal step (4 mV). After 16 refreshes the code is set from the MSB: each trial code is applied, and its bit is kept when D reads 1 in two of three reads. The fifteen codes are then held on ``trim_code`` and written to the TRIM pins. A slice that ends at code 0 or 15 is flagged on ``out_of_range``, since the search cannot end there without its last read asking to go further, and an unknown D flags the slice on ``unknown``. With the half-step force, the held code leaves the threshold at most 4 mV above its ideal level at the trim point, and less than one step less 4 mV below it.

The same search runs in Python in ``visorq/search.py``, and the model uses it to predict each slice's code from its trim-point offset and step.

Figures
-------

The figures below come from ``signoff run signoff/visor_quant.toml`` named in the first line of the generated tables. The slice in every bench is the drawn slice, extracted with its wire capacitance (``make layout``); vq_bias, vq_clkgen and the other slices' ladder segments are simulated from their schematics, which signoff labels as "on the schematic". Slow is ss, 1.08 V, -40 C and fast is ff, 1.32 V, 105 C, with the kit's worst and best passive corners. Trim figures come from the trim bench (slices 0, 7 and 14, 20 mismatch samples each): the offset before trim is the threshold error at the held code less (code - 7.5) steps at the corner, the error after trim is the threshold error at the held code, and the model gap is the distance between the model's predicted post-trim threshold (its own search on the trim-point offset and step, applied with the corner's step) and the transistors' threshold. Runs whose threshold probes never bracketed the threshold print no figures and are counted as missing.

.. include:: datasheet_figures.rst

.. image:: trim_error.png

.. image:: staircase.png

Both plots and the tables are written by ``doc/datasheet.py`` from the run's folder. No delay against overdrive curve is given yet: the delay bench runs only at 0.5 LSB past slices 7 and 14.

Model
-----

``visorq/model.py`` carries each comparator's offset and trim step at the trim point and at the corner, alpha, k and the memory (alpha - k) with the share of it that each refresh removes, and the switch residual. The trim bench measures the first four for every sample, and the sqnr bench takes alpha, k and the memory from the switch deck at its corner. ``visorq/loop.py`` places fifteen such comparators in an ideal second-order error-feedback loop (NTF (1 - z^-1)^2) at an oversampling ratio of 25 and returns the in-band SQNR of a -3 dBFS tone over 2^16 samples. The sqnr bench runs at nominal with no mismatch, so every comparator takes slice 7's figures. In the model's loop an ideal quantizer gives 80.1 dB against the textbook 79.8 dB (``loop_sqnr_db`` on ideal thresholds, as ``tests/test_loop.py`` runs it).
