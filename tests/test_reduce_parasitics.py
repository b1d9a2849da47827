import sys
import tempfile
import unittest
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
import reduce_parasitics  # noqa: E402

NETLIST = """\
* cell, extracted by Magic
.subckt cell inp op1 on1 vbn vdda vssa
X0 op1 inp tail vssa sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X1 on1 inp tail vssa sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X2 vdda op1 vssa sky130_fd_pr__res_high_po_0p35 l=10
X3 vdda on1 vssa sky130_fd_pr__res_high_po_0p35 l=10
X4 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
Cw0 op1 on1 0.2f
Cw1 on1 op1 0.1f
Cw2 inp tail 2e-15
Cw3 inp tail 1e-15
Cw4 inp op1 0.05f
Cw5 tail inp 0.4f
Cw6 op1 vbn 3f
Cw7 op1 vssa 5f
Cw8 vdda inp 1f
.ends cell
"""


def totals(kept, grounded):
    per_net = defaultdict(float)
    for (a, b), farads in kept.items():
        per_net[a] += farads
        per_net[b] += farads
    for net, farads in grounded.items():
        per_net[net] += farads
    return per_net


class ReduceTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.source = Path(self.folder.name) / "cell.spice"
        self.target = Path(self.folder.name) / "reduced.spice"
        self.source.write_text(NETLIST)

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, *options):
        return reduce_parasitics.main([str(self.source), str(self.target), *options])

    def reduced(self):
        parts = reduce_parasitics.read(self.source)
        return reduce_parasitics.reduce(parts[1]["capacitors"], "vssa", 1e-15, 0.25e-15)

    def test_known_answer(self):
        kept, grounded = self.reduced()
        self.assertEqual(set(kept), {("inp", "tail"), ("on1", "op1"), ("op1", "vbn")})
        self.assertAlmostEqual(kept[("inp", "tail")], 3.4e-15)
        self.assertAlmostEqual(kept[("on1", "op1")], 0.3e-15)
        self.assertAlmostEqual(grounded["op1"], 5e-15 + 0.05e-15)
        self.assertAlmostEqual(grounded["inp"], 1e-15 + 0.05e-15)
        self.assertAlmostEqual(grounded["vdda"], 1e-15)
        self.assertNotIn("tail", grounded)

    def test_total_kept_per_net(self):
        parts = reduce_parasitics.read(self.source)
        before = defaultdict(float)
        for a, b, farads in parts[1]["capacitors"]:
            before[a] += farads
            before[b] += farads
        after = totals(*self.reduced())
        for net in ("inp", "op1", "on1", "tail", "vbn"):
            self.assertAlmostEqual(after[net], before[net], delta=1e-21, msg=net)

    def test_coupling_above_threshold_kept(self):
        kept, _ = reduce_parasitics.reduce([("a", "b", 1.5e-15)], "vssa", 1e-15, 0.1e-15)
        self.assertEqual(kept, {("a", "b"): 1.5e-15})

    def test_coupling_below_threshold_grounded_at_both_ends(self):
        kept, grounded = reduce_parasitics.reduce([("a", "b", 0.5e-15), ("a", "vssa", 2e-15)], "vssa", 1e-15, 0.1e-15)
        self.assertEqual(kept, {})
        self.assertAlmostEqual(grounded["a"], 2.5e-15)
        self.assertAlmostEqual(grounded["b"], 0.5e-15)

    def test_output_written_with_devices_unchanged(self):
        self.assertEqual(self.run_script("--threshold", "1f", "--near", "0.25f"), 0)
        lines = self.target.read_text().splitlines()
        devices = [line for line in NETLIST.splitlines() if line.startswith(("X", ".subckt", ".ends"))]
        self.assertEqual([line for line in lines if line.startswith(("X", ".subckt", ".ends"))], devices)
        capacitors = [line.split() for line in lines if line.startswith("C")]
        self.assertEqual(len(capacitors), 3 + 3)
        self.assertIn(["Cw1", "on1", "op1", "3e-16"], capacitors)

    def test_fingers_grouped(self):
        fingers = [["X0 op1 inp tail vssa sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=8 w=1 l=0.15"],
                   ["X1 tail inp op1 vssa sky130_fd_pr__nfet_01v8 ad=2 pd=8 as=1 ps=4 w=1 l=0.15"],
                   ["X2 vdda op1 vssa sky130_fd_pr__res_high_po_0p35 l=10"]]
        grouped = reduce_parasitics.group_fingers(fingers)
        self.assertEqual(grouped[0], fingers[2])
        self.assertEqual(grouped[1], ["Xg0 op1 inp tail vssa sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=8 w=1 l=0.15 mult=2 m=2"])

    def test_missing_input_fails(self):
        self.source.unlink()
        self.assertNotEqual(self.run_script(), 0)
        self.assertFalse(self.target.exists())

    def test_garbled_capacitor_fails(self):
        self.source.write_text(NETLIST.replace("Cw2 inp tail 2e-15", "Cw2 inp tail 2x-15"))
        self.assertNotEqual(self.run_script(), 0)

    def test_netlist_without_capacitors_fails(self):
        self.source.write_text("".join(line + "\n" for line in NETLIST.splitlines() if not line.startswith("C")))
        self.assertNotEqual(self.run_script(), 0)

    def test_truncated_netlist_fails(self):
        self.source.write_text(NETLIST.replace(".ends cell\n", ""))
        self.assertNotEqual(self.run_script(), 0)

    def test_stale_output_removed_on_failure(self):
        self.target.write_text("old")
        self.source.write_text("* nothing here\n")
        self.assertNotEqual(self.run_script(), 0)
        self.assertFalse(self.target.exists())


if __name__ == "__main__":
    unittest.main()
