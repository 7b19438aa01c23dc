import importlib.util
import os
import shutil
import struct
import subprocess
import sys
import tempfile
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.environ.get("DATASHEET_TOOL") or os.path.join(ROOT, "tools", "datasheet.py")
CASE = os.path.join("tests", "cases", "datasheet")
RUN = os.path.join(CASE, "cuelc")
CONFIG = os.path.join(CASE, "cuelc.toml")
PROJECT = os.path.join("signoff", "cuelc.toml")
LAYOUT = os.path.join("doc", "layout.png")
PLOTS = {"amplitude.png": (640, 400), "frequency.png": (640, 400), "band_map.png": (640, 400),
         "detector.png": (640, 400), "trim.png": (640, 400)}

CORNERS = "tt_1v8_25, ss_1v7_m40 and ff_1v9_105"
SAMPLED = f"{CORNERS} with 2 mismatch samples at each"

RESULTS = {
    "freq": ["Frequency at every code", "`freq.f_ghz`", "at least 2.2, at most 2.7", "2.58", "ff_1v9_105",
             "2.33", "2.58", "GHz", "met on the schematic", "extracted"],
    "amp_trim_mc": ["Peak after trim under mismatch", "`trim.amp_mv`", "at least 450, at most 550", "527.75",
                    "ff_1v9_105 sample 1", "468.25", "527.75", "mV", "met on the schematic", "extracted"],
    "amp_mid": ["Peak at code 16", "`freq.amp_mid_mv`", "no limit", "720.5", "tt_1v8_25", "690.25", "801.75",
                "mV", "measured on the schematic (stretch)", "extracted"],
    "det_err": ["Detector reading error", "`detector.err_mv`", "at most 25", "21.125", "ss_1v7_m40", "6.25",
                "21.125", "mV", "met on the schematic", "schematic"],
    "logic_bench": ["Logic bench failures", "`logic.failures`", "at most 0", "-", "-", "-", "-", "-",
                    "not measured", "RTL"],
    "cmp_offset": ["Comparator offset under mismatch", "`comparator.offset_mv`", "at least -2.5, at most 2.5",
                   "-1.875", "ff_1v9_105 sample 1", "-1.875", "0.75", "mV", "met on the schematic", "schematic"],
    "settle": ["Settling after a code step", "`settle.settle_mv`", "at most 3", "2.9154", "ss_1v7_m40", "2.6453",
               "2.9154", "mV", "met on the schematic", "extracted"],
    "model_err_pick": ["Model error at the picked code", "`trim.model_err_mv`", "at most 12.5", "9.5", "ff_1v9_105",
                       "2", "9.5", "mV", "met on the schematic", "extracted"],
    "channel_fused": ["Peak at the channels, searched code alone", "`trim.channel_fused_mv`",
                      "at least 450, at most 550", "541.75", "ff_1v9_105", "461.25", "541.75", "mV",
                      "met on the schematic (stretch)", "extracted"],
    "pn_1mhz": ["Phase noise at 1 MHz", "`phase_noise.pn_1mhz_dbc`", "at most -110", "-118.42", "tt_1v8_25",
                "-118.42", "-118.42", "dBc/Hz", "met on the schematic", "extracted"],
    "tune_cover_lo": ["Band 15 at 1.3 V", "`tune.cover_lo_ghz`", "at most 2.39", "2.2763", "ff_1v9_105", "2.2151",
                      "2.2763", "GHz", "met on the schematic", "extracted"],
    "kvco_min": ["Least K_VCO", "`tune.kvco_min_mhz_v`", "at least 15", "44.125", "ff_1v9_105", "44.125", "58.75",
                 "MHz/V", "met on the schematic", "extracted"],
    "q_bank": ["Bank Q", "`tune.q_bank`", "at least 40", "51.75", "ff_1v9_105", "51.75", "64.5", "-",
               "met on the schematic", "schematic"],
}

TUNED = f"tune bench at {CORNERS} (extracted)"
PHASE_NOISE = "phase_noise bench at tt_1v8_25 (extracted)"

PARAMETERS = {
    "Highest frequency, band 0 at vtune 0.4 V":
        ["2.6287 (ss_1v7_m40)", "2.6692", "2.7014 (ff_1v9_105)", "GHz", TUNED],
    "Lowest frequency, band 15 at vtune 1.3 V":
        ["2.2151 (ss_1v7_m40)", "2.2492", "2.2763 (ff_1v9_105)", "GHz", TUNED],
    "Least overlap of adjacent bands, vtune 0.4 to 1.3 V":
        ["47.85 (ff_1v9_105)", "51.339", "55.2 (ss_1v7_m40)", "%", TUNED],
    "Overlap of bands 7 and 8 (the carry into the bank's largest bit)":
        ["46.25 (ss_1v7_m40)", "49.617", "52.75 (ff_1v9_105)", "%", TUNED],
    "Band picked for 2.45 GHz at vtune 0.85 V": ["6 (ss_1v7_m40)", "7", "8 (ff_1v9_105)", "-", TUNED],
    "Least K_VCO at the picked band, vtune 0.4 to 1.3 V":
        ["44.125 (ff_1v9_105)", "51.312", "58.75 (ss_1v7_m40)", "MHz/V", TUNED],
    "Largest K_VCO at the picked band, vtune 0.4 to 1.3 V":
        ["71.2 (ss_1v7_m40)", "75.651", "79.4 (ff_1v9_105)", "MHz/V", TUNED],
    "Largest over least K_VCO at the picked band":
        ["1.2119 (ss_1v7_m40)", "1.4743", "1.7994 (ff_1v9_105)", "-", TUNED],
    "Q of the band bank at band 15 and 2.45 GHz":
        ["51.75 (ff_1v9_105)", "58.209", "64.5 (ss_1v7_m40)", "-", f"tune bench at {CORNERS} (schematic)"],
    "Phase noise at 1 MHz offset, estimate by the impulse sensitivity function":
        ["-", "-118.42", "-", "dBc/Hz", PHASE_NOISE],
    "Figure of merit at 1 MHz offset": ["-", "-179.196", "-", "dBc/Hz", PHASE_NOISE],
    "Phase noise at 1 MHz offset, Leeson estimate": ["-", "-121.35", "-", "dBc/Hz", PHASE_NOISE],
    "Oscillation frequency, codes 0 to 31":
        ["2.33 (ss_1v7_m40, code 7)", "2.45 to 2.4655", "2.58 (ff_1v9_105, code 20)", "GHz",
         f"freq bench at {CORNERS} (extracted)"],
    "Differential peak before trim, codes 0 to 31":
        ["390 (ss_1v7_m40, code 3)", "400 to 1020", "1061 (ff_1v9_105, code 31)", "mV",
         f"freq bench at {CORNERS} (extracted)"],
    "Differential peak before trim, code 16":
        ["690.25 (ss_1v7_m40)", "720.5", "801.75 (ff_1v9_105)", "mV", f"freq bench at {CORNERS} (extracted)"],
    "Enable to 90% of the final peak, code 0":
        ["17.25 (ss_1v7_m40)", "-", "17.25 (ss_1v7_m40)", "ns", "startup bench at ss_1v7_m40 (extracted)"],
    "Frequency pushing, core on the coil with the bank and varactor, 93 fF a side in place of the detector and "
    "buffer inputs; the whole macro's pushing was not run":
        ["-", "5.5", "-", "MHz/V", "pushing bench at tt_1v8_25 (extracted)"],
    "Code picked by the search on the model":
        ["2 (ff_1v9_105 sample 1)", "4 to 6", "8 (ss_1v7_m40 sample 1)", "-", f"trim bench at {SAMPLED} (extracted)"],
    "Differential peak after trim, transistors at the picked code":
        ["468.25 (ss_1v7_m40 sample 1)", "491.75 to 503.25", "527.75 (ff_1v9_105 sample 1)", "mV",
         f"trim bench at {SAMPLED} (extracted)"],
    "Differential peak of the model at the picked code":
        ["476.5 (ss_1v7_m40 sample 1)", "495.5 to 505.0", "519.5 (ff_1v9_105 sample 1)", "mV",
         f"trim bench at {SAMPLED} (model)"],
    "Differential peak at 2.402 and 2.480 GHz, code corrected on the model":
        ["471.25 (ss_1v7_m40, 2.480 GHz)", "499.693 to 500.924", "512.75 (ff_1v9_105, 2.402 GHz)", "mV",
         f"trim bench at {CORNERS} (extracted)"],
    "Differential peak at 2.402 and 2.480 GHz, searched code alone":
        ["461.25 (ss_1v7_m40, 2.402 GHz)", "482.836 to 518.983", "541.75 (ff_1v9_105, 2.480 GHz)", "mV",
         f"trim bench at {CORNERS} (extracted)"],
    "Model amplitude against transistors, codes the model marks valid":
        ["-", "1.25 to 3.5", "-", "%", "model_check bench at tt_1v8_25 (extracted)"],
    "Code found by the search with the logic in the loop":
        ["4 (ff_1v9_105)", "5", "6 (ss_1v7_m40)", "-", f"function bench at {CORNERS} (extracted)"],
    "Differential peak after the search with the logic in the loop":
        ["470.25 (ss_1v7_m40)", "497.5", "505.5 (ff_1v9_105)", "mV", f"function bench at {CORNERS} (extracted)"],
    "Frequency at the searched code":
        ["2.3368 (ss_1v7_m40)", "2.4556", "2.5811 (ff_1v9_105)", "GHz", f"function bench at {CORNERS} (extracted)"],
    "Supply power at the searched code":
        ["4.75 (ss_1v7_m40)", "5.75", "6.85 (ff_1v9_105)", "mW", f"function bench at {CORNERS} (extracted)"],
    "Differential peak, code searched at 1.8 V and 25 C, held at 1.7 V and -40 C":
        ["516.5 (ff_1v9_105)", "520.25", "531.5 (ss_1v7_m40)", "mV", f"hold bench at {CORNERS} (extracted)"],
    "Differential peak, code searched at 1.8 V and 25 C, held at 1.9 V and 105 C":
        ["455.75 (ff_1v9_105)", "472.0", "480.5 (ss_1v7_m40)", "mV", f"hold bench at {CORNERS} (extracted)"],
    "Tank amplitude 50 ns after a code step against its settled value":
        ["2.645300e+00 (ff_1v9_105)", "2.870000e+00", "2.915400e+00 (ss_1v7_m40)", "mV",
         f"settle bench at {CORNERS} (extracted)"],
    "Detector gain":
        ["0.3154 (ff_1v9_105)", "0.33245", "0.3451 (ss_1v7_m40)", "V/V", f"detector bench at {CORNERS} (schematic)"],
    "Detector offset":
        ["-17.18 (ss_1v7_m40)", "-14.151", "-9.25 (ff_1v9_105)", "mV", f"detector bench at {CORNERS} (schematic)"],
    "Detector reading error, worst over 300 to 700 mV":
        ["6.25 (ff_1v9_105)", "9.75", "21.125 (ss_1v7_m40)", "mV", f"detector bench at {CORNERS} (schematic)"],
    "Trip amplitude at the tank under mismatch":
        ["491.75 (ss_1v7_m40 sample 2)", "505.75 to 512.25", "525.75 (ff_1v9_105 sample 1)", "mV",
         f"trip bench, 2 mismatch samples at each of {CORNERS} (schematic)"],
    "Comparator input offset under mismatch":
        ["-1.875 (ff_1v9_105 sample 1)", "-1.25 to 0.5", "0.75 (ss_1v7_m40 sample 2)", "mV",
         f"comparator bench, 2 mismatch samples at each of {CORNERS} (schematic)"],
    "Comparator decision time":
        ["1.8087 (ss_1v7_m40)", "-", "1.8087 (ss_1v7_m40)", "ns", "comparator bench at ss_1v7_m40 (schematic)"],
    "Comparator input noise, rms estimate":
        ["0.128 (ss_1v7_m40)", "0.155", "0.191 (ff_1v9_105)", "mV", f"cmp_noise bench at {CORNERS} (schematic)"],
    "Buffer differential peak at the mixer input":
        ["576.5 (ff_1v9_105)", "669.25", "757.25 (ss_1v7_m40)", "mV", f"buf bench at {CORNERS} (schematic)"],
}


def generate(run, out, config=CONFIG, layout=LAYOUT):
    return subprocess.run([sys.executable, TOOL, run, "--config", config, "--out", out, "--layout", layout],
                          cwd=ROOT, capture_output=True, text=True)


def load_tool():
    spec = importlib.util.spec_from_file_location("datasheet_under_test", TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tables(text):
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            current = line[3:]
        elif line.startswith("| ") and current:
            cells = [cell.strip() for cell in line.strip()[1:-1].split("|")]
            found.setdefault(current, {})[cells[0]] = cells[1:]
    return found


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    if head[:8] != b"\x89PNG\r\n\x1a\n":
        return None
    return struct.unpack(">II", head[16:24])


class Generated(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.out = os.path.join(cls.folder, "datasheet.md")
        cls.result = generate(RUN, cls.out)
        with open(cls.out) if os.path.isfile(cls.out) else open(os.devnull) as handle:
            cls.text = handle.read()
        cls.tables = tables(cls.text)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_exit_and_sections(self):
        self.assertEqual(self.result.returncode, 0, self.result.stderr)
        lines = self.text.splitlines()
        self.assertEqual(lines[0], "# cuelc datasheet")
        self.assertEqual(lines[2], f"This datasheet is generated by tools/datasheet.py from the run in {RUN} "
                                   "and must not be edited by hand.")
        for heading in ("## Results", "## Key parameters", "## Plots"):
            self.assertIn(heading, lines)
        self.assertIn('signoff says "on the schematic" of every row', self.text)

    def test_every_result_row(self):
        rows = self.tables.get("Results", {})
        self.assertEqual(len(rows), 31)
        self.assertEqual(rows.get("row"), ["description", "figure", "limit", "worst", "where", "least", "greatest",
                                           "unit", "state", "view"])
        for name, cells in RESULTS.items():
            self.assertEqual(rows.get(name), cells, name)

    def test_key_parameters(self):
        rows = self.tables.get("Key parameters", {})
        self.assertEqual(rows.get("parameter"), ["min", "typ", "max", "unit", "run"])
        self.assertEqual(len(rows), len(PARAMETERS) + 1)
        for label, cells in PARAMETERS.items():
            self.assertEqual(rows.get(label), cells, label)

    def test_plots(self):
        for name, size in PLOTS.items():
            path = os.path.join(self.folder, "datasheet", name)
            self.assertTrue(os.path.isfile(path), name)
            self.assertEqual(png_size(path), size, name)
            self.assertGreater(os.path.getsize(path), 10_000, name)
            self.assertLess(os.path.getsize(path), 100_000, name)
            self.assertIn(f"(datasheet/{name})", self.text)
        self.assertIn(f"]({os.path.relpath(os.path.join(ROOT, LAYOUT), self.folder)})", self.text)

    def test_captions_name_run_and_view(self):
        self.assertIn(f"Differential peak against the tail code at {CORNERS}. The lines with dots are the freq "
                      "bench (amp_code_mv) on transistors with the extracted core, and the dashed lines are the "
                      "model (model_code_amp_mv of the trim bench)", self.text)
        self.assertIn(f"against the drive at {CORNERS} (detector bench, schematic)", self.text)
        self.assertIn("limit of +-25 mV", self.text)
        self.assertIn(f"trim bench at {SAMPLED}, extracted core", self.text)
        self.assertIn("the 450 to 550 mV window", self.text)
        self.assertIn(f"Frequency range of each band at {CORNERS} (tune bench, extracted core), from band_hi_ghz "
                      "at vtune 0.4 V down to band_lo_ghz at 1.3 V", self.text)
        self.assertIn("at least 2.495 GHz for band 0 at 0.4 V and at most 2.39 GHz for band 15 at 1.3 V", self.text)


class Read(unittest.TestCase):
    def setUp(self):
        self.addCleanup(os.chdir, os.getcwd())
        os.chdir(ROOT)
        self.tool = load_tool()

    def test_band_map(self):
        config = self.tool.load_config(CONFIG)
        maps = self.tool.band_map(self.tool.RunFolder(RUN, config["commands"]), config)
        self.assertEqual([corner for corner, _ in maps], ["tt_1v8_25", "ss_1v7_m40", "ff_1v9_105"])
        bands = dict(maps)
        self.assertEqual(bands["tt_1v8_25"][0], (0, 2.6027, 2.6692))
        self.assertEqual(bands["ss_1v7_m40"][15], (15, 2.2151, 2.2576))
        self.assertEqual(bands["ff_1v9_105"][7], (7, 2.4485, 2.5026))
        for corner, entries in maps:
            self.assertEqual([band for band, _, _ in entries], list(range(16)), corner)
            for band, low, high in entries:
                self.assertLess(low, high, f"{corner} band {band}")

    def test_every_bench_and_row_of_the_project(self):
        with open(PROJECT, "rb") as handle:
            benches = [bench["name"] for bench in tomllib.load(handle).get("bench", [])]
        self.assertIn("tune", benches)
        for bench in benches:
            self.tool.view_of(f"{bench}.figure")
        config = self.tool.load_config(PROJECT)
        for row in config["rows"]:
            view = self.tool.view_of(row["figure"])
            about = row.get("about", "")
            if "extracted core" in about:
                self.assertEqual(view, "extracted", row["name"])
            if ", schematic" in about:
                self.assertEqual(view, "schematic", row["name"])
        for label, bench, name, _, taken, _ in self.tool.PARAMETERS:
            runs = self.tool.select_runs(self.tool.expected_runs(config, bench), taken)
            self.assertTrue(runs, label)
        for figure, bound in (("tune.cover_hi_ghz", "min"), ("tune.cover_lo_ghz", "max"), ("detector.err_mv", "max")):
            self.assertIsInstance(self.tool.limit_of(config, figure, bound), (int, float), figure)


class Refused(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.run = os.path.join(self.folder, "cuelc")
        shutil.copytree(os.path.join(ROOT, RUN), self.run)
        self.out = os.path.join(self.folder, "datasheet.md")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def log(self, bench, run):
        log = "command.log" if bench in ("trim", "model_check", "phase_noise") else "run.log"
        return os.path.join(self.run, "spec", bench, run, log)

    def edit(self, path, old, new, count=1):
        with open(path) as handle:
            text = handle.read()
        self.assertEqual(text.count(old) >= count, True, f"{old!r} not in {path}")
        with open(path, "w") as handle:
            handle.write(text.replace(old, new, count))

    def refused(self, *words, **options):
        result = generate(self.run, self.out, **options)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        for word in words:
            self.assertIn(word, result.stderr)
        self.assertFalse(os.path.exists(self.out))
        self.assertFalse(os.path.exists(os.path.join(self.folder, "datasheet")))

    def test_missing_sample_log(self):
        os.remove(self.log("trim", "ff_1v9_105_sample_2"))
        self.refused("trim/ff_1v9_105_sample_2/command.log: missing")

    def test_missing_corner_log(self):
        shutil.rmtree(os.path.dirname(self.log("detector", "ss_1v7_m40")))
        self.refused("detector/ss_1v7_m40/run.log: missing")

    def test_missing_figure(self):
        self.edit(self.log("detector", "ff_1v9_105"), "err_500_mv = -4.5\n", "")
        self.refused("detector/ff_1v9_105/run.log: no figure err_500_mv")

    def test_missing_typed_figure(self):
        self.edit(self.log("hold", "tt_1v8_25"), "amp_hot_mv = 472.0\n", "")
        self.refused("hold/tt_1v8_25/run.log: no figure amp_hot_mv")

    def test_short_list(self):
        self.edit(self.log("freq", "ss_1v7_m40"), "f_ghz = 2.33\n", "")
        self.refused("freq/ss_1v7_m40/run.log: f_ghz is printed 31 times, not 32")

    def test_repeated_figure(self):
        self.edit(self.log("hold", "ss_1v7_m40"), "amp_hot_mv = 480.5\n", "amp_hot_mv = 480.5\namp_hot_mv = 470.5\n")
        self.refused("hold/ss_1v7_m40/run.log: amp_hot_mv is printed 2 times, not 1")

    def test_garbled_number(self):
        self.edit(self.log("freq", "tt_1v8_25"), "f_ghz = 2.4505\n", "f_ghz = 2.45.05\n")
        self.refused("freq/tt_1v8_25/run.log:", "garbled figure line: f_ghz = 2.45.05")

    def test_not_a_number(self):
        self.edit(self.log("buf", "ff_1v9_105"), "swing_mv = 576.5", "swing_mv = nan")
        self.refused("buf/ff_1v9_105/run.log:", "garbled figure line: swing_mv = nan")

    def test_trailing_text(self):
        self.edit(self.log("trip", "ss_1v7_m40_sample_2"), "trip_mv = 491.75", "trip_mv = 491.75 mV")
        self.refused("trip/ss_1v7_m40_sample_2/run.log:", "garbled figure line: trip_mv = 491.75 mV")

    def test_empty_value(self):
        self.edit(self.log("trim", "ss_1v7_m40_sample_1"), "amp_mv = 468.25", "amp_mv = ")
        self.refused("trim/ss_1v7_m40_sample_1/command.log:", "garbled figure line: amp_mv")

    def test_run_error(self):
        self.edit(self.log("function", "ss_1v7_m40"), "code = 6\n", "Error: the search did not end\ncode = 6\n")
        self.refused("function/ss_1v7_m40/run.log:", "the run reports Error: the search did not end")

    def test_model_valid_not_binary(self):
        self.edit(self.log("trim", "tt_1v8_25"), "model_code_valid = 1", "model_code_valid = 2")
        self.refused("trim/tt_1v8_25/command.log: model_code_valid is not 0 or 1")

    def test_model_marks_no_code_valid(self):
        self.edit(self.log("trim", "ff_1v9_105"), "model_code_valid = 1", "model_code_valid = 0", 30)
        self.refused("trim/ff_1v9_105/command.log: the model marks no code valid")

    def test_changed_header(self):
        self.edit(os.path.join(self.run, "spec", "table.md"), "| Worst |", "| Worst case |")
        self.refused("table.md: the header is not | Row | Limit | Worst |")

    def test_short_row(self):
        self.edit(os.path.join(self.run, "spec", "table.md"), "| 5.5 | MHz/V |", "| MHz/V |")
        self.refused("table.md:9: not a row of 8 cells")

    def test_unknown_row(self):
        self.edit(os.path.join(self.run, "spec", "table.md"), "| Buffer swing |", "| Buffer swing, loaded |")
        self.refused("table.md:15: no row of tests/cases/datasheet/cuelc.toml is about: Buffer swing, loaded")

    def test_missing_table(self):
        os.remove(os.path.join(self.run, "spec", "table.md"))
        self.refused("spec/table.md: missing")

    def test_missing_run_folder(self):
        shutil.rmtree(self.run)
        self.refused(f"{self.run}: no such run folder")

    def test_missing_config(self):
        self.refused("absent.toml: no such configuration", config=os.path.join(self.folder, "absent.toml"))

    def test_missing_layout(self):
        self.refused("absent.png: missing (the layout picture)", layout=os.path.join(self.folder, "absent.png"))

    def test_missing_tune_log(self):
        shutil.rmtree(os.path.dirname(self.log("tune", "ff_1v9_105")))
        self.refused("tune/ff_1v9_105/run.log: missing")

    def test_missing_phase_noise_figure(self):
        self.edit(self.log("phase_noise", "tt_1v8_25"), "leeson_1mhz_dbc = -121.35\n", "")
        self.refused("phase_noise/tt_1v8_25/command.log: no figure leeson_1mhz_dbc")

    def test_missing_kvco(self):
        self.edit(self.log("tune", "ss_1v7_m40"), "kvco_max_mhz_v = 71.2\n", "")
        self.refused("tune/ss_1v7_m40/run.log: no figure kvco_max_mhz_v")

    def test_short_band_map(self):
        self.edit(self.log("tune", "tt_1v8_25"), "band_lo_ghz = 2.4193\n", "")
        self.refused("tune/tt_1v8_25/run.log: band_lo_ghz is printed 15 times, not 16")

    def test_garbled_band_map(self):
        self.edit(self.log("tune", "ff_1v9_105"), "band_hi_ghz = 2.7014\n", "band_hi_ghz = 2.70.14\n")
        self.refused("tune/ff_1v9_105/run.log:", "garbled figure line: band_hi_ghz = 2.70.14")

    def test_garbled_phase_noise(self):
        self.edit(self.log("phase_noise", "tt_1v8_25"), "pn_1mhz_dbc = -118.42", "pn_1mhz_dbc = -118.42 dBc/Hz")
        self.refused("phase_noise/tt_1v8_25/command.log:", "garbled figure line: pn_1mhz_dbc = -118.42 dBc/Hz")

    def test_one_channel(self):
        self.edit(self.log("trim", "ss_1v7_m40"), "channel_mv = 471.25\n", "")
        self.refused("trim/ss_1v7_m40/command.log: channel_mv is printed 1 times, not 2")

    def test_three_channels(self):
        self.edit(self.log("trim", "tt_1v8_25"), "channel_fused_mv = 518.983\n",
                  "channel_fused_mv = 518.983\nchannel_fused_mv = 509.5\n")
        self.refused("trim/tt_1v8_25/command.log: channel_fused_mv is printed 3 times, not 2")

    def test_unknown_bench(self):
        config = os.path.join(self.folder, "cuelc.toml")
        with open(os.path.join(ROOT, CONFIG)) as handle:
            text = handle.read()
        with open(config, "w") as handle:
            handle.write(text + '\n[[spec]]\nname = "drift"\nfigure = "aging.drift_ppm"\nmax = 50\n'
                                'about = "Frequency drift"\n')
        with open(os.path.join(self.run, "spec", "table.md"), "a") as handle:
            handle.write("| Frequency drift | at most 50 | 12.5 | ppm | tt_1v8_25 | 12.5 | 12.5 | met |\n")
        self.refused("figure aging.drift_ppm: tools/datasheet.py has no view for the aging bench", config=config)

    def test_every_problem_named(self):
        os.remove(self.log("pushing", "tt_1v8_25"))
        self.edit(self.log("settle", "ff_1v9_105"), "settle_mv ", "settle_mv = 2.6453x ")
        self.refused("pushing/tt_1v8_25/run.log: missing", "settle/ff_1v9_105/run.log:")


if __name__ == "__main__":
    unittest.main()
