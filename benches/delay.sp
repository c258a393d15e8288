vq_flash delay: CLK to D at 0.5 LSB after an opposite full-scale hold
.include spice/vq_flash.spice
.include benches/delay.inc

xflash vinp vinm vrefp vrefn clk ph1 ph2
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ 0 0 0 trim_hi
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 vdd vss vq_flash
.end
