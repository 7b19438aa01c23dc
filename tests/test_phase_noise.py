import math
import os
import re
import shutil
import subprocess
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# tools/pn_test.sh runs the tank deck in a copy of the tree (a deliberate test bug patched in
# or not) and points PN_TREE at it
TREE = os.path.abspath(os.environ["PN_TREE"]) if os.environ.get("PN_TREE") else ""
DECK = os.path.join("tests", "cases", "pn_tank.sp")
TUNE_DECK = os.path.join("tests", "cases", "pn_tank_tune.sp")
BOLTZMANN = 1.380649e-23
OFFSET = 1e6

if TREE:
    sys.path.insert(0, os.path.join(TREE, "tools"))
    import phase_noise  # noqa: E402
    from merge_fingers import number  # noqa: E402


def deck_values(deck=DECK):
    values = {}
    with open(os.path.join(TREE, deck)) as handle:
        for line in handle:
            if line.startswith(".param ind="):
                values.update((key, number(value)) for key, value in re.findall(r"(\w+)=(\S+)", line))
            elif line.startswith(".temp "):
                values["temp"] = float(line.split()[1])
    return values


def run_tool(*extra, ref="pn_ref.txt", imp="pn_imp.txt", log="pn_tank.log", folder=""):
    command = [sys.executable, os.path.join(TREE, "tools", "phase_noise.py"), "isf",
               "--ref", ref, "--imp", imp, "--log", log, "--loop", "lt#branch",
               "--coil", "nl", "tn", "lt#branch", "--temp", str(deck_values()["temp"]),
               "--supply", "vsense#branch", "--vdd", "1.8", *extra]
    return subprocess.run(command, cwd=os.path.join(TREE, folder), capture_output=True, text=True)


def figures(text):
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


@unittest.skipUnless(TREE, "run through tools/pn_test.sh, which simulates the tank deck first")
class TankKnownAnswer(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.result = run_tool()
        cls.values = figures(cls.result.stdout)
        cls.impulses = [(float(m[1]), float(m[2]), float(m[3])) for m in re.finditer(
            r"^impulse +\d+: phase +(\S+) deg, charge +(\S+) fC, shift +\S+ mrad, Gamma +(\S+),", cls.result.stdout, re.M)]
        deck = deck_values()
        cls.deck = deck
        # Gamma = cos(phase), Gamma_rms^2 = 1/2 and q_max = C V, and the series loss is a
        # parallel conductance R_s C / L at w0, so S = 4kT R_s C/L and
        # L = (1/2) S / (2 C^2 V^2 dw^2) = kT R_s / (L C V^2 dw^2).
        kelvin = deck["temp"] + 273.15
        cls.closed = 10 * math.log10(BOLTZMANN * kelvin * deck["rser"]
                                     / (deck["ind"] * deck["cap"] * deck["peak"] ** 2 * (2 * math.pi * OFFSET) ** 2))
        cls.f0 = 1 / (2 * math.pi * math.sqrt(deck["ind"] * deck["cap"]))

    def test_runs(self):
        self.assertEqual(self.result.returncode, 0, self.result.stderr)

    def test_gamma_is_cosine(self):
        self.assertEqual(len(self.impulses), 18)
        for phase, charge, gamma in self.impulses:
            with self.subTest(phase=phase, charge=charge):
                self.assertAlmostEqual(gamma, math.cos(math.radians(phase)), delta=0.1)

    def test_gamma_rms(self):
        self.assertAlmostEqual(self.values["gamma_rms"] ** 2, 0.5, delta=0.5 * 0.05)

    def test_charge_swing(self):
        self.assertAlmostEqual(self.values["q_max_fc"] * 1e-15 / (self.deck["cap"] * self.deck["peak"]), 1, delta=0.03)

    def test_frequency_and_loss(self):
        self.assertAlmostEqual(self.values["f0_ghz"] * 1e9 / self.f0, 1, delta=0.01)
        self.assertAlmostEqual(self.values["coil_series_ohm"] / self.deck["rser"], 1, delta=0.01)

    def test_phase_noise_closed_form(self):
        self.assertAlmostEqual(self.values["pn_1mhz_dbc"], self.closed, delta=1.0)

    def test_leeson_agrees(self):
        # one resistor and a cosine Gamma: Leeson with F = 1 is the same closed form
        self.assertEqual(self.values["leeson_noise_factor"], 1)
        self.assertAlmostEqual(self.values["leeson_1mhz_dbc"], self.closed, delta=1.0)

    def test_figure_of_merit(self):
        self.assertAlmostEqual(self.values["power_mw"], 1.8, delta=0.01)
        expected = self.values["pn_1mhz_dbc"] - 20 * math.log10(self.values["f0_ghz"] * 1e9 / OFFSET) + 10 * math.log10(1.8)
        self.assertAlmostEqual(self.values["fom_dbc"], expected, delta=0.05)

    def test_checks_pass(self):
        self.assertLess(self.values["lin_double_pct"], 5)
        self.assertLess(self.values["settle_pct"], 5)
        self.assertEqual(self.values["tune_loss_us"], 0)
        self.assertIn("counted as 0", self.result.stdout)


@unittest.skipUnless(TREE, "run through tools/pn_test.sh")
class BadInputs(unittest.TestCase):
    def setUp(self):
        self.work = os.path.join(TREE, "bad")
        shutil.rmtree(self.work, ignore_errors=True)
        os.makedirs(self.work)

    def assertFails(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("Error:", result.stderr)

    def test_missing_waveform(self):
        self.assertFails(run_tool(imp="bad/none.txt"))

    def test_garbled_waveform(self):
        with open(os.path.join(TREE, "pn_ref.txt")) as handle:
            lines = handle.readlines()
        lines[5000] = lines[5000].replace("e", "x", 1)
        with open(os.path.join(self.work, "garbled.txt"), "w") as handle:
            handle.writelines(lines)
        self.assertFails(run_tool(ref="bad/garbled.txt"))

    def test_truncated_waveform(self):
        with open(os.path.join(TREE, "pn_imp.txt")) as handle:
            lines = handle.readlines()
        with open(os.path.join(self.work, "short.txt"), "w") as handle:
            handle.writelines(lines[:len(lines) // 2])
        self.assertFails(run_tool(imp="bad/short.txt"))

    def test_log_without_impulses(self):
        with open(os.path.join(TREE, "pn_tank.log")) as handle:
            kept = [line for line in handle if "period" not in line]
        with open(os.path.join(self.work, "log.txt"), "w") as handle:
            handle.writelines(kept)
        self.assertFails(run_tool(log="bad/log.txt"))

    def test_wrong_column(self):
        self.assertFails(run_tool("--loop", "v(nowhere)"))


@unittest.skipUnless(TREE, "run through tools/pn_test.sh")
class CyclostationarySources(unittest.TestCase):
    # On a grid of phases, a = (1 + sin)/2: device one conducts g a, device two g (1 - a).
    def setUp(self):
        phase = 2 * np.pi * np.arange(phase_noise.BINS) / phase_noise.BINS
        self.sine, self.cosine = np.sin(phase), np.cos(phase)
        share = (1 + self.sine) / 2
        self.conductance = [(share, share), (1 - share, 1 - share)]

    def test_pair_density(self):
        # one: a (1 - a)^2 = (1 - s - s^2 + s^3)/8, so mean(cos^2 a (1 - a)^2) = (1/2 - 1/8)/8 = 3/64
        one, two = phase_noise.pair_densities(self.conductance, 1.0)
        self.assertAlmostEqual(np.mean(self.cosine ** 2 * one), 3 / 64, places=6)
        self.assertAlmostEqual(np.mean(self.cosine ** 2 * two), 3 / 64, places=6)
        # at the crossing the device carries half and passes half of its noise: (1/2)(1/2)^2
        self.assertAlmostEqual(one[0], 1 / 8, places=6)
        self.assertAlmostEqual(one[phase_noise.BINS // 4], 0, places=6)

    def test_tail(self):
        # steering (2a - 1)/2 = s/2; Gamma = cos + 0.2 sin: Gamma s/2 = 0.05 + sin(2x)/4 - 0.05 cos(2x)
        # DC 0.05^2 at the offset; second harmonic (1/16 + 0.05^2)/2 at 2 f0
        gamma = self.cosine + 0.2 * self.sine
        total, at_offset, _ = phase_noise.tail_noise(gamma, self.conductance, [100.0, 1.0, 2.0, 3.0, 4.0])
        self.assertAlmostEqual(at_offset, 0.0025 * 100, places=6)
        self.assertAlmostEqual(total, 0.25 + (1 / 16 + 0.0025) / 2 * 2.0, places=6)

    def test_pair_finder(self):
        netlist = os.path.join(TREE, "bad", "core.spice")
        os.makedirs(os.path.dirname(netlist), exist_ok=True)
        with open(netlist, "w") as handle:
            handle.write(".subckt cuelc_osc tp tn tail vss\nXM1 tp tn tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.15\n"
                         "XM2 tn tp tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.15\n.ends\n"
                         ".subckt cuelc_core tp tn iref vss\nXosc tp tn tail vss cuelc_osc\n"
                         "X3 tail iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1\n.ends\n")
        found = phase_noise.pair_devices(netlist)
        self.assertEqual(found["one"][0], "xosc.xm1")
        self.assertEqual(found["two"][0], "xosc.xm2")


@unittest.skipUnless(TREE, "run through tools/pn_test.sh, which simulates the lossy-capacitor deck in tune/")
class TuneKnownAnswer(unittest.TestCase):
    # The lossy capacitor (Cx with Rx in series) behind the probes is a parallel conductance
    # G_x = w^2 Cx^2 Rx / (1 + (w Cx Rx)^2) and a capacitance Cx / (1 + (w Cx Rx)^2), so
    # L = kT (G_s + G_x) / (C^2 V^2 dw^2) with G_s = R_s C / L, and its share is G_x / (G_s + G_x).
    @classmethod
    def setUpClass(cls):
        cls.result = run_tool("--tune", "vprp#branch", "vprn#branch", folder="tune")
        cls.values = figures(cls.result.stdout)
        deck = deck_values(TUNE_DECK)
        omega = 1 / math.sqrt(deck["ind"] * (deck["cap"] + deck["cx"]))
        for _ in range(20):
            loss_factor = 1 + (omega * deck["cx"] * deck["rx"]) ** 2
            capacitance = deck["cap"] + deck["cx"] / loss_factor
            omega = 1 / math.sqrt(deck["ind"] * capacitance)
        cls.conductance = omega ** 2 * deck["cx"] ** 2 * deck["rx"] / loss_factor
        coil = deck["rser"] * capacitance / deck["ind"]
        cls.share = cls.conductance / (coil + cls.conductance)
        kelvin = deck["temp"] + 273.15
        cls.closed = 10 * math.log10(BOLTZMANN * kelvin * (coil + cls.conductance)
                                     / (capacitance ** 2 * deck["peak"] ** 2 * (2 * math.pi * OFFSET) ** 2))

    def test_runs(self):
        self.assertEqual(self.result.returncode, 0, self.result.stderr)
        self.assertNotIn("counted as 0", self.result.stdout)

    def test_loss(self):
        self.assertAlmostEqual(self.values["tune_loss_us"] * 1e-6 / self.conductance, 1, delta=0.03)

    def test_share(self):
        self.assertAlmostEqual(self.values["share_tune_pct"] / 100, self.share, delta=0.03)

    def test_phase_noise_closed_form(self):
        self.assertAlmostEqual(self.values["pn_1mhz_dbc"], self.closed, delta=1.0)
        self.assertAlmostEqual(self.values["leeson_1mhz_dbc"], self.closed, delta=1.0)

    def test_missing_probe(self):
        result = run_tool("--tune", "vprp#branch", "vnowhere#branch", folder="tune")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("Error:", result.stderr)


if __name__ == "__main__":
    unittest.main()
