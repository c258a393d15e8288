Hand-level SPICE above the xschem leaf cells. `vq_flash.spice` (the macro) and `vq_column.spice` (the delay bench's column, doc/delay_column.rst) are written out by `gen_flash.py`; edit the generator and run `python3 spice/gen_flash.py` to change it.
