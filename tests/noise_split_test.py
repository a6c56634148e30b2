"""Known answers and bad inputs for the noise bench's split by group (python3 tests/noise_split_test.py)."""

import math
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise_split  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "noise_split")

# Device totals of the known case in V rms; partials must be ignored
DEVICES = {
    "onoise_total.m.xdut.xamp.x0.msky130_fd_pr__nfet_01v8": 30e-6,
    "onoise_total.m.xdut.xamp.x0.msky130_fd_pr__nfet_01v8.1overf": 29e-6,
    "onoise_total.m.xdut.xamp.x1.msky130_fd_pr__nfet_01v8": 40e-6,
    "onoise_total.m.xdut.xamp.x1.msky130_fd_pr__nfet_01v8.id": 39e-6,
    "onoise_total.m.xdut.xamp.x2.msky130_fd_pr__nfet_01v8_lvt": 12e-6,
    "onoise_total_r.xdut.xamp.x3.x0.rbody": 3e-6,
    "onoise_total_r.xdut.xamp.x3.x0.rbody_thermal": 3e-6,
    "onoise_total_r.xdut.xamp.x4.x0.rbody": 4e-6,
    "onoise_total_r.xdut.xamp.x5.x0.rbody": 5e-6,
    "onoise_total_q.xdut.xcore.x7.qsky130_fd_pr__pnp_05v5_w3p40l3p40": 20e-6,
    "onoise_total_q.xdut.xcore.x7.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ib": 19e-6,
    "onoise_total_r.xdut.xcore.x8.x0.rhead": 21e-6,
    "onoise_total_ren": 1e-6,
    "inoise_total": 1.0,
}

# X0 is the diode with drain and source swapped; x3 and x4 run from z to out, x5 does not
EXPECTED = {"bias_diode": 30, "second_stage": 40, "input_pair": 12, "nulling_resistor": 5,
            "amp_switches": 5, "pnp": 20, "core_resistors": 21, "bench": 1}
TOTAL_UV = math.sqrt(sum(v ** 2 for v in EXPECTED.values()))


def write_raw(path, vectors):
    with open(path, "w") as handle:
        handle.write("Title: known case\nPlotname: Integrated Noise\nFlags: real\n")
        handle.write(f"No. Variables: {len(vectors)}\nNo. Points: 1\nVariables:\n")
        for index, name in enumerate(vectors):
            handle.write(f"\t{index}\tv({name})\tvoltage\n")
        handle.write("Values:\n 0")
        for value in vectors.values():
            handle.write(f"\t{value!r}\n")


class Split(unittest.TestCase):

    def setUp(self):
        self.work = tempfile.mkdtemp()
        for name in ("cells.spice", "run.sp"):
            shutil.copy(os.path.join(CASE, name), self.work)
        self.devices = noise_split.flatten(*noise_split.read_netlist(
            [os.path.join(self.work, n) for n in ("cells.spice", "run.sp")]))

    def tearDown(self):
        shutil.rmtree(self.work)

    def run_split(self, vectors):
        path = os.path.join(self.work, "case.raw")
        write_raw(path, vectors)
        return noise_split.split(noise_split.read_raw(path), *self.devices)

    def known(self, **changes):
        vectors = {"onoise_total": TOTAL_UV * 1e-6, **DEVICES}
        vectors.update(changes)
        return vectors

    def test_known_case(self):
        powers, total = self.run_split(self.known())
        for group, share in EXPECTED.items():
            self.assertAlmostEqual(1e6 * math.sqrt(powers[group]), share, places=6, msg=group)
        self.assertEqual(sum(1 for p in powers.values() if p > 0), len(EXPECTED))
        lines = noise_split.report("track", powers, total)
        self.assertIn("track_bias_diode_uv = 30", lines)
        self.assertIn("track_split_error_pct = 0", lines)

    def test_diode_and_sink_in_both_orders(self):
        swapped = {"onoise_total.m.xdut.xamp.x0.msky130_fd_pr__nfet_01v8": 40e-6,
                   "onoise_total.m.xdut.xamp.x1.msky130_fd_pr__nfet_01v8": 30e-6}
        powers, _ = self.run_split(self.known(**swapped))
        self.assertAlmostEqual(1e6 * math.sqrt(powers["bias_diode"]), 40, places=6)
        self.assertAlmostEqual(1e6 * math.sqrt(powers["second_stage"]), 30, places=6)

    def test_groups_short_of_the_total_fail(self):
        powers, total = self.run_split(self.known(onoise_total=2 * TOTAL_UV * 1e-6))
        with self.assertRaises(noise_split.SplitError):
            noise_split.report("track", powers, total)

    def test_small_difference_passes(self):
        powers, total = self.run_split(self.known(onoise_total=1.005 * TOTAL_UV * 1e-6))
        self.assertTrue(noise_split.report("track", powers, total))

    def test_unknown_device_fails(self):
        with self.assertRaises(noise_split.SplitError):
            self.run_split(self.known(**{"onoise_total.m.xdut.xamp.x99.msky130_fd_pr__nfet_01v8": 1e-6}))

    def test_missing_total_fails(self):
        vectors = self.known()
        del vectors["onoise_total"]
        with self.assertRaises(noise_split.SplitError):
            self.run_split(vectors)

    def test_missing_file_fails(self):
        with self.assertRaises(noise_split.SplitError):
            noise_split.read_raw(os.path.join(self.work, "absent.raw"))

    def test_garbled_file_fails(self):
        path = os.path.join(self.work, "garbled.raw")
        write_raw(path, self.known())
        with open(path) as handle:
            text = handle.read()
        for broken in (text.replace("Values:", "Values"), text.replace("3e-06", "3e-O6"),
                       text[: len(text) // 2]):
            with open(path, "w") as handle:
                handle.write(broken)
            with self.assertRaises(noise_split.SplitError):
                noise_split.read_raw(path)


if __name__ == "__main__":
    unittest.main()
