import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from power_split import split_cells, split_deck  # noqa: E402

CELLS = """.subckt vq_latch INP INM OUTP OUTM VDD VSS
XRLP VDD OUTP VSS rppd w=0.5u l=6.6u m=1 b=0
XMR OUTP RSTB OUTM VDD sg13_lv_pmos w=0.5u l=0.13u
* VDD in a comment stays
.ends
.subckt vq_ladder FAR TAP VSS
XRSEG FAR TAP VSS rppd w=4u l=2.0u m=1 b=0
.ends
.subckt vq_slice VINP D VDD VSS
XLAT VINP VINP D D VDD VSS vq_latch
.ends
"""

DECK = """* staircase
.control
tran 1p 1n
.endc
.end
"""


class PowerSplitTest(unittest.TestCase):
    def test_vdd_moves_inside_a_classed_cell_only(self):
        lines = split_cells(CELLS).splitlines()
        self.assertIn("XRLP vdd_latch OUTP VSS rppd w=0.5u l=6.6u m=1 b=0", lines)
        self.assertIn("XMR OUTP RSTB OUTM vdd_latch sg13_lv_pmos w=0.5u l=0.13u", lines)
        self.assertIn("* VDD in a comment stays", lines)
        self.assertIn(".subckt vq_latch INP INM OUTP OUTM VDD VSS", lines)
        self.assertIn("XLAT VINP VINP D D VDD VSS vq_latch", lines)

    def test_no_vdd_net_left_in_a_classed_cell(self):
        text = split_cells(CELLS)
        latch = text.split(".subckt vq_latch")[1].split(".ends")[0]
        body = [line for line in latch.splitlines()[1:] if not line.startswith("*")]
        self.assertFalse(any(" VDD" in line for line in body))

    def test_every_class_gets_an_ammeter_and_a_measure(self):
        deck = split_deck(DECK)
        for name in ("latch", "bias", "phase_drivers", "local_clock"):
            self.assertIn(f"vam_{name} vdd vdd_{name} 0", deck)
            self.assertIn(f'echo "split_mw {name} = $&p_{name}"', deck)
        self.assertLess(deck.index("vam_latch"), deck.index(".control"))
        self.assertLess(deck.index("split_mw latch"), deck.index(".endc"))


if __name__ == "__main__":
    unittest.main()
