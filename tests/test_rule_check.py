# ============================================================================
# test_rule_check.py   drawn cases and bad input for layout/rule_check.py
# ============================================================================

import json
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import gdstk

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rule_check.py"
sys.path.insert(0, str(ROOT / "layout"))

import rule_check                               # noqa: E402

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
IND       = (27, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
METAL4    = (50, 0)
TOPMETAL2 = (134, 0)

# LU.b distance and its tolerance (bisection step and polygon circle)
TOLERANCE_UM = 0.004


# ============================================================================
# Drawing and running
# ============================================================================

class LayoutCase(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def draw(self, shapes, name="case.gds", top="TOP"):
        library = gdstk.Library()
        cell = library.new_cell(top)
        for layer, x0, y0, x1, y1 in shapes:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        path = self.folder / name
        library.write_gds(path)
        return path

    def run_script(self, path, *options):
        result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                                capture_output=True, text=True, cwd=self.folder)
        figures = {}
        for line in result.stdout.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return result, figures

    def figures(self, shapes, *options):
        result, figures = self.run_script(self.draw(shapes), *options)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures

    def assert_fails(self, path, *options):
        result, figures = self.run_script(path, *options)
        self.assertNotEqual(result.returncode, 0)
        self.assertTrue(result.stderr.strip())
        self.assertEqual(figures, {})


def tie(x0, y0, x1, y1):
    # P+ Activ with a contact in its middle
    middle_x = (x0 + x1) / 2
    middle_y = (y0 + y1) / 2
    return [(ACTIV, x0, y0, x1, y1),
            (PSD,   x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2),
            (CONT,  middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)]


def n_plus(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1)]


# ============================================================================
# LU.b
# ============================================================================

class LatchUpTest(LayoutCase):

    def lu_b(self, shapes):
        return self.figures(shapes, "--rule", "lu_b")

    def test_n_plus_19_um_from_tie_passes(self):
        figures = self.lu_b(tie(0, 0, 1, 1) + n_plus(18, 0, 20, 1))
        self.assertEqual(figures["lu_b_n_plus_regions"], 1)
        self.assertEqual(figures["lu_b_substrate_ties"], 1)
        self.assertEqual(figures["lu_b_violations"], 0)
        self.assertEqual(figures["lu_b_worst_excess_um"], 0)

    def test_n_plus_21_um_from_tie_fails_by_1_um(self):
        figures = self.lu_b(tie(0, 0, 1, 1) + n_plus(18, 0, 22, 1))
        self.assertEqual(figures["lu_b_violations"], 1)
        self.assertAlmostEqual(figures["lu_b_worst_excess_um"], 1.0, delta=TOLERANCE_UM)

    def test_distance_is_euclidean(self):
        # far corner 16 um right of and 16 um above the tie's corner
        figures = self.lu_b(tie(0, 0, 1, 1) + n_plus(16, 16, 17, 17))
        self.assertEqual(figures["lu_b_violations"], 1)
        self.assertAlmostEqual(figures["lu_b_worst_excess_um"], 16 * 2 ** 0.5 - 20,
                               delta=TOLERANCE_UM)

    def test_diagonal_inside_reach_passes(self):
        # far corner at 14 um and 14 um, 19.80 um away
        figures = self.lu_b(tie(0, 0, 1, 1) + n_plus(14, 14, 15, 15))
        self.assertEqual(figures["lu_b_violations"], 0)

    def test_worst_of_two_in_either_order(self):
        near = n_plus(18, 0, 22, 1)
        far = n_plus(-24, 0, -20, 1)
        for shapes in (tie(0, 0, 1, 1) + near + far, far + near + tie(0, 0, 1, 1)):
            figures = self.lu_b(shapes)
            self.assertEqual(figures["lu_b_violations"], 2)
            self.assertAlmostEqual(figures["lu_b_worst_excess_um"], 4.0, delta=TOLERANCE_UM)

    def test_n_plus_inside_n_well_is_left_out(self):
        figures = self.lu_b(tie(0, 0, 1, 1) + n_plus(38, 0, 40, 1) + [(NWELL, 37, -1, 41, 2)])
        self.assertEqual(figures["lu_b_n_plus_regions"], 0)
        self.assertEqual(figures["lu_b_violations"], 0)

    def test_p_plus_inside_n_well_is_no_tie(self):
        shapes = tie(0, 0, 1, 1) + [(NWELL, -1, -1, 2, 2)] + n_plus(5, 0, 6, 1)
        result, figures = self.run_script(self.draw(shapes), "--rule", "lu_b")
        self.assertEqual(result.returncode, 0)
        self.assertEqual(figures["lu_b_substrate_ties"], 0)
        self.assertEqual(figures["lu_b_violations"], 1)
        self.assertEqual(figures["lu_b_worst_excess_um"], float("inf"))
        self.assertIn("no substrate tie", result.stderr)

    def test_tie_without_contact_does_not_count(self):
        shapes = [(ACTIV, 0, 0, 1, 1), (PSD, -0.2, -0.2, 1.2, 1.2)] + n_plus(5, 0, 6, 1)
        figures = self.lu_b(shapes + tie(40, 0, 41, 1))
        self.assertEqual(figures["lu_b_substrate_ties"], 1)
        self.assertEqual(figures["lu_b_violations"], 1)
        self.assertAlmostEqual(figures["lu_b_worst_excess_um"], 15.0, delta=TOLERANCE_UM)

    def test_guard_ring_reaches_inwards(self):
        # ring from 0 to 60 um, 1 um wide; N+ centre 29 um from its inner edge
        ring = []
        for x0, y0, x1, y1 in ((0, 0, 60, 1), (0, 59, 60, 60), (0, 1, 1, 59), (59, 1, 60, 59)):
            ring += [(ACTIV, x0, y0, x1, y1), (PSD, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)]
        ring.append((CONT, 0.42, 0.42, 0.58, 0.58))
        figures = self.lu_b(ring + n_plus(29, 29, 31, 31))
        self.assertEqual(figures["lu_b_substrate_ties"], 1)
        self.assertEqual(figures["lu_b_violations"], 1)
        self.assertAlmostEqual(figures["lu_b_worst_excess_um"], 9.0, delta=TOLERANCE_UM)


# ============================================================================
# Wide-metal spacing
# ============================================================================

def wide_line_with_neighbour(layer, width, gap, run, length=5.0, neighbour_width=0.2):
    # wide line along y from 0, neighbour to its right starting at y = 1
    return [(layer, 0, 0, width, length),
            (layer, width + gap, 1, width + gap + neighbour_width, 1 + run)]


class WideSpaceTest(LayoutCase):

    def wide(self, shapes):
        return self.figures(shapes, "--rule", "wide_space")

    def test_metal1_at_021_over_2_um_fails(self):
        figures = self.wide(wide_line_with_neighbour(METAL1, 0.5, 0.21, 2.0))
        self.assertEqual(figures["m1_e_violations"], 1)
        self.assertAlmostEqual(figures["m1_e_worst_shortfall_um"], 0.01, places=6)
        self.assertEqual(figures["wide_space_violations"], 1)
        self.assertAlmostEqual(figures["wide_space_worst_shortfall_um"], 0.01, places=6)

    def test_metal1_at_023_over_2_um_passes(self):
        figures = self.wide(wide_line_with_neighbour(METAL1, 0.5, 0.23, 2.0))
        self.assertEqual(figures["m1_e_violations"], 0)
        self.assertEqual(figures["wide_space_violations"], 0)
        self.assertEqual(figures["wide_space_worst_shortfall_um"], 0)

    def test_metal1_at_021_over_09_um_passes(self):
        figures = self.wide(wide_line_with_neighbour(METAL1, 0.5, 0.21, 0.9))
        self.assertEqual(figures["wide_space_violations"], 0)

    def test_metal1_run_of_exactly_1_um_passes(self):
        figures = self.wide(wide_line_with_neighbour(METAL1, 0.5, 0.21, 1.0))
        self.assertEqual(figures["wide_space_violations"], 0)

    def test_metal1_line_of_exactly_030_um_is_not_wide(self):
        figures = self.wide(wide_line_with_neighbour(METAL1, 0.30, 0.21, 2.0))
        self.assertEqual(figures["wide_space_violations"], 0)
        figures = self.wide(wide_line_with_neighbour(METAL1, 0.31, 0.21, 2.0))
        self.assertEqual(figures["m1_e_violations"], 1)

    def test_metal3_040_wide_fails_and_038_passes(self):
        figures = self.wide(wide_line_with_neighbour(METAL3, 0.40, 0.22, 2.0))
        self.assertEqual(figures["m3_e_violations"], 1)
        self.assertAlmostEqual(figures["m3_e_worst_shortfall_um"], 0.02, places=6)
        figures = self.wide(wide_line_with_neighbour(METAL3, 0.38, 0.22, 2.0))
        self.assertEqual(figures["m3_e_violations"], 0)
        self.assertEqual(figures["wide_space_violations"], 0)

    def test_ten_um_case_at_059_fails_and_061_passes(self):
        for layer, prefix in ((METAL1, "m1"), (METAL4, "m4")):
            shapes = wide_line_with_neighbour(layer, 12.0, 0.59, 15.0, length=20.0,
                                              neighbour_width=0.5)
            figures = self.wide(shapes)
            self.assertEqual(figures[f"{prefix}_f_violations"], 1)
            self.assertEqual(figures[f"{prefix}_e_violations"], 0)
            self.assertAlmostEqual(figures[f"{prefix}_f_worst_shortfall_um"], 0.01, places=6)

            shapes = wide_line_with_neighbour(layer, 12.0, 0.61, 15.0, length=20.0,
                                              neighbour_width=0.5)
            self.assertEqual(self.wide(shapes)["wide_space_violations"], 0)

    def test_ten_um_case_needs_the_run(self):
        shapes = wide_line_with_neighbour(METAL1, 12.0, 0.59, 9.5, length=20.0,
                                          neighbour_width=0.5)
        self.assertEqual(self.wide(shapes)["wide_space_violations"], 0)

    def test_topmetal2_at_49_fails_and_51_passes(self):
        shapes = wide_line_with_neighbour(TOPMETAL2, 6.0, 4.9, 55.0, length=60.0,
                                          neighbour_width=2.5)
        figures = self.wide(shapes)
        self.assertEqual(figures["tm2_br_violations"], 1)
        self.assertAlmostEqual(figures["tm2_br_worst_shortfall_um"], 0.1, places=6)

        shapes = wide_line_with_neighbour(TOPMETAL2, 6.0, 5.1, 55.0, length=60.0,
                                          neighbour_width=2.5)
        self.assertEqual(self.wide(shapes)["tm2_br_violations"], 0)

    def test_topmetal2_under_inductor_is_not_wide(self):
        shapes = wide_line_with_neighbour(TOPMETAL2, 6.0, 4.9, 55.0, length=60.0,
                                          neighbour_width=2.5)
        figures = self.wide(shapes + [(IND, -1, -1, 7, 61)])
        self.assertEqual(figures["tm2_br_violations"], 0)

    def test_two_wide_lines_count_once(self):
        shapes = [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.71, 0, 1.21, 5)]
        figures = self.wide(shapes)
        self.assertEqual(figures["m1_e_violations"], 1)
        self.assertAlmostEqual(figures["m1_e_worst_shortfall_um"], 0.01, places=6)

    def test_worst_of_two_gaps_in_either_order(self):
        left = [(METAL1, -0.19 - 0.2, 1, -0.19, 3)]
        right = [(METAL1, 0.71, 1, 0.91, 3)]
        line = [(METAL1, 0, 0, 0.5, 5)]
        for shapes in (line + left + right, right + left + line):
            figures = self.wide(shapes)
            self.assertEqual(figures["m1_e_violations"], 2)
            self.assertAlmostEqual(figures["m1_e_worst_shortfall_um"], 0.03, places=6)

    def test_worst_across_layers_in_either_order(self):
        small = wide_line_with_neighbour(METAL1, 0.5, 0.21, 2.0)
        large = wide_line_with_neighbour(METAL2, 0.5, 0.21, 2.0)
        for first, second in ((small, large), (large, small)):
            figures = self.wide(first + second)
            self.assertEqual(figures["wide_space_violations"], 2)
            self.assertAlmostEqual(figures["wide_space_worst_shortfall_um"], 0.03, places=6)


# ============================================================================
# Bad input
# ============================================================================

class BadInputTest(LayoutCase):

    def good_shapes(self):
        return tie(0, 0, 1, 1) + n_plus(5, 0, 6, 1) + [(METAL1, 0, 0, 0.5, 5)]

    def test_good_case_runs(self):
        result, figures = self.run_script(self.draw(self.good_shapes()))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["lu_b_violations"], 0)
        self.assertEqual(figures["wide_space_violations"], 0)
        for line in result.stdout.splitlines():
            self.assertRegex(line, r"^[a-z0-9_]+ = [-0-9.e]+$")

    def test_strict_passes_a_clean_case(self):
        result, _ = self.run_script(self.draw(self.good_shapes()), "--strict")
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_strict_fails_on_a_violation(self):
        shapes = tie(0, 0, 1, 1) + n_plus(22, 0, 23, 1) + [(METAL1, 0, 0, 0.5, 5)]
        result, figures = self.run_script(self.draw(shapes), "--strict")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(figures["lu_b_violations"], 1)

    def test_missing_file_fails(self):
        self.assert_fails(self.folder / "absent.gds")

    def test_empty_file_fails(self):
        path = self.folder / "empty.gds"
        path.write_bytes(b"")
        self.assert_fails(path)

    def test_text_file_fails(self):
        path = self.folder / "text.gds"
        path.write_text("not a layout\n")
        self.assert_fails(path)

    def test_random_bytes_after_the_header_fail(self):
        path = self.folder / "garbled.gds"
        path.write_bytes(b"\x00\x06\x00\x02" + bytes(range(7, 250)) * 4)
        self.assert_fails(path)

    def test_truncated_file_fails(self):
        path = self.draw(self.good_shapes())
        data = path.read_bytes()
        path.write_bytes(data[: len(data) // 2])
        self.assert_fails(path)

    def test_missing_top_cell_fails(self):
        self.assert_fails(self.draw(self.good_shapes()), "--top", "ABSENT")

    def test_named_top_cell_runs(self):
        result, figures = self.run_script(self.draw(self.good_shapes(), top="CORE"), "--top", "CORE")
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_two_top_cells_without_a_name_fail(self):
        library = gdstk.Library()
        for name in ("FIRST", "SECOND"):
            library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=8))
        path = self.folder / "two.gds"
        library.write_gds(path)
        self.assert_fails(path)
        result, figures = self.run_script(path, "--top", "SECOND", "--rule", "wide_space")
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_no_needed_layer_fails(self):
        self.assert_fails(self.draw([(GATPOLY, 0, 0, 1, 1)]))
        self.assert_fails(self.draw([(GATPOLY, 0, 0, 1, 1)]), "--rule", "wide_space")

    def test_empty_cell_fails(self):
        self.assert_fails(self.draw([]))

    def test_metal_without_activ_fails_lu_b(self):
        path = self.draw([(METAL1, 0, 0, 0.5, 5)])
        self.assert_fails(path)
        result, figures = self.run_script(path, "--rule", "wide_space")
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_activ_without_metal_fails_wide_space(self):
        path = self.draw(tie(0, 0, 1, 1))
        self.assert_fails(path, "--rule", "wide_space")


# ============================================================================
# Agreement with the kit
# ============================================================================

class KitTest(unittest.TestCase):

    def setUp(self):
        root = os.environ.get("PDK_ROOT")
        self.assertTrue(root, "PDK_ROOT is not set")
        self.decks = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
        self.assertTrue(self.decks.is_dir(), f"no DRC deck under {self.decks}")

    def test_layer_numbers(self):
        text = (self.decks / "rule_decks" / "layers_def.drc").read_text()
        layers = {name: (int(layer), int(datatype)) for name, layer, datatype in
                  re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.MULTILINE)}
        expected = {
            "activ_drw":     rule_check.ACTIV,
            "cont_drw":      rule_check.CONT,
            "nsd_block":     rule_check.NSD_BLOCK,
            "psd_drw":       rule_check.PSD,
            "nwell_drw":     rule_check.NWELL,
            "pwell_block":   rule_check.PWELL_BLOCK,
            "digisub_drw":   rule_check.DIGISUB,
            "ind_drw":       rule_check.IND,
            "metal1_drw":    rule_check.METAL1,
            "metal2_drw":    rule_check.METAL2,
            "metal3_drw":    rule_check.METAL3,
            "metal4_drw":    rule_check.METAL4,
            "metal5_drw":    rule_check.METAL5,
            "topmetal2_drw": rule_check.TOPMETAL2,
        }
        for name, layer in expected.items():
            self.assertEqual(layers[name], layer, name)

    def test_rule_values(self):
        path = self.decks / "rule_decks" / "sg13g2_tech_default.json"
        values = json.loads(path.read_text())["drc_rules"]
        self.assertEqual(values["LU_b"], rule_check.LU_B_DISTANCE_UM)

        keys = {"m1_e": "M1_e", "m1_f": "M1_f", "tm2_br": "TM2_bR"}
        for rule in rule_check.WIDE_SPACE_RULES:
            key = keys.get(rule.name, "Mn_" + rule.name[-1])
            self.assertEqual(values[key], rule.space_um, rule.name)
            self.assertEqual(values[key + "_w"], rule.width_um, rule.name)
            self.assertEqual(values[key + "_cr"], rule.run_um, rule.name)


if __name__ == "__main__":
    unittest.main()
