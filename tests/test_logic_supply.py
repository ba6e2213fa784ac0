# ============================================================================
# test_logic_supply.py   known answers and bad input for logic_supply.py
# ============================================================================

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

import numpy as np

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic_supply                             # noqa: E402
from logic_supply import SupplyError            # noqa: E402

PERIOD   = 100e-9
VDDD     = 1.2
STEP     = 10e-12
LEAKAGE  = 2e-9

# charge of one clock's rising and falling edges in each phase, in C
CHARGES = {
    "synchroniser": 700e-15,
    "reset":        800e-15,
    "latency":      900e-15,
    "count":        850e-15,
    "finish":       1250e-15,
    "valid":        820e-15,
}

DECK_OUTPUT = """\
code_fast = 151
code_fine = 601
reset_clocks_fast = 17.01
reset_clocks_fine = 17.02
ramp_clocks_fast = 154.005
ramp_clocks_fine = 603.99
supply_analog_fast_ua = 15.29
supply_analog_fine_ua = 14.23
clock_period_ns = 100
"""


# ----------------------------------------------------------------------------
# Synthetic waveform of the short run
# ----------------------------------------------------------------------------

# a triangle of the given area from start, 0.4 ns wide, on the grid
def add_pulse(time_s, current_a, start_s, charge_c):
    width = 0.4e-9
    peak = 2 * charge_c / width
    current_a += np.interp(time_s, [start_s, start_s + width / 2, start_s + width], [0, peak, 0], left=0, right=0)


def synthetic_waveform(charges=CHARGES, leakage=LEAKAGE, code=None, valid_edge=True):
    first, edges = logic_supply.first_edges()
    stop = logic_supply.edge_time(edges - 1, PERIOD) + 0.75 * PERIOD
    time_s = np.arange(0, stop + STEP / 2, STEP)
    current_a = np.full_like(time_s, leakage)

    # three fifths of a clock's charge at its rising edge, the rest at the falling
    for index, phase in enumerate(logic_supply.edge_phases()):
        rise = logic_supply.edge_time(index, PERIOD)
        add_pulse(time_s, current_a, rise + 0.2e-9, 0.6 * charges[phase])
        add_pulse(time_s, current_a, rise + PERIOD / 2 + 0.2e-9, 0.4 * charges[phase])

    delay   = 2e-9
    release = logic_supply.edge_time(first["latency"] - 1, PERIOD) + delay
    finish  = logic_supply.edge_time(first["finish"], PERIOD) + delay
    drop    = logic_supply.edge_time(first["valid"], PERIOD) + delay
    code    = logic_supply.count_clocks() if code is None else code

    waveform = {
        "time":           time_s,
        "i(vmeter_vddd)": current_a,
        "v(ramp_rst)":    np.where(time_s < release, VDDD, 0.0),
        "v(valid)":       np.where((time_s > finish) & ((time_s < drop) | (not valid_edge)), VDDD, 0.0),
    }
    for bit in range(10):
        level = VDDD if (code >> bit) & 1 else 0.0
        waveform[f"v(code{bit})"] = np.where(time_s > finish, level, 0.0)
    return waveform


def write_waveform(path, waveform):
    names = list(waveform)
    rows = np.column_stack([waveform[name] for name in names])
    with open(path, "w") as output:
        output.write(" ".join(names) + "\n")
        np.savetxt(output, rows, fmt="%.10e")


def window_charge(phase):
    return CHARGES[phase] + LEAKAGE * PERIOD


# ----------------------------------------------------------------------------
# Charge per clock
# ----------------------------------------------------------------------------

class ChargeTest(unittest.TestCase):

    def setUp(self):
        self.waveform = synthetic_waveform()

    def charges(self, current=None):
        current = self.waveform["i(vmeter_vddd)"] if current is None else current
        return logic_supply.phase_charges(self.waveform["time"], current, PERIOD)

    def test_known_charge_per_clock(self):
        charges = self.charges()
        for phase in logic_supply.MEASURED:
            self.assertAlmostEqual(charges[phase] / window_charge(phase), 1.0, places=9, msg=phase)

    def test_synchroniser_clocks_are_left_out(self):
        self.assertNotIn("synchroniser", self.charges())

    def test_window_charge_of_a_steady_current(self):
        time_s = np.linspace(0, 1e-6, 1001)
        charge = logic_supply.window_charge(time_s, np.full_like(time_s, 3e-6), 0.1234e-6, 0.3234e-6)
        self.assertAlmostEqual(charge / 6e-13, 1.0, places=12)

    def test_window_outside_the_waveform_fails(self):
        time_s = np.linspace(0, 1e-6, 11)
        with self.assertRaises(SupplyError):
            logic_supply.window_charge(time_s, np.ones_like(time_s), 0.9e-6, 1.1e-6)

    def test_swapped_sign_fails(self):
        with self.assertRaises(SupplyError):
            self.charges(-self.waveform["i(vmeter_vddd)"])

    def test_doubled_current_doubles_the_charge(self):
        doubled = self.charges(2 * self.waveform["i(vmeter_vddd)"])
        for phase, charge in self.charges().items():
            self.assertAlmostEqual(doubled[phase] / charge, 2.0, places=9)


# ----------------------------------------------------------------------------
# Charge carried to the deck's conversions
# ----------------------------------------------------------------------------

class FigureTest(unittest.TestCase):

    def setUp(self):
        self.period, self.conversions = logic_supply.deck_conversions(DECK_OUTPUT)
        self.charges = {phase: window_charge(phase) for phase in logic_supply.MEASURED}

    def figures(self, charges=None):
        return logic_supply.figures(charges or self.charges, self.conversions, self.period)

    def expected_logic_ua(self, code, charges=None):
        charges = charges or self.charges
        charge = 2 * charges["latency"] + code * charges["count"] + charges["finish"]
        return charge / ((code + 3) * PERIOD) * 1e6

    def test_deck_clocks(self):
        self.assertAlmostEqual(self.period, PERIOD, places=15)
        fast = self.conversions["fast"]
        self.assertEqual(fast["clocks"], {"reset": 17, "latency": 2, "count": 151, "finish": 1, "valid": 1})
        self.assertEqual(fast["ramp"], 154)
        self.assertEqual(fast["analog_ua"], 15.29)

    def test_known_logic_current(self):
        result = self.figures()
        # 2 x 900.2 + 151 x 850.2 + 1250.2 fC over 154 clocks of 100 ns
        self.assertAlmostEqual(result["supply_logic_fast_ua"], 8.5344675, places=6)
        self.assertAlmostEqual(result["supply_logic_fast_ua"], self.expected_logic_ua(151), places=9)
        self.assertAlmostEqual(result["supply_logic_fine_ua"], self.expected_logic_ua(601), places=9)

    def test_supply_is_the_larger_whole_conversion(self):
        result = self.figures()
        fast = 15.29 + self.expected_logic_ua(151)
        fine = 14.23 + self.expected_logic_ua(601)
        self.assertAlmostEqual(result["supply_fast_ua"], fast, places=9)
        self.assertAlmostEqual(result["supply_fine_ua"], fine, places=9)
        self.assertAlmostEqual(result["supply_ua"], max(fast, fine), places=9)
        self.assertAlmostEqual(result["supply_logic_ua"], max(self.expected_logic_ua(151),
                                                              self.expected_logic_ua(601)), places=9)

    def test_counts_and_edges_of_the_ramp_are_both_weighted(self):
        base = self.figures()["supply_logic_fast_ua"]
        finish = dict(self.charges, finish=self.charges["finish"] + 154e-15)
        count = dict(self.charges, count=self.charges["count"] + 154e-15)
        # 154 fC more in one clock of 154 is 10 nA; in 151 clocks of 154, 1510 nA
        self.assertAlmostEqual(self.figures(finish)["supply_logic_fast_ua"] - base, 0.01, places=9)
        self.assertAlmostEqual(self.figures(count)["supply_logic_fast_ua"] - base, 1.51, places=9)

    def test_reset_and_valid_only_in_the_sequence(self):
        base = self.figures()
        changed = self.figures(dict(self.charges, reset=2 * self.charges["reset"],
                                    valid=2 * self.charges["valid"]))
        self.assertEqual(changed["supply_ua"], base["supply_ua"])
        self.assertGreater(changed["supply_logic_sequence_ua"], base["supply_logic_sequence_ua"])

    def test_sequence_current(self):
        charges = self.charges
        charge = (17 * charges["reset"] + 2 * charges["latency"] + 601 * charges["count"]
                  + charges["finish"] + charges["valid"])
        fine = charge / (17 + 2 + 601 + 1 + 1) / PERIOD * 1e6
        charge = (17 * charges["reset"] + 2 * charges["latency"] + 151 * charges["count"]
                  + charges["finish"] + charges["valid"])
        fast = charge / (17 + 2 + 151 + 1 + 1) / PERIOD * 1e6
        self.assertAlmostEqual(self.figures()["supply_logic_sequence_ua"], max(fast, fine), places=9)

    def test_charges_printed_in_femtocoulomb(self):
        self.assertAlmostEqual(self.figures()["logic_charge_count_fc"], 850.2, places=9)


# ----------------------------------------------------------------------------
# Deck's output
# ----------------------------------------------------------------------------

class DeckOutputTest(unittest.TestCase):

    def fails(self, text, words):
        with self.assertRaises(SupplyError) as caught:
            logic_supply.deck_conversions(text)
        self.assertIn(words, str(caught.exception))

    def test_missing_line_fails(self):
        self.fails(DECK_OUTPUT.replace("code_fine = 601\n", ""), "0 lines of code_fine")

    def test_repeated_line_fails(self):
        self.fails(DECK_OUTPUT + "code_fast = 151\n", "2 lines of code_fast")

    def test_garbled_number_fails(self):
        self.fails(DECK_OUTPUT.replace("ramp_clocks_fast = 154.005", "ramp_clocks_fast = 15x.0"), "not a number")

    def test_nan_fails(self):
        self.fails(DECK_OUTPUT.replace("supply_analog_fine_ua = 14.23", "supply_analog_fine_ua = nan"), "is nan")

    def test_fraction_of_a_clock_fails(self):
        self.fails(DECK_OUTPUT.replace("ramp_clocks_fast = 154.005", "ramp_clocks_fast = 154.5"),
                   "not a whole number")

    def test_ramp_unlike_the_code_fails(self):
        self.fails(DECK_OUTPUT.replace("ramp_clocks_fast = 154.005", "ramp_clocks_fast = 155"), "code + 3")

    def test_phase_without_a_clock_fails(self):
        self.fails(DECK_OUTPUT.replace("reset_clocks_fine = 17.02", "reset_clocks_fine = 0"), "no clock")

    def test_underflow_has_no_count(self):
        text = DECK_OUTPUT.replace("code_fast = 151", "code_fast = 0")
        self.fails(text.replace("ramp_clocks_fast = 154.005", "ramp_clocks_fast = 3"), "no clock")

    def test_bad_clock_period_fails(self):
        self.fails(DECK_OUTPUT.replace("clock_period_ns = 100", "clock_period_ns = -100"), "clock period")

    def test_measure_report_is_not_read(self):
        # ngspice's own report pads the name, as 'code_fast           =  1.51e+02'
        text = DECK_OUTPUT.replace("code_fast = 151\n", "code_fast           =  1.510000e+02\n")
        self.fails(text, "0 lines of code_fast")


# ----------------------------------------------------------------------------
# Short run's waveform and sequence
# ----------------------------------------------------------------------------

class WaveformTest(unittest.TestCase):

    def test_written_waveform_reads_back(self):
        waveform = synthetic_waveform()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "logic_supply.txt"
            write_waveform(path, waveform)
            read = logic_supply.read_waveform(path)
        self.assertEqual(set(read), set(waveform))
        np.testing.assert_allclose(read["i(vmeter_vddd)"], waveform["i(vmeter_vddd)"], rtol=1e-9)

    def test_missing_waveform_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SupplyError):
                logic_supply.read_waveform(Path(folder) / "logic_supply.txt")

    def test_garbled_waveform_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "logic_supply.txt"
            path.write_text("time i(vmeter_vddd)\n" + "0 1\n1e-9 2\n" * 3 + "2e-9 oops\n")
            with self.assertRaises(SupplyError):
                logic_supply.read_waveform(path)

    def test_time_that_does_not_rise_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "logic_supply.txt"
            path.write_text("time i(vmeter_vddd)\n" + "".join(f"{t} 1\n" for t in [0, 1, 2, 3, 4, 5, 6, 7, 8, 8, 9]))
            with self.assertRaises(SupplyError):
                logic_supply.read_waveform(path)

    def test_sequence_of_the_synthetic_run_passes(self):
        logic_supply.check_sequence(synthetic_waveform(), PERIOD, VDDD)

    def test_wrong_code_fails(self):
        with self.assertRaises(SupplyError) as caught:
            logic_supply.check_sequence(synthetic_waveform(code=7), PERIOD, VDDD)
        self.assertIn("code 7", str(caught.exception))

    def test_valid_that_stays_high_fails(self):
        with self.assertRaises(SupplyError) as caught:
            logic_supply.check_sequence(synthetic_waveform(valid_edge=False), PERIOD, VDDD)
        self.assertIn("VALID fell", str(caught.exception))

    def test_ramp_released_late_fails(self):
        waveform = synthetic_waveform()
        first, _ = logic_supply.first_edges()
        late = logic_supply.edge_time(first["latency"], PERIOD) + 2e-9
        waveform["v(ramp_rst)"] = np.where(waveform["time"] < late, VDDD, 0.0)
        with self.assertRaises(SupplyError) as caught:
            logic_supply.check_sequence(waveform, PERIOD, VDDD)
        self.assertIn("RAMP_RST", str(caught.exception))


# ----------------------------------------------------------------------------
# Deck of the short run
# ----------------------------------------------------------------------------

class DeckTest(unittest.TestCase):

    def setUp(self):
        self.times = logic_supply.schedule(PERIOD)
        self.first, self.edges = logic_supply.first_edges()

    def between_edges(self, name, after):
        value = self.times[name]
        self.assertGreater(value, logic_supply.edge_time(after, PERIOD) + 2e-9, name)
        self.assertLess(value, logic_supply.edge_time(after + 1, PERIOD) - 2e-9, name)

    def test_host_edges_fall_between_clock_edges(self):
        self.assertLess(self.times["reset_time"] + 1e-9, logic_supply.edge_time(0, PERIOD))
        self.between_edges("enable_time", 0)
        self.between_edges("range_time", self.first["reset"])
        self.between_edges("compare_time", self.first["finish"] - 3)

    def test_run_ends_after_the_last_window(self):
        last = logic_supply.edge_time(self.edges - 1, PERIOD) + 0.75 * PERIOD
        self.assertAlmostEqual(self.times["stop_time"], last, places=15)

    def test_deck_holds_header_cells_and_schedule(self):
        header = (CASES / "sweep" / "header.spice").read_text()
        deck = logic_supply.build_deck(header, "/kit/cells.spice", "/build/gates.spice", self.times,
                                       logic_supply.TEMPLATE.read_text())
        lines = deck.split("\n")
        self.assertTrue(lines[0].startswith("logic_supply:"))
        self.assertIn('.include "/kit/cells.spice"', lines)
        self.assertIn('.include "/build/gates.spice"', lines)
        self.assertIn(".param period = 1e-07", lines)
        self.assertLess(lines.index(".param vddd=1.2"), lines.index('.include "/build/gates.spice"'))

    def test_header_from_its_file(self):
        header = CASES / "sweep" / "header.spice"
        with tempfile.TemporaryDirectory() as folder:
            text = logic_supply.corner_header(folder, {"SIGNOFF_HEADER": str(header)})
        self.assertEqual(text, header.read_text())

    def test_header_from_the_run_file_when_its_file_is_missing(self):
        header = (CASES / "sweep" / "header.spice").read_text()
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "run.sp").write_text(header + ".include cells.spice\n.subckt x a\n.ends\n")
            environment = {"SIGNOFF_HEADER": str(Path(folder) / "header.spice"),
                           "SIGNOFF_NETLIST": str(Path(folder) / "cells.spice")}
            text = logic_supply.corner_header(folder, environment)
        self.assertEqual(text, header)

    def test_run_file_without_its_cells_fails(self):
        header = (CASES / "sweep" / "header.spice").read_text()
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "run.sp").write_text(header + ".include other.spice\n")
            with self.assertRaises(SupplyError):
                logic_supply.corner_header(folder, {})

    def test_missing_header_and_run_file_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SupplyError):
                logic_supply.corner_header(folder, {"SIGNOFF_HEADER": str(Path(folder) / "header.spice")})

    def test_header_vddd(self):
        header = (CASES / "sweep" / "header.spice").read_text()
        self.assertEqual(logic_supply.header_vddd(header), 1.2)
        with self.assertRaises(SupplyError):
            logic_supply.header_vddd(header.replace(".param vddd=1.2", ""))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

class CommandTest(unittest.TestCase):

    def run_main(self, folder, header=None, seed=""):
        environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_SEED": seed,
                       "SIGNOFF_HEADER": str(header or CASES / "sweep" / "header.spice")}
        output = io.StringIO()
        with mock.patch.dict(os.environ, environment), redirect_stderr(io.StringIO()), redirect_stdout(output):
            status = logic_supply.main()
        return status, output.getvalue()

    def test_missing_run_log_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            status, output = self.run_main(folder)
        self.assertNotEqual(status, 0)
        self.assertNotIn("supply_ua", output)

    def test_mismatch_sample_prints_no_supply(self):
        def no_run(folder, deck):
            raise AssertionError("a sample ran the gate netlist")

        with tempfile.TemporaryDirectory() as folder, \
             mock.patch.object(logic_supply, "run_ngspice", no_run):
            status, output = self.run_main(folder, seed="3")
        self.assertEqual(status, 0)
        self.assertEqual(output, "")

    def test_missing_gate_netlist_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "run.log").write_text(DECK_OUTPUT)
            with mock.patch.object(logic_supply, "GATES", Path(folder) / "none.spice"):
                status, output = self.run_main(folder)
        self.assertNotEqual(status, 0)
        self.assertNotIn("supply_ua", output)

    def test_failed_ngspice_run_exits_non_zero(self):
        def failed_run(folder, deck):
            raise logic_supply.RunError("ngspice exit status 1")

        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "run.log").write_text(DECK_OUTPUT)
            gates = Path(folder) / "gates.spice"
            gates.write_text("* gates\n")
            with mock.patch.object(logic_supply, "GATES", gates), \
                 mock.patch.object(logic_supply, "run_ngspice", failed_run):
                status, output = self.run_main(folder)
        self.assertNotEqual(status, 0)
        self.assertNotIn("supply_ua", output)

    def test_whole_post_on_a_synthetic_run(self):
        def synthetic_run(folder, deck):
            Path(folder).mkdir(parents=True, exist_ok=True)
            write_waveform(Path(folder) / logic_supply.WAVEFORM, synthetic_waveform())
            return ""

        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "run.log").write_text(DECK_OUTPUT)
            gates = Path(folder) / "gates.spice"
            gates.write_text("* gates\n")
            with mock.patch.object(logic_supply, "GATES", gates), \
                 mock.patch.object(logic_supply, "run_ngspice", synthetic_run):
                status, output = self.run_main(folder)
        self.assertEqual(status, 0)
        figures = dict(line.split(" = ") for line in output.strip().split("\n"))
        self.assertAlmostEqual(float(figures["supply_logic_fast_ua"]), 8.534, places=3)
        self.assertAlmostEqual(float(figures["supply_ua"]), 15.29 + 8.534, places=2)


if __name__ == "__main__":
    unittest.main()
