import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = ROOT / "tests" / "cases"
ABOARD = CASES / "datasheet_aboard_tick"
CORE = CASES / "datasheet_osc_core"
BLOCKS = CASES / "datasheet_blocks"
MACRO = CASES / "datasheet_macro"
DRIFT = CASES / "datasheet_drift_27"
CONFIG = CASES / "datasheet_config"
CORNERS = ["tt", "ss", "ff"]


def case_copy(test):
    """A copy of the five synthetic run folders and their configuration, for tests that damage them."""
    folder = Path(tempfile.mkdtemp())
    test.addCleanup(shutil.rmtree, folder)
    for source in (ABOARD, CORE, BLOCKS, MACRO, DRIFT, CONFIG):
        shutil.copytree(source, folder / source.name)
    return folder


def read_case(folder=CASES):
    pending = datasheet.read_pending(CONFIG / "pending")
    aboard = datasheet.read_run(folder / ABOARD.name, CONFIG / "aboard_tick.toml", pending)
    core = datasheet.read_run(folder / CORE.name, CONFIG / "osc_core.toml", pending)
    blocks = datasheet.read_run(folder / BLOCKS.name, CONFIG / "blocks.toml", pending)
    macro = datasheet.read_run(folder / MACRO.name, CONFIG / "macro.toml", pending)
    return aboard, core, blocks, macro


def write_case(test, *extra):
    """Write the datasheet from the synthetic runs into a folder of its own, with stand-ins for the pictures."""
    folder = Path(tempfile.mkdtemp())
    test.addCleanup(shutil.rmtree, folder)
    for name in [*datasheet.PLOTS.values(), *datasheet.LAYOUT_PICTURES.values()]:
        (folder / name).write_bytes(b"png")
    output = folder / "datasheet.rst"
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        status = datasheet.main(["write", "--aboard", str(ABOARD), "--core", str(CORE), "--blocks", str(BLOCKS),
                                 "--macro", str(MACRO), "--aboard-config", str(CONFIG / "aboard_tick.toml"),
                                 "--core-config", str(CONFIG / "osc_core.toml"),
                                 "--blocks-config", str(CONFIG / "blocks.toml"),
                                 "--macro-config", str(CONFIG / "macro.toml"),
                                 "--pending", str(CONFIG / "pending"), "--drift", str(DRIFT),
                                 "--drift-command", "signoff sim probe", "--output", str(output), *extra])
    return status, output


def by_name(run):
    return {result.row.name: result for result in run["rows"]}


class KnownTable(unittest.TestCase):
    def test_row_table(self):
        table = datasheet.read_table(ABOARD / "spec" / "table.md")
        self.assertEqual(len(table), 14)
        duty = table["duty cycle at the 1.2 V output, mean +- 3 sigma of mismatch"]
        self.assertEqual(duty["limit"], "at least 47, at most 53")
        self.assertEqual(duty["worst"], 50.456)
        self.assertEqual(duty["where"], "tt trim=63, 3sigma of 4 samples")
        self.assertEqual((duty["least"], duty["greatest"]), (49.878, 50.456))
        self.assertEqual((duty["status"], duty["schematic"], duty["stretch"]), ("met", True, False))
        stretch = table["frequency drift from 27 C over temperature at 3.3 V, code held"]
        self.assertEqual((stretch["status"], stretch["stretch"], stretch["worst"]), ("missed", True, 1.113))
        skew = table["rising minus falling delay of level_down"]
        self.assertEqual((skew["least"], skew["greatest"]), (-0.15, 0.292))
        flow = table["worst setup slack of the routed trim search, slow and fast corners, 5 % derate"]
        self.assertEqual((flow["status"], flow["worst"], flow["unit"]), ("not measured", None, "ns"))

    def test_values(self):
        values = datasheet.read_values(ABOARD / "spec" / "values.csv")
        self.assertEqual(len(values["drift"]), 12)
        self.assertEqual(values["duty"][3], (50.45583179581273, "tt trim=63, 3sigma of 4 samples", "schematic"))
        self.assertEqual(values["x_current"][0], (3.110174, "tt", "configured"))
        self.assertNotIn("flow_setup", values)

    def test_rows_of_a_run(self):
        aboard, core, blocks, macro = read_case()
        rows = by_name(aboard)
        self.assertEqual(list(rows)[:3], ["freq_mid_typ", "span_code63", "trim_typ"])
        self.assertEqual(rows["drift"].worst, (1.44, "ss temp=125 vdd=3.0", 0.35, 1.44))
        self.assertEqual(rows["level_down_skew"].worst, (0.292, "ss", -0.15, 0.292))
        self.assertEqual(rows["drift_temp"].status, "missed")
        self.assertEqual(rows["drift_temp"].reason, "stretch goal missed at ff, 125 C")
        self.assertEqual(rows["flow_setup"].status, "pending")
        self.assertEqual(rows["flow_setup"].reason, "the routed block has no timing report yet")
        self.assertEqual(rows["flow_setup"].source, "not run")
        self.assertEqual(rows["core_area"].status, "measured")
        self.assertEqual(rows["core_area"].source, "drawn core (layout)")
        self.assertEqual(rows["span_code63"].source, "whole extracted macro")
        self.assertEqual(rows["drift"].source, "whole extracted macro")
        self.assertEqual(rows["model_agreement"].source, "model fitted on extracted blocks, against whole extracted macro")
        self.assertEqual(rows["trim_typ"].source, "whole extracted macro and extracted blocks, at the code chosen on the model")
        self.assertEqual(rows["jitter"].source, "extracted core, DAC and level shifters alone")
        self.assertEqual(rows["x_current"].source, "DVCCTA schematic alone")
        self.assertEqual(rows["level_down_skew"].source, "extracted level shifters alone")
        self.assertEqual(rows["logic_bench"].source, "RTL in Icarus")
        self.assertEqual(by_name(core)["core_duty"].source, "extracted core alone")
        self.assertEqual(by_name(core)["core_duty"].worst, (50.561, "ff", 50.097, 50.561))
        self.assertEqual(by_name(blocks)["array_step"].source, "extracted DAC alone")
        self.assertEqual(by_name(blocks)["capacitance"].source, "extracted R and C alone")
        self.assertEqual(by_name(blocks)["down_skew"].worst, (0.084, "tt", 0.084, 0.084))
        self.assertEqual(list(by_name(macro)), ["macro_frequency", "macro_area"])
        self.assertEqual(by_name(macro)["macro_frequency"].source, "whole extracted macro")
        self.assertEqual(by_name(macro)["macro_frequency"].worst, (1.2871, "tt trim=32", 1.2871, 1.2871))
        self.assertEqual(by_name(macro)["macro_area"].source, "drawn macro (layout)")
        self.assertEqual(by_name(macro)["macro_area"].status, "measured")

    def test_area_rows(self):
        aboard, _, _, macro = read_case()
        area = datasheet.row_lines(by_name(macro)["macro_area"], CORNERS)
        self.assertEqual(area[0], "macro_area")
        self.assertEqual(area[3:9], ["124012 um2 (0.124 mm2)", "", "the bounding box of aboard_tick",
                                     "drawn layout, no corner", "drawn macro (layout)", "measured (stretch)"])
        core = datasheet.row_lines(by_name(aboard)["core_area"], CORNERS)
        self.assertEqual(core[3:8], ["42355 um2", "", "the bounding box of osc_core", "drawn layout, no corner",
                                     "drawn core (layout)"])
        frequency = datasheet.row_lines(by_name(macro)["macro_frequency"], CORNERS)
        self.assertEqual(frequency[2:7], ["1.2709 to 1.294 MHz", "1.2871 MHz", "", "tt trim=32", "tt, code 32"])

    def test_benches_by_netlist(self):
        aboard = read_case()[0]
        groups = datasheet.bench_groups(aboard)
        names = {key: [bench for bench, _ in found] for key, found in groups.items()}
        self.assertEqual(names, {"whole": ["osc", "startup", "drift", "model", "trim"],
                                 "blocks": ["jitter", "levels"], "schematic": ["dvccta"]})
        text = datasheet.extraction_lines(aboard)[0]
        self.assertIn("Every bench that holds the top (osc, startup, drift, model and trim) simulates", text)
        self.assertIn("The jitter and levels benches hold blocks alone", text)
        self.assertIn("The dvccta bench simulates the DVCCTA schematic alone.", text)
        self.assertNotIn("estimated wire loads", text)

    def test_layout_rows(self):
        _, core, blocks, macro = read_case()
        rows = datasheet.layout_rows(core) + datasheet.layout_rows(blocks) + datasheet.layout_rows(macro)
        self.assertEqual([row[0] for row in rows], ["osc_core", "bias_dac", "fm_input", "timing_r", "timing_c",
                                                    "level_up", "level_down", "aboard_tick"])
        self.assertEqual(rows[1], ["bias_dac", "layout/bias_dac.py", "20512", "passed (no violation)",
                                   "passed (41 devices and 18 ports match)", "signoff/blocks.toml"])
        self.assertEqual(rows[4][1:3], ["layout/timing.py", "7390"])
        self.assertEqual(rows[6], ["level_down", "layout/level_down.py", "232", "passed (no violation)",
                                   "passed (12 devices and 5 ports match)", "signoff/blocks.toml"])
        self.assertEqual(rows[7], ["aboard_tick", "layout/aboard_tick.py", "124012", "passed (no violation)",
                                   "passed (240 devices and 14 ports match)", "signoff/macro.toml"])

    def test_lef(self):
        macro = read_case()[3]
        self.assertEqual(datasheet.lef_sentence(macro),
                         "The LEF abstract of aboard_tick passed signoff's lef check in signoff/macro.toml, whose "
                         "items read cover passed (0 pieces of metal under no PIN or OBS), pins passed (14 pins) "
                         "and size passed (312.5 by 400.5 um).")
        macro["report"]["checks"]["lef"]["items"][1]["status"] = "fail"
        self.assertIn("aboard_tick failed signoff's lef check", datasheet.lef_sentence(macro))
        self.assertIn("pins failed (14 pins)", datasheet.lef_sentence(macro))

    def test_conditions(self):
        rows = by_name(read_case()[0])
        self.assertEqual(datasheet.conditions_text(rows["duty"], CORNERS),
                         "tt, code 0 and 63, 4 mismatch samples, mean ± 3 sigma")
        self.assertEqual(datasheet.conditions_text(rows["drift"], CORNERS), "tt, ss, ff, -40 and 125 C, 3.0 and 3.6 V")
        self.assertEqual(datasheet.conditions_text(rows["logic_bench"], CORNERS), "no transistor corner")
        self.assertEqual(datasheet.conditions_text(rows["core_area"], CORNERS), "drawn layout, no corner")

    def test_status_words(self):
        rows = by_name(read_case()[0])
        self.assertEqual(datasheet.status_text(rows["jitter"]),
                         "missed (stretch): stretch goal missed, the noise is not broken down by source")
        self.assertEqual(datasheet.status_text(rows["flow_setup"]), "pending: the routed block has no timing report yet")
        self.assertEqual(datasheet.status_text(rows["freq_mid_typ"]), "met")


class PlotInputs(unittest.TestCase):
    def test_drift(self):
        points, code, reference = datasheet.full_grid(datasheet.drift_points([ABOARD, DRIFT]))
        self.assertEqual((code, reference), (28, (3.3, 27.0)))
        self.assertEqual(len(points), 9)
        found = {(vdd, temp): drift for vdd, temp, drift in points}
        self.assertEqual(found[(3.0, -40.0)], -0.61)
        self.assertEqual(found[(3.6, 125.0)], 0.52)
        self.assertEqual(found[(3.0, 27.0)], -0.1318)
        self.assertEqual(found[(3.3, 27.0)], 0.0)

    def test_drift_needs_the_points_at_27(self):
        with self.assertRaisesRegex(DatasheetError, "27 C, 3 V; 27 C, 3.6 V"):
            datasheet.full_grid(datasheet.drift_points([ABOARD]))

    def test_duty(self):
        samples = datasheet.duty_samples(ABOARD / "spec")
        self.assertEqual(samples, {0: [50.05, 50.12, 49.98, 50.09], 63: [50.2, 50.31, 50.14, 50.27]})

    def test_model(self):
        curves = datasheet.model_curves(ABOARD / "spec")
        self.assertEqual(curves["tt"]["transistor"], [(0, 0.988), (16, 1.143), (32, 1.2865), (48, 1.431), (63, 1.5517)])
        self.assertEqual(curves["ss"]["model"][0], (0, 0.822))
        self.assertEqual(curves["ff"]["model"][-1], (63, 1.886))

    def test_fm(self):
        curves = datasheet.fm_curves(ABOARD / "spec")
        self.assertEqual(curves["tt"]["transistor"][0], (1.27, 1.3083))
        self.assertEqual(curves["ff"]["transistor"][-1], (10.25, 1.8022))
        self.assertEqual(len(curves["ss"]["transistor"]), 5)
        self.assertEqual(curves["ss"]["model"][0], (0.0, 1.065))
        self.assertEqual(curves["tt"]["model"][-1], (10.0, 1.4585))

    def test_startup(self):
        wave = datasheet.startup_wave(ABOARD / "spec")
        self.assertEqual((wave["crossing_us"], wave["edge_us"], wave["periods"]), (9.0909, 9.3793, 0.3606))
        self.assertEqual(len(wave["times"]), 28)
        self.assertEqual(wave["clocks"][11], 1.2)

    def test_cells_of_the_project_extraction(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        path = folder / "cells.spice"
        path.write_text("* The cells of bench fm_sweep\n* osc_core, extracted by the project\n* osc_core\n"
                        ".subckt osc_core a b\n.ends\n* bias_dac\n.subckt bias_dac a b\n.ends\n"
                        "* level_up\n* fm_input\n.subckt fm_input a b\n.ends\n")
        self.assertEqual(datasheet.simulated_cells(path), [("osc_core", True), ("bias_dac", False), ("fm_input", False)])

    def test_cells_text(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        path = folder / "cells.spice"
        texts = {
            "* osc_core, extracted by Magic\n.subckt osc_core a\n* bias_dac\n.subckt bias_dac a\n* level_up\n"
            ".subckt level_up a\n": "extracted core, schematic DAC and level shifters",
            "* aboard_tick, extracted by the project\n.subckt aboard_tick a\n* sg13g2_buf_1\n.subckt sg13g2_buf_1 a\n":
                "whole extracted macro",
            "* aboard_tick, extracted by the project\n.subckt aboard_tick a\n* bias_dac, extracted by the project\n"
            ".subckt bias_dac a\n* timing_r, extracted by the project\n.subckt timing_r a\n":
                "whole extracted macro and extracted DAC and R",
            "* aboard_tick\n.subckt aboard_tick a\n* osc_core, extracted by the project\n.subckt osc_core a\n":
                "extracted core, schematic top",
            "* sg13g2_buf_1\n.subckt sg13g2_buf_1 a\n": "kit cells alone",
        }
        for cells, text in texts.items():
            path.write_text("* The cells of bench osc\n" + cells)
            self.assertEqual(datasheet.cells_text(folder), text)

    def test_figures(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        log = folder / "run.log"
        log.write_text("t_first             =  4.030700e-06\nfreq_mhz = 1.29171\nduty_pct = nan\nfreq_mhz = 1.3\n")
        self.assertEqual(datasheet.read_figures(log), {"t_first": 4.0307e-06, "freq_mhz": 1.3})


class Document(unittest.TestCase):
    def test_write(self):
        status, output = write_case(self)
        self.assertEqual(status, 0)
        text = output.read_text()
        self.assertTrue(text.startswith("Generated by tools/datasheet.py"))
        datasheet.check_rst(text, str(output))
        self.assertIn("     - 50.456 %\n     - 49.878 to 50.456 %\n", text)
        self.assertIn("pending: the routed block has no timing report yet", text)
        self.assertIn("``signoff sim probe``", text)
        self.assertIn("code 28", text)
        self.assertIn("passed (103 devices and 14 ports match)", text)
        self.assertIn("passed (4 devices and 2 ports match)", text)
        self.assertIn("Drawn blocks alone", text)
        self.assertIn("   * - aboard_tick\n     - layout/aboard_tick.py\n     - 124012\n", text)
        self.assertIn("   * - level_up\n     - layout/level_up.py\n", text)
        self.assertIn("The LEF abstract of aboard_tick passed", text)
        self.assertIn(".. figure:: aboard_tick_layout.png", text)
        self.assertNotIn("osc_core_layout.png", text)
        self.assertEqual(text.count(".. figure:: "), len(datasheet.PLOTS) + 1)
        self.assertIn("Whole drawn macro\n~~~~~~~~~~~~~~~~~\n", text)
        self.assertIn("   * - macro_area\n", text)
        self.assertIn("     - 124012 um2 (0.124 mm2)\n", text)
        self.assertIn("   * - core_area\n", text)
        self.assertIn(f"signoff/macro.toml (folder {MACRO}, commit ", text)
        self.assertIn("The four runs ended SIGNOFF OPEN, SIGNOFF PASS, SIGNOFF PASS and SIGNOFF PASS.", text)
        self.assertIn("Every bench that holds the top (osc, startup, drift, model and trim) simulates", text)
        self.assertNotIn("estimated wire loads", text)

    def test_write_needs_the_macro_picture(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        for name in datasheet.PLOTS.values():
            (folder / name).write_bytes(b"png")
        errors = io.StringIO()
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(errors):
            status = datasheet.main(["write", "--aboard", str(ABOARD), "--core", str(CORE), "--blocks", str(BLOCKS),
                                     "--macro", str(MACRO), "--aboard-config", str(CONFIG / "aboard_tick.toml"),
                                     "--core-config", str(CONFIG / "osc_core.toml"),
                                     "--blocks-config", str(CONFIG / "blocks.toml"),
                                     "--macro-config", str(CONFIG / "macro.toml"),
                                     "--pending", str(CONFIG / "pending"), "--drift", str(DRIFT),
                                     "--output", str(folder / "datasheet.rst")])
        self.assertEqual(status, 1)
        self.assertIn("aboard_tick_layout.png is missing", errors.getvalue())
        self.assertFalse((folder / "datasheet.rst").exists())

    def test_check_needs_the_macro_run(self):
        errors = io.StringIO()
        arguments = ["check", "--aboard", str(ABOARD), "--core", str(CORE), "--blocks", str(BLOCKS),
                     "--aboard-config", str(CONFIG / "aboard_tick.toml"), "--core-config", str(CONFIG / "osc_core.toml"),
                     "--blocks-config", str(CONFIG / "blocks.toml"), "--macro-config", str(CONFIG / "macro.toml"),
                     "--pending", str(CONFIG / "pending")]
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(errors):
            self.assertEqual(datasheet.main(arguments + ["--macro", str(MACRO)]), 0)
            self.assertEqual(datasheet.main(arguments + ["--macro", str(CASES / "datasheet_nomacro")]), 1)
        self.assertIn("datasheet_nomacro is missing: the datasheet needs the run that signoff run", errors.getvalue())

    def test_real_configuration_rows(self):
        rows = {row.name: row for row in datasheet.load_config(ROOT / "signoff" / "aboard_tick.toml")["rows"]}
        figures = {"model_agreement": "model.error_pct", "trim_typ": "trim.error_pct", "logic_bench": "logic.failures",
                   "logic_reset": "logic.unknown_outputs", "flow_setup": "flow.setup_slack_ns",
                   "flow_hold": "flow.hold_slack_ns", "flow_routed": "flow.violations"}
        for name, figure in figures.items():
            self.assertEqual(rows[name].figure, figure)
        self.assertEqual((rows["drift"].high, rows["drift_temp"].high, rows["startup"].high), (2.0, 1.0, 3))
        self.assertEqual((rows["duty"].low, rows["duty"].high, rows["duty"].samples), (47, 53, 30))
        rows = {row.name: row for row in datasheet.load_config(ROOT / "signoff" / "macro.toml")["rows"]}
        self.assertEqual(list(rows), ["macro_frequency", "macro_area"])
        self.assertEqual((rows["macro_frequency"].figure, rows["macro_frequency"].corners), ("osc.freq_mhz", ["tt"]))
        self.assertEqual((rows["macro_area"].figure, rows["macro_area"].unit), ("aboard_tick.area_um2", "um2"))


class Failures(unittest.TestCase):
    def expect(self, folder, pattern):
        with self.assertRaisesRegex(DatasheetError, pattern):
            read_case(folder)

    def test_missing_run(self):
        folder = case_copy(self)
        shutil.rmtree(folder / ABOARD.name)
        self.expect(folder, "datasheet_aboard_tick is missing")

    def test_missing_macro_run(self):
        folder = case_copy(self)
        shutil.rmtree(folder / MACRO.name)
        self.expect(folder, "datasheet_macro is missing: the datasheet needs the run that signoff run .*macro.toml")

    def test_garbled_macro_run(self):
        folder = case_copy(self)
        path = folder / MACRO.name / "spec" / "values.csv"
        path.write_text(path.read_text().replace("124012.3", "124O12.5"))
        self.expect(folder, r"datasheet_macro/spec/values.csv:3: expected row, where, number")
        shutil.copy(MACRO / "spec" / "values.csv", path)
        (folder / MACRO.name / "report.json").write_text('{"name": "macro", "verdict": "PASS", "checks": {')
        self.expect(folder, "datasheet_macro/report.json: ")

    def test_macro_row_left_out(self):
        folder = case_copy(self)
        path = folder / MACRO.name / "spec" / "table.md"
        path.write_text("".join(line for line in path.read_text().splitlines(True) if "area" not in line))
        self.expect(folder, "has no row macro_area")

    def test_macro_without_lef(self):
        folder = case_copy(self)
        path = folder / MACRO.name / "report.json"
        path.write_text(path.read_text().replace('"lef"', '"lef_left_out"'))
        macro = read_case(folder)[3]
        with self.assertRaisesRegex(DatasheetError, "holds no lef check of aboard_tick"):
            datasheet.lef_sentence(macro)

    def test_macro_without_area(self):
        folder = case_copy(self)
        path = folder / MACRO.name / "report.json"
        path.write_text(path.read_text().replace('"aboard_tick.area_um2"', '"aboard_tick.size_um2"'))
        macro = read_case(folder)[3]
        with self.assertRaisesRegex(DatasheetError, "gives aboard_tick no LVS item, area or known script"):
            datasheet.layout_rows(macro)

    def test_no_whole_extraction(self):
        folder = case_copy(self)
        for path in (folder / ABOARD.name / "spec").glob("*/*/cells.spice"):
            path.write_text(path.read_text().replace("* aboard_tick, extracted by the project\n", ""))
        aboard = read_case(folder)[0]
        self.assertEqual(by_name(aboard)["span_code63"].source, "schematic top")
        with self.assertRaisesRegex(DatasheetError, "no bench of .* simulated the whole extracted macro"):
            datasheet.extraction_lines(aboard)

    def test_missing_values(self):
        folder = case_copy(self)
        (folder / ABOARD.name / "spec" / "values.csv").unlink()
        self.expect(folder, "values.csv is missing")

    def test_layout_check_missing(self):
        folder = case_copy(self)
        path = folder / BLOCKS.name / "report.json"
        path.write_text(path.read_text().replace('"lvs"', '"lvs_left_out"'))
        blocks = read_case(folder)[2]
        with self.assertRaisesRegex(DatasheetError, "holds no lvs check"):
            datasheet.layout_rows(blocks)

    def test_missing_report(self):
        folder = case_copy(self)
        (folder / CORE.name / "report.json").unlink()
        self.expect(folder, "report.json is missing")

    def test_garbled_value(self):
        folder = case_copy(self)
        with (folder / ABOARD.name / "spec" / "values.csv").open("a") as stream:
            stream.write("startup,tt,0.36O6,,schematic\n")
        self.expect(folder, r"values.csv:46: expected row, where, number")

    def test_garbled_table_line(self):
        folder = case_copy(self)
        path = folder / ABOARD.name / "spec" / "table.md"
        path.write_text(path.read_text().replace("| 1.44 | % |", "| 1.44 |"))
        self.expect(folder, r"table.md:6: expected 8 cells")

    def test_unknown_status(self):
        folder = case_copy(self)
        path = folder / CORE.name / "spec" / "table.md"
        path.write_text(path.read_text().replace("| met |", "| passed |"))
        self.expect(folder, "unknown status")

    def test_row_left_out_of_table(self):
        folder = case_copy(self)
        path = folder / ABOARD.name / "spec" / "table.md"
        path.write_text("".join(line for line in path.read_text().splitlines(True) if "level_down" not in line))
        self.expect(folder, "has no row level_down_skew")

    def test_row_without_values(self):
        folder = case_copy(self)
        path = folder / ABOARD.name / "spec" / "values.csv"
        path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("jitter")))
        self.expect(folder, "has no value of row jitter")

    def test_missing_model_codes(self):
        folder = case_copy(self)
        (folder / ABOARD.name / "spec" / "model" / "ss" / "model_codes.csv").unlink()
        with self.assertRaisesRegex(DatasheetError, "model_codes.csv is missing"):
            datasheet.model_curves(folder / ABOARD.name / "spec")

    def test_garbled_model_codes(self):
        folder = case_copy(self)
        path = folder / ABOARD.name / "spec" / "model" / "tt" / "model_codes.csv"
        path.write_text(path.read_text().replace("32,1.2910", "32,1.29.10"))
        with self.assertRaisesRegex(DatasheetError, "model_codes.csv:6: code and frequency must be numbers"):
            datasheet.model_curves(folder / ABOARD.name / "spec")

    def test_other_columns_of_model_codes(self):
        folder = case_copy(self)
        path = folder / ABOARD.name / "spec" / "model" / "tt" / "model_codes.csv"
        path.write_text(path.read_text().replace("code,freq_mhz", "code,period_ns"))
        with self.assertRaisesRegex(DatasheetError, "expected the columns code,freq_mhz"):
            datasheet.model_curves(folder / ABOARD.name / "spec")

    def test_missing_transistor_figure(self):
        folder = case_copy(self)
        path = folder / ABOARD.name / "spec" / "model" / "ff" / "command.log"
        path.write_text(path.read_text().replace("f_transistor_code32_mhz", "f_transistor_code31_mhz"))
        with self.assertRaisesRegex(DatasheetError, "printed no f_transistor_code32_mhz"):
            datasheet.model_curves(folder / ABOARD.name / "spec")

    def test_missing_fm_curve(self):
        folder = case_copy(self)
        (folder / ABOARD.name / "spec" / "model" / "ff" / "model_fm.csv").unlink()
        with self.assertRaisesRegex(DatasheetError, "model_fm.csv is missing"):
            datasheet.fm_curves(folder / ABOARD.name / "spec")

    def test_garbled_fm_curve(self):
        folder = case_copy(self)
        path = folder / ABOARD.name / "spec" / "model" / "tt" / "model_fm.csv"
        path.write_text(path.read_text().replace("0.5,1.2951", "0.5,1.29.51"))
        with self.assertRaisesRegex(DatasheetError, "model_fm.csv:3: ifm_ua and frequency must be numbers"):
            datasheet.fm_curves(folder / ABOARD.name / "spec")

    def test_fm_curve_short_of_full_scale(self):
        folder = case_copy(self)
        path = folder / ABOARD.name / "spec" / "model" / "ss" / "model_fm.csv"
        path.write_text("".join(path.read_text().splitlines(True)[:-1]))
        with self.assertRaisesRegex(DatasheetError, "expected ifm_ua rising from 0 to 10"):
            datasheet.fm_curves(folder / ABOARD.name / "spec")

    def test_fm_points_missing(self):
        folder = case_copy(self)
        path = folder / ABOARD.name / "spec" / "fm_sweep" / "tt" / "post.log"
        path.write_text(path.read_text().replace("point5_freq_mhz", "point5_period_ns"))
        with self.assertRaisesRegex(DatasheetError, "holds 4 points, fewer than five"):
            datasheet.fm_curves(folder / ABOARD.name / "spec")
        path.write_text(path.read_text().replace("point5_period_ns", "point5_freq_mhz").replace("point3_ifm_ua", "point3_ifm"))
        with self.assertRaisesRegex(DatasheetError, "printed no point3_ifm_ua"):
            datasheet.fm_curves(folder / ABOARD.name / "spec")

    def test_drift_codes_differ(self):
        folder = case_copy(self)
        path = folder / ABOARD.name / "spec" / "drift" / "tt_temp_125_vdd_3.3" / "command.log"
        path.write_text(path.read_text().replace("drift_code = 28", "drift_code = 29"))
        with self.assertRaisesRegex(DatasheetError, r"different codes: \[28, 29\]"):
            datasheet.drift_points([folder / ABOARD.name])

    def test_missing_duty_figure(self):
        folder = case_copy(self)
        path = folder / ABOARD.name / "spec" / "osc" / "tt_trim_63_sample_2" / "run.log"
        path.write_text(path.read_text().replace("duty_pct = 50.31", "duty_pct = nan"))
        with self.assertRaisesRegex(DatasheetError, "printed no duty_pct"):
            datasheet.duty_samples(folder / ABOARD.name / "spec")

    def test_garbled_waveform(self):
        folder = case_copy(self)
        path = folder / ABOARD.name / "spec" / "startup" / "tt" / "startup.txt"
        path.write_text(path.read_text().replace("9.3900000000e-06", "9.39OOOOOOOOe-06"))
        with self.assertRaisesRegex(DatasheetError, "expected three numbers"):
            datasheet.startup_wave(folder / ABOARD.name / "spec")

    def test_garbled_pending(self):
        folder = case_copy(self)
        path = folder / CONFIG.name / "pending"
        path.write_text(path.read_text() + "aboard_tick:spec:duty\n")
        with self.assertRaisesRegex(DatasheetError, "a row without a reason"):
            datasheet.read_pending(path)

    def test_bad_document(self):
        with self.assertRaisesRegex(DatasheetError, "not clean reStructuredText|datasheet.rst"):
            datasheet.check_rst("Title\n===\n\n.. list-table::\n\n   * - a\n   * - b\n     - c\n", "datasheet.rst")


if __name__ == "__main__":
    unittest.main()
