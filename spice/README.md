Hand-level SPICE above the xschem leaf cells. `vq_flash.spice` is written out by `gen_flash.py`; edit the generator and run `python3 spice/gen_flash.py` to change it.
