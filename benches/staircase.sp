vq_flash staircase: wake-up from a supply ramp, sixteen input steps, full-scale toggling
* The input rests at mid-scale while the macro wakes.
.param vstart=0
.include benches/staircase.inc
.end
