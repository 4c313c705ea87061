import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "mc_report.py"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "mc"))

import make_cases  # noqa: E402
import mc_report  # noqa: E402


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=300)


class SmallSweep(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        base = Path(cls.folder.name)
        cls.run_cal, cls.run_model = make_cases.write_case("small", base)
        cls.out = base / "report"
        cls.result = run_script(cls.run_cal, cls.run_model, cls.out)
        cls.page = (cls.out / "README.md").read_text() if (cls.out / "README.md").exists() else ""

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def row_of(self, table_start, first_cell):
        for line in self.page.split(table_start, 1)[1].splitlines():
            if line.startswith(f"| {first_cell} |"):
                return [cell.strip() for cell in line.strip("|").split("|")]
        self.fail(f"no line starting with {first_cell}")

    def test_exits_zero_and_writes_histograms(self):
        self.assertEqual(self.result.returncode, 0, self.result.stderr)
        for name in ("residual_offset", "offset_before_trim", "decision_time", "sndr"):
            self.assertGreater((self.out / f"{name}.png").stat().st_size, 1000)
        self.assertIn("scripts/mc_report.py", self.page)

    def test_statistics(self):
        cells = self.row_of("## Figures", "`cal.residual_offset_mv` | `residual_offset`, `residual_offset_stretch` | tt")
        self.assertEqual(cells[3:9], ["3", "0.8", "1.2", "1.6", "1.2", "0.4"])
        cells = self.row_of("## Figures", "`model.sndr_db` | `sndr`, `sndr_stretch` | ss_hot")
        self.assertEqual(cells[3:9], ["3", "71.5", "73", "74.2", "72.9", "1.353"])

    def test_yield_and_worst(self):
        self.assertEqual(self.row_of("## Yield", "`residual_offset`")[3:10],
                         ["3/3", "3/3", "2/3", "3/3", "11/12", "2.3", "ss_hot sample 2"])
        self.assertEqual(self.row_of("## Yield", "`residual_offset_stretch`")[7], "5/12")
        self.assertEqual(self.row_of("## Yield", "`decision_time`")[3:10],
                         ["3/3", "3/3", "3/3", "2/3", "11/12", "2.6", "ss_hot sample 2"])
        self.assertEqual(self.row_of("## Yield", "`sndr`")[3:10],
                         ["3/3", "3/3", "2/3", "3/3", "11/12", "71.5", "ss_hot sample 2"])
        self.assertEqual(self.row_of("## Yield", "`sndr_stretch`")[7], "8/12")
        self.assertEqual(self.row_of("## Yield", "`offset_before_trim`")[3:8],
                         ["3/3", "3/3", "2/3", "2/3", "10/12"])

    def test_failures_named(self):
        failing = self.page.split("### Failing samples of the binding rows", 1)[1].split("##", 1)[0]
        self.assertIn("- `residual_offset`: ss_hot sample 2 (2.3 mV).", failing)
        self.assertIn("- `decision_time`: ff_hot sample 3 (no value).", failing)
        self.assertIn("- `sndr`: ss_hot sample 2 (71.5 dB).", failing)
        self.assertNotIn("cal_clocks", failing)
        self.assertNotIn("stretch", failing)

    def test_missing_runs_listed(self):
        missing = self.page.split("## Missing and failed runs", 1)[1].split("##", 1)[0]
        self.assertIn("`decision_time` at ff_hot sample 3: run gave no value.", missing)
        self.assertIn("`offset_before_trim` at ff_hot sample 2: no run folder.", missing)
        self.assertIn("`cal_before` at ff_hot sample 2", missing)

    def test_comparators_outside_trim_range(self):
        self.assertIn("1 of 44 comparators read lay outside the trim range of +-25 mV", self.page)
        self.assertEqual(self.row_of("## Offsets before trim", "ss_hot"), ["ss_hot", "12", "1"])
        self.assertEqual(self.row_of("## Offsets before trim", "ff_hot"), ["ff_hot", "8", "0"])

    def test_sample_count_given(self):
        with tempfile.TemporaryDirectory() as out:
            result = run_script(self.run_cal, self.run_model, out, "--samples", 4)
            self.assertEqual(result.returncode, 0, result.stderr)
            page = (Path(out) / "README.md").read_text()
        self.assertIn("`cal_clocks` at tt sample 4: no run folder.", page)
        self.assertIn("| `cal_clocks` | binding | at most 128 clocks | 3/4 | 3/4 | 3/4 | 3/4 | 12/16 |", page)

    def test_samples_beyond_those_asked_for(self):
        with tempfile.TemporaryDirectory() as out:
            result = run_script(self.run_cal, self.run_model, out, "--samples", 2)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("sample 3, beyond the 2 asked for", result.stderr)


class Worst(unittest.TestCase):
    def spec(self, **limits):
        return mc_report.Spec("row", "bench.figure", "mV", ["tt"], **limits)

    def judge(self, spec, values):
        run = mc_report.Run(Path("run"), values={"row": {("tt", i + 1): v for i, v in enumerate(values)}})
        return mc_report.judge(spec, run, len(values))

    def test_max_row_both_orders(self):
        spec = self.spec(maximum=2.0)
        for values in ([1.2, 2.5], [2.5, 1.2]):
            outcome = self.judge(spec, values)
            self.assertEqual(outcome.worst[2], 2.5)
            self.assertEqual(outcome.passed["tt"], 1)

    def test_min_row_both_orders(self):
        spec = self.spec(minimum=72.0)
        for values in ([71.0, 78.0], [78.0, 71.0]):
            outcome = self.judge(spec, values)
            self.assertEqual(outcome.worst[2], 71.0)
            self.assertEqual([failure[2] for failure in outcome.failures], [71.0])

    def test_lone_max_negative(self):
        spec = self.spec(maximum=2.0)
        self.assertTrue(spec.passes(-1.5))
        self.assertFalse(spec.passes(-2.5))
        self.assertTrue(spec.passes(2.0))
        self.assertFalse(spec.passes(2.01))

    def test_limits_read_from_configurations(self):
        specs, corners = mc_report.load_specs(mc_report.CONFIGS)
        self.assertEqual(corners, ["tt", "ss_cold", "ss_hot", "ff_hot"])
        self.assertEqual(specs["residual_offset"].maximum, 2.0)
        self.assertEqual(specs["sndr"].minimum, 72)
        self.assertTrue(specs["offset_before_trim"].stretch)
        self.assertFalse(specs["decision_time"].stretch)

    def test_kinds_of_rows(self):
        specs, _ = mc_report.load_specs(mc_report.CONFIGS)
        self.assertEqual(specs["residual_offset"].kind, "binding")
        self.assertEqual(specs["residual_offset_stretch"].kind, "stretch")
        self.assertEqual(specs["offset_before_trim"].kind, "project")
        self.assertEqual(specs["trim_range"].kind, "project")


class BrokenInput(unittest.TestCase):
    def check_fails(self, case, message):
        with tempfile.TemporaryDirectory() as folder:
            run_cal, run_model = make_cases.write_case(case, folder)
            result = run_script(run_cal, run_model, Path(folder) / "report")
            self.assertNotEqual(result.returncode, 0)
            self.assertIn(message, result.stderr)
            self.assertFalse((Path(folder) / "report" / "README.md").exists())

    def test_missing_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            run_cal, _ = make_cases.write_case("small", folder)
            result = run_script(run_cal, Path(folder) / "absent", Path(folder) / "report")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no run folder", result.stderr)

    def test_garbled_value(self):
        self.check_fails("garbled_value", "'2.3x' is not a number")

    def test_bad_header(self):
        self.check_fails("bad_header", "is not the header")

    def test_short_line(self):
        self.check_fails("short_line", "has 2 fields, not 5")

    def test_bad_where(self):
        self.check_fails("bad_where", "is not a corner or a corner's sample")

    def test_value_twice(self):
        self.check_fails("twice", "a second value of residual_offset at tt sample 1")

    def test_no_table(self):
        self.check_fails("no_table", "no values table")

    def test_row_without_values(self):
        self.check_fails("empty_row", "row decision_time has no sampled values")
        self.check_fails("empty_model", "row sndr has no sampled values")


if __name__ == "__main__":
    unittest.main()
