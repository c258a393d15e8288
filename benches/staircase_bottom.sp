vq_flash staircase after a wake-up with the input held at code 0
* The input rests at the bottom code while the macro wakes, which loads the
* ladder taps hardest (see the design notes).
.param vstart=-562.5m
.include benches/staircase.inc
.end
