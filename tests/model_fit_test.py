"""Known answers and bad inputs for the model bench's fit (python3 tests/model_fit_test.py)."""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import fit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

# Known part: every figure is typed here, not taken from a run
VBG = [1.2490, 2.0e-6, -5.7e-7, 4.9e-10]
RES_TC = [4.8e-4, 1.2e-6]
R3 = 105.4e3
EARLY_V = 35.7
EARLY_TC1 = 3.0e-3
SUPPLY_GAIN = 5.5e-4


def vbg(dt):
    return VBG[0] + VBG[1] * dt + VBG[2] * dt ** 2 + VBG[3] * dt ** 3


def unit(dt):
    return 1.0 + RES_TC[0] * dt + RES_TC[1] * dt ** 2


def output(dt, vdd, drop):
    """vref and the output current of the known part with the string stand-in at drop."""
    current = vbg(dt) / (fit.R2_PER_R3 * R3 * unit(dt)) * (1.0 + SUPPLY_GAIN * (vdd - 1.8))
    r3 = R3 * unit(dt)
    early = EARLY_V * (1.0 + EARLY_TC1 * dt)
    # vref = drop + I (1 - (vref - 0.6)/early) r3, solved for vref
    vref = (drop + current * r3 * (1.0 + 0.6 / early)) / (1.0 + current * r3 / early)
    return vref, current * (1.0 - (vref - 0.6) / early)


def core_tables(vdd=1.62):
    temps = np.arange(-40.0, 125.1, 16.5)
    sweeps = {shift: np.array([[t, *output(t - 27.0, vdd, fit.STRING_DROP + shift)] for t in temps])
              for shift in (-0.04, 0.0, 0.04)}
    supply = np.array([[v, *output(-67.0, v, fit.STRING_DROP)] for v in (1.62, 1.8, 1.98)])
    return sweeps, supply


class CoreFit(unittest.TestCase):

    def test_known_part(self):
        params = fit.fit_core(*core_tables(), 1.62, -40.0)
        self.assertAlmostEqual(params["VBG"], VBG[0], delta=1e-5)
        self.assertAlmostEqual(params["VBG_TC1"], VBG[1], delta=1e-8)
        self.assertAlmostEqual(params["RES_TC1"], RES_TC[0], delta=1e-8)
        self.assertAlmostEqual(params["R3"], R3, delta=0.01)
        self.assertAlmostEqual(params["R2"], fit.R2_PER_R3 * R3, delta=0.05)
        self.assertAlmostEqual(params["EARLY_V"], EARLY_V, delta=0.05)
        self.assertAlmostEqual(params["EARLY_TC1"], EARLY_TC1, delta=3e-5)
        self.assertAlmostEqual(params["SUPPLY_GAIN"], SUPPLY_GAIN, delta=1e-6)

    def test_signs(self):
        params = fit.fit_core(*core_tables(), 1.62, -40.0)
        self.assertGreater(params["EARLY_V"], 0)
        self.assertGreater(params["SUPPLY_GAIN"], 0)
        self.assertLess(params["VBG_TC2"], 0)

    def test_flat_drain_fails(self):
        sweeps, supply = core_tables()
        for shift in (-0.04, 0.04):
            sweeps[shift][:, 2] = sweeps[0.0][:, 2]
        with self.assertRaises(fit.FitError):
            fit.fit_core(sweeps, supply, 1.62, -40.0)

    def test_missing_shift_fails(self):
        sweeps, supply = core_tables()
        del sweeps[0.04]
        with self.assertRaises(fit.FitError):
            fit.fit_core(sweeps, supply, 1.62, -40.0)


class StringFit(unittest.TestCase):
    temps = [-40.0, 27.0, 125.0]

    def table(self):
        rows = []
        for t in self.temps:
            dt = t - 27.0
            for code in range(32):
                ohms = 2400.0 * (1 + 5.0e-4 * dt) + code * 479.0 * (1 + 4.8e-4 * dt + 1.0e-6 * dt * dt)
                rows.append([code, 5.3e-6 * ohms])
        return np.array(rows)

    def test_known_string(self):
        params = fit.fit_string(self.table(), self.temps, 5.3e-6)
        self.assertAlmostEqual(params["RTRIM0"], 2400.0, delta=1e-3)
        self.assertAlmostEqual(params["RTRIM0_TC1"], 5.0e-4, delta=1e-9)
        self.assertAlmostEqual(params["RLSB"], 479.0, delta=1e-4)
        self.assertAlmostEqual(params["RLSB_TC2"], 1.0e-6, delta=1e-10)

    def test_missing_code_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_string(self.table()[:-1], self.temps, 5.3e-6)

    def test_codes_out_of_order_fail(self):
        table = self.table()
        table[[3, 4]] = table[[4, 3]]
        with self.assertRaises(fit.FitError):
            fit.fit_string(table, self.temps, 5.3e-6)


class WakeFit(unittest.TestCase):

    def waveform(self, delay=800.0, tau=300.0, final=0.6):
        time_ns = np.arange(0.0, 16000.0, 10.0)
        since = time_ns - 2000.0 - delay
        vref = np.where(since > 0, final * (1 - np.exp(-np.clip(since, 0, None) / tau)), 0.0)
        return np.column_stack([1e-9 * time_ns, vref])

    def test_known_wake(self):
        figures = fit.wake_figures(self.waveform(), 2000.0)
        self.assertAlmostEqual(figures["settle_ns"], 800.0 + 300.0 * math.log(600.0), delta=10.0)
        params = fit.fit_wake(figures)
        self.assertAlmostEqual(params["WAKE_DELAY_NS"], 800.0, delta=15.0)
        self.assertAlmostEqual(params["SETTLE_TAU_NS"], 300.0, delta=5.0)
        self.assertLess(params["OVERSHOOT"], 1e-6)

    def test_no_settling_fails(self):
        with self.assertRaises(fit.FitError):
            fit.wake_figures(self.waveform(tau=3000.0), 2000.0)

    def test_dead_reference_fails(self):
        with self.assertRaises(fit.FitError):
            fit.wake_figures(self.waveform(final=0.05), 2000.0)


class HoldFit(unittest.TestCase):

    # Known cell: a step of -0.12 mV at 27 C moving 1 uV/C, and 0.5 mV/s at 27 C doubling every 9 C
    @staticmethod
    def table(rates=None):
        celsius = np.array([-40.0, 27.0, 85.0, 125.0])
        step = -0.12e-3 + 1e-6 * (celsius - 27.0)
        droop = 0.5e-3 * 2.0 ** ((celsius - 27.0) / 9.0) if rates is None else np.array(rates)
        return np.column_stack([celsius, step, droop])

    def test_known_cell(self):
        params = fit.fit_hold(self.table(), 125.0)
        self.assertAlmostEqual(params["HOLD_STEP_V"], -0.12e-3 + 98e-6, delta=1e-9)
        self.assertAlmostEqual(params["DROOP_27"], 0.5e-3, delta=1e-6)
        self.assertAlmostEqual(params["DROOP_DOUBLING_C"], 9.0, delta=0.01)

    def test_cold_point_below_floor_is_left_out(self):
        rates = [1e-6, 0.5e-3, 0.5e-3 * 2.0 ** (58.0 / 9.0), 0.5e-3 * 2.0 ** (98.0 / 9.0)]
        self.assertAlmostEqual(fit.fit_hold(self.table(rates), 27.0)["DROOP_DOUBLING_C"], 9.0, delta=0.01)

    def test_falling_droop_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_hold(self.table([0.4, 0.2, 0.1, 0.05]), 27.0)

    def test_rising_held_node_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_hold(self.table([0.001, 0.002, -0.004, 0.008]), 27.0)

    def test_one_measurable_point_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_hold(self.table([0.0, 0.0, 0.0, 0.01]), 27.0)


class Inputs(unittest.TestCase):

    def test_missing_file(self):
        with self.assertRaises(fit.FitError):
            fit.read_table(os.path.join(tempfile.gettempdir(), "no_such_model_run.dat"), 2)

    def test_garbled_line(self):
        with self.assertRaises(fit.FitError):
            fit.read_table(os.path.join(CASES, "model_garbled.dat"), 2)

    def test_short_line(self):
        with self.assertRaises(fit.FitError):
            fit.read_table(os.path.join(CASES, "model_garbled.dat"), 1)


if __name__ == "__main__":
    unittest.main()
