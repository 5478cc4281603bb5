#!/usr/bin/env python3
"""himtherm model and parameter generator tests"""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import himtherm_params  # noqa: E402

MODEL = ROOT / "build" / "model" / "model_tb"
N_CONV = 2500
N_SUM = N_CONV * (N_CONV + 1) // 2
K_OVER_Q = 8.617333e-5
TEMPS = (-40, -20, 0, 25, 45, 65, 85, 105)

# A made-up design with a known answer: ΔVBE = (kT/q)·ln 32 on a 470 fF packet, and a VBE on a
# 66.7 fF unit that sums with it to 80 fC at every temperature, so μ is exactly linear in T.
C_PACKET = 470.0
C_UNIT = 66.7
TOTAL_FC = 80.0
C_INT1 = 4000.0
SLOPE_C = TOTAL_FC / (C_PACKET * K_OVER_Q * math.log(32))
OFFSET_C = 273.15


def dvbe_fc(temp_c, ratio=32.0):
    return C_PACKET * K_OVER_Q * (temp_c + 273.15) * math.log(ratio)


def charge_line(temp_c, vdd, dvbe_ab, dvbe_ba, vbe_a, vbe_b, offset=0.0):
    # The runs print each packet with the cycle's offset charge in it
    return (f"charges temp={temp_c} vdd={vdd} c_int1_ff={C_INT1} q_offset={offset} "
            f"q_dvbe_ab={dvbe_ab + offset} q_dvbe_ba={dvbe_ba + offset} "
            f"q_vbe_a={vbe_a - offset} q_vbe_b={vbe_b - offset} "
            f"dvbe_ab_mv={1000 * dvbe_ab / C_PACKET} dvbe_ba_mv={1000 * dvbe_ba / C_PACKET} "
            f"v_long_a={vbe_a / C_UNIT} v_long_b={vbe_b / C_UNIT}")


def ideal_run(corner="known", temps=(-40, 25, 105), vdd=1.2, vbe_shift=None, ratios=(32.0, 32.0),
              scale_ab=1.0):
    lines = [f"run corner={corner} seed=0"]
    for temp_c in temps:
        dvbe = dvbe_fc(temp_c)
        vbe = TOTAL_FC - dvbe
        if vbe_shift:
            vbe += vbe_shift(temp_c)
        lines.append(charge_line(temp_c, vdd, scale_ab * dvbe_fc(temp_c, ratios[0]), dvbe_fc(temp_c, ratios[1]),
                                 vbe, vbe))
    lines.append("ota1 gain=1e6 noise_dvbe_fc=0 noise_vbe_fc=0 c_vg_dvbe_ff=1000 c_vg_vbe_ff=100")
    return "\n".join(lines) + "\n"


def run_model(params, plan_lines, folder):
    plan = Path(folder) / "test.plan"
    plan.write_text("\n".join(plan_lines) + "\n")
    return subprocess.run([str(MODEL), f"+params={params}", f"+plan={plan}"], capture_output=True, text=True)


def read_codes(result):
    codes = {}
    for line in result.stdout.splitlines():
        if line.startswith("reading "):
            fields = dict(item.split("=") for item in line.split()[1:])
            codes[round(float(fields["temp"]))] = int(fields["code"])
    return codes


class ModelCase(unittest.TestCase):

    def setUp(self):
        if not MODEL.is_file():
            self.fail(f"{MODEL} is not built; run make model")
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def params_of(self, text, name="run.txt"):
        run = self.path / name
        run.write_text(text)
        self.assertEqual(himtherm_params.main(["params", str(run), "--out", str(self.path)]), 0)
        corner = text.split()[1].split("=")[1]
        return self.path / f"{corner}_seed0.params"

    def codes_at(self, params, temps=TEMPS):
        result = run_model(params, [f"read {t} 1.2 1" for t in temps], self.path)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        codes = read_codes(result)
        self.assertEqual(sorted(codes), sorted(temps))
        return codes


class KnownTemperature(ModelCase):

    def test_reads_known_temperature(self):
        print("model test: known ΔVBE and VBE, -40 to 105 °C", flush=True)
        codes = self.codes_at(self.params_of(ideal_run()))
        for temp_c, code in codes.items():
            reading = SLOPE_C * code / N_SUM - OFFSET_C
            self.assertLess(abs(reading - temp_c), 0.05, f"{temp_c} °C read as {reading:.3f} °C")

    def test_doubled_packet_fails(self):
        print("model test: a doubled ΔVBE charge must be seen", flush=True)
        codes = self.codes_at(self.params_of(ideal_run(scale_ab=2.0)))
        worst = max(abs(SLOPE_C * code / N_SUM - OFFSET_C - t) for t, code in codes.items())
        self.assertGreater(worst, 5.0)

    def test_swapped_sign_fails(self):
        print("model test: a VBE charge of the wrong sign must be refused", flush=True)
        text = ideal_run()
        lines = []
        for line in text.splitlines():
            if line.startswith("charges"):
                fields = dict(item.split("=", 1) for item in line.split()[1:])
                line = line.replace(f"q_vbe_a={fields['q_vbe_a']}", f"q_vbe_a={-float(fields['q_vbe_a'])}")
            lines.append(line)
        run = self.path / "swapped.txt"
        run.write_text("\n".join(lines) + "\n")
        self.assertEqual(himtherm_params.main(["params", str(run), "--out", str(self.path)]), 1)

    def test_ptat_shift_trims_out(self):
        # A VBE shifted by a PTAT term (design review R8) trims out with the reference-term trim
        print("model test: a PTAT-shifted VBE after the one-point trim", flush=True)
        shift = lambda temp_c: 0.004 * (temp_c + 273.15)  # noqa: E731
        codes = self.codes_at(self.params_of(ideal_run(vbe_shift=shift)))
        mu_25 = codes[25] / N_SUM
        mu_target = (25 + OFFSET_C) / SLOPE_C
        k_trim = 1 / mu_target - 1 / mu_25
        untrimmed = max(abs(SLOPE_C * code / N_SUM - OFFSET_C - t) for t, code in codes.items())
        self.assertGreater(untrimmed, 2.0)
        for temp_c, code in codes.items():
            mu = code / N_SUM
            reading = SLOPE_C * mu / (1 + k_trim * mu) - OFFSET_C
            self.assertLess(abs(reading - temp_c), 0.05, f"{temp_c} °C read as {reading:.3f} °C")

    def test_role_pointers_at_half(self):
        # With a 10% npn area mismatch the two cell orders differ by about 2.7%; near μ = 0.5 the
        # pointers must still alternate them (design review R2)
        print("model test: 10% npn area mismatch near μ = 0.5", flush=True)
        ratios = (32 * 1.1, 32 / 1.1)
        codes = self.codes_at(self.params_of(ideal_run(ratios=ratios)), temps=(0, 5, 10, 15, 20))
        for temp_c, code in codes.items():
            dvbe = (dvbe_fc(temp_c, ratios[0]) + dvbe_fc(temp_c, ratios[1])) / 2
            vbe = TOTAL_FC - dvbe_fc(temp_c)
            expected = dvbe / (dvbe + vbe)
            self.assertLess(abs(code / N_SUM - expected) * SLOPE_C, 0.05, f"at {temp_c} °C")


class TwoTemperatures(ModelCase):

    def test_curvature_from_typical(self):
        # A mismatch sample runs two temperatures and takes the T·ln(T) terms of a typical run
        print("model test: two temperatures with the typical run's curvature", flush=True)
        bend = lambda temp_c: 2.0 * (temp_c + 273.15) / 298.15 * math.log((temp_c + 273.15) / 298.15)  # noqa: E731
        typical = self.params_of(ideal_run(corner="typical", temps=(-40, 25, 105), vbe_shift=bend), "typical.txt")
        two = self.path / "two.txt"
        two.write_text(ideal_run(corner="two", temps=(-40, 105), vbe_shift=bend))
        self.assertEqual(himtherm_params.main(["params", str(two), "--out", str(self.path),
                                               "--curvature", str(typical)]), 0)
        three_codes = self.codes_at(typical)
        two_codes = self.codes_at(self.path / "two_seed0.params")
        straight = self.path / "straight.txt"
        straight.write_text(ideal_run(corner="straight", temps=(-40, 105)))
        self.assertEqual(himtherm_params.main(["params", str(straight), "--out", str(self.path),
                                               "--curvature", str(typical)]), 0)
        bent_codes = self.codes_at(self.path / "straight_seed0.params")
        for temp_c in TEMPS:
            self.assertLess(abs(three_codes[temp_c] - two_codes[temp_c]) / N_SUM * SLOPE_C, 0.02,
                            f"at {temp_c} °C")
        # a straight VBE given the bent one's curvature must read differently in between
        self.assertGreater(max(abs(bent_codes[t] - self.codes_at(self.params_of(ideal_run()))[t])
                               for t in (0, 25, 45)) / N_SUM * SLOPE_C, 0.1)

    def test_two_temperatures_need_curvature(self):
        print("generator test: two temperatures without a typical run", flush=True)
        run = self.path / "two.txt"
        run.write_text(ideal_run(temps=(-40, 105)))
        self.assertEqual(himtherm_params.main(["params", str(run), "--out", str(self.path)]), 1)


class GeneratorOrder(ModelCase):

    def test_corners_in_both_orders(self):
        print("generator test: two unequal corners in both orders", flush=True)
        slow = ideal_run(corner="slow", vdd=1.08)
        fast = ideal_run(corner="fast", temps=(105, -40, 25), vdd=1.32,
                         vbe_shift=lambda t: 0.5 + 0.01 * t)
        (self.path / "slow.txt").write_text(slow)
        (self.path / "fast.txt").write_text(fast)
        first = self.path / "first"
        second = self.path / "second"
        self.assertEqual(himtherm_params.main(["params", str(self.path / "slow.txt"), str(self.path / "fast.txt"),
                                               "--out", str(first)]), 0)
        self.assertEqual(himtherm_params.main(["params", str(self.path / "fast.txt"), str(self.path / "slow.txt"),
                                               "--out", str(second)]), 0)
        for name in ("slow_seed0.params", "fast_seed0.params"):
            self.assertEqual((first / name).read_text(), (second / name).read_text(), name)
        self.assertNotEqual((first / "slow_seed0.params").read_text().split("point", 1)[1],
                            (first / "fast_seed0.params").read_text().split("point", 1)[1])


class BadFiles(ModelCase):

    def expect_refused(self, params, words):
        result = run_model(params, ["read 25 1.2 1"], self.path)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("reading ", result.stdout)
        self.assertIn(words, result.stdout + result.stderr)

    def test_missing_file(self):
        print("model test: a missing parameter file", flush=True)
        self.expect_refused(self.path / "none.params", "cannot open parameter file")

    def test_truncated_file(self):
        print("model test: a truncated parameter file", flush=True)
        text = self.params_of(ideal_run()).read_text()
        cut = self.path / "cut.params"
        cut.write_text(text[: len(text) * 2 // 3])
        self.expect_refused(cut, "himtherm_model:")

    def test_garbled_file(self):
        print("model test: a garbled parameter file", flush=True)
        text = self.params_of(ideal_run()).read_text()
        garbled = self.path / "garbled.params"
        garbled.write_text(text.replace("point -40", "point minus40", 1))
        self.expect_refused(garbled, "a point needs 11 numbers")

    def test_garbled_run(self):
        print("generator test: a garbled charges line", flush=True)
        run = self.path / "garbled.txt"
        run.write_text(ideal_run().replace("q_vbe_b=", "q_vbe_b=x", 1))
        self.assertEqual(himtherm_params.main(["params", str(run), "--out", str(self.path)]), 1)

    def test_missing_run(self):
        print("generator test: a missing run file", flush=True)
        self.assertEqual(himtherm_params.main(["params", str(self.path / "none.txt"), "--out", str(self.path)]), 1)


if __name__ == "__main__":
    unittest.main(verbosity=2)
