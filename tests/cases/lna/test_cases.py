import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import cases  # noqa: E402
import rawfile  # noqa: E402
import shares  # noqa: E402
from limits import LimitError, Limits  # noqa: E402

TINY = HERE / "raw" / "tiny.raw"
REVERSED = HERE / "raw" / "tiny_reversed.raw"
LOCKED = HERE.parents[2] / "signoff" / "lna.limits.toml"


def patched(text, old, new):
    if old not in text:
        raise AssertionError(f"the fixture has no {old!r}")
    return text.replace(old, new, 1)


class Scratch:
    def __enter__(self):
        self.folder = tempfile.TemporaryDirectory()
        return Path(self.folder.name)

    def __exit__(self, *exception):
        self.folder.cleanup()


# RAW FILE
class RawFileTest(unittest.TestCase):
    def test_reads_every_vector_and_keeps_repeated_names(self):
        plot = rawfile.read_ascii_raw(TINY)
        self.assertEqual(plot.points, 2)
        self.assertEqual(len(plot.names), 11)
        self.assertEqual(plot.names.count("onoise_n.xlna.xm1.nsg13_lv_nmos_flicker"), 2)
        self.assertEqual(plot.vector("frequency"), [2e8, 2e9])

    def test_a_missing_file_fails(self):
        with self.assertRaises(rawfile.RawError):
            rawfile.read_ascii_raw(HERE / "raw" / "missing.raw")

    def test_garbled_files_fail(self):
        text = TINY.read_text()
        garbles = {
            "truncated": text[: text.rindex("\t1e-09")],
            "word": patched(text, "\t2e-09\n", "\tabc\n"),
            "nan": patched(text, "\t2e-09\n", "\tnan\n"),
            "index": patched(text, " 1\t2000000000.0", " 7\t2000000000.0"),
            "count": patched(text, "No. Variables: 11", "No. Variables: 12"),
            "points": patched(text, "No. Points: 2", "No. Points: 3"),
            "complex": patched(text, "Flags: real", "Flags: complex"),
            "no values": text.replace("Values:", "Valuez:"),
            "empty": "",
        }
        with Scratch() as folder:
            for name, garbled in garbles.items():
                path = folder / f"{name.replace(' ', '_')}.raw"
                path.write_text(garbled)
                with self.subTest(name), self.assertRaises(rawfile.RawError):
                    rawfile.read_ascii_raw(path)


# SHARES
class ShareTest(unittest.TestCase):
    def test_shares_add_up_and_count_each_generator_once(self):
        plot = rawfile.read_ascii_raw(TINY)
        first = shares.device_shares(plot, 0)
        # Powers in nV^2/Hz: source 16, M1 1 + 1 + 2 = 4, RF 4, of 24
        self.assertAlmostEqual(first["Rsource"], 16 / 24, places=12)
        self.assertAlmostEqual(first["M1"], 4 / 24, places=12)
        self.assertAlmostEqual(first["RF"], 4 / 24, places=12)
        self.assertAlmostEqual(sum(first.values()), 1.0, places=12)
        second = shares.device_shares(plot, 1)
        for device in ("Rsource", "M1", "RF"):
            self.assertAlmostEqual(second[device], 1 / 3, places=12)

    def test_a_generator_sum_that_misses_its_total_fails(self):
        text = patched(TINY.read_text(), "\t1.4142135623730953e-09\n", "\t2e-09\n")
        with Scratch() as folder:
            path = folder / "parts.raw"
            path.write_text(text)
            with self.assertRaises(shares.ShareError):
                shares.device_shares(rawfile.read_ascii_raw(path), 0)

    def test_devices_that_miss_the_total_fail(self):
        text = patched(TINY.read_text(), "\t4.898979485566356e-09\n", "\t6e-09\n")
        with Scratch() as folder:
            path = folder / "total.raw"
            path.write_text(text)
            with self.assertRaises(shares.ShareError):
                shares.device_shares(rawfile.read_ascii_raw(path), 0)

    def test_generators_of_one_device(self):
        parts = shares.generator_shares(rawfile.read_ascii_raw(TINY), 0, "M1")
        self.assertEqual(set(parts), {"flicker", "idid"})
        self.assertAlmostEqual(parts["flicker"], 2 / 24, places=12)
        self.assertAlmostEqual(parts["idid"], 2 / 24, places=12)

    def test_the_noise_factor_is_the_benchs(self):
        # The fixture's inoise puts the source at 290 K, so F is total over source power
        factors = shares.noise_factor_290(rawfile.read_ascii_raw(TINY))
        self.assertAlmostEqual(factors[0], 24 / 16, places=9)
        self.assertAlmostEqual(factors[1], 12 / 4, places=9)

    def test_the_worst_frequency_in_both_orders(self):
        for path, expected in ((TINY, 1), (REVERSED, 0)):
            plot = rawfile.read_ascii_raw(path)
            worst = shares.worst_index(shares.noise_factor_290(plot))
            self.assertEqual(worst, expected, path.name)
            self.assertEqual(plot.vector("frequency")[worst], 2e9)
        self.assertEqual(shares.worst_index([1.2, 1.5]), 1)
        self.assertEqual(shares.worst_index([1.5, 1.2]), 0)
        self.assertEqual(shares.worst_index([1.5, 1.5]), 0)
        with self.assertRaises(shares.ShareError):
            shares.worst_index([])
        with self.assertRaises(shares.ShareError):
            shares.worst_index([1.2, math.nan])

    def test_the_nearest_frequency_in_both_orders(self):
        self.assertEqual(shares.nearest_index([3.9e8, 4.05e8], 4e8), 1)
        self.assertEqual(shares.nearest_index([4.05e8, 3.9e8], 4e8), 0)

    def test_a_plot_without_device_vectors_fails(self):
        with self.assertRaises(shares.ShareError):
            shares.contributions(["frequency", "onoise_spectrum", "inoise_spectrum"])

    def test_devices_are_named_after_the_lna_instance(self):
        self.assertEqual(shares.device_of("onoise_n.xlna.xm2c.nsg13_lv_nmos", "xlna"), "M2C")
        self.assertEqual(shares.device_of("onoise_r.xlna.xct.r1", "xlna"), "CT")
        self.assertEqual(shares.device_of("onoise_rsource", "xlna"), "Rsource")
        with self.assertRaises(shares.ShareError):
            shares.device_of("onoise_n.xother.xm1.nsg13_lv_nmos", "xlna")

    def test_a_divider_against_its_closed_form(self):
        deck = "\n".join([
            "divider",
            "V1 in 0 dc 0 ac 1",
            "R1 in out 100",
            "R2 out 0 300",
            ".control",
            "noise v(out) v1 dec 2 1k 10k 1",
            "setplot noise1",
            "set filetype=ascii",
            "write divider.raw",
            ".endc",
            ".end",
        ]) + "\n"
        with Scratch() as folder:
            (folder / "divider.sp").write_text(deck)
            subprocess.run(["ngspice", "-b", "divider.sp"], cwd=folder, check=True, capture_output=True)
            plot = rawfile.read_ascii_raw(folder / "divider.raw")
        # Each resistor's noise reaches out through the other as a divider: R1 R2^2 and R2 R1^2 over (R1 + R2)^2
        parallel = 100 * 300 / 400
        total = 4 * shares.BOLTZMANN * 300.15 * parallel
        for point in range(plot.points):
            found = shares.device_shares(plot, point)
            self.assertAlmostEqual(found["R1"], 300 / 400, places=6)
            self.assertAlmostEqual(found["R2"], 100 / 400, places=6)
            self.assertAlmostEqual(plot.vector("onoise_spectrum")[point] ** 2 / total, 1.0, places=6)


# LIMITS AND VERDICTS
class LimitTest(unittest.TestCase):
    def test_rows_just_past_their_limits(self):
        limits = Limits(LOCKED)
        nf = limits.row("noise.nf_db")
        self.assertTrue(nf.met(3.4999))
        self.assertFalse(nf.met(3.5001))
        for figure in ("psrr.psrr_10m_db", "psrr.psrr_500m_db"):
            self.assertTrue(limits.row(figure).met(20.0001))
            self.assertFalse(limits.row(figure).met(19.9999))

    def test_a_missing_or_garbled_limits_file_fails(self):
        with self.assertRaises(LimitError):
            Limits(HERE / "missing.toml")
        with Scratch() as folder:
            path = folder / "garbled.toml"
            path.write_text("[[corner]\nname = ")
            with self.assertRaises(LimitError):
                Limits(path)

    def test_m1_just_past_one_percent_in_both_orders(self):
        self.assertTrue(cases.m1_under_limit([0.0099, 0.0]))
        self.assertFalse(cases.m1_under_limit([0.0101, 0.0]))
        self.assertFalse(cases.m1_under_limit([0.0, 0.0101]))
        self.assertFalse(cases.m1_under_limit([0.01, 0.0]))


# RUNS AND DOCUMENT
class RunTest(unittest.TestCase):
    def test_a_log_with_an_error_or_without_its_figure_fails(self):
        good = "temp_c = 8.5e+01\nnf_db = 4.4e+00\n"
        self.assertEqual(cases.figures_of(good, ("nf_db",), "log"), {"nf_db": 4.4})
        for log in (good + "Error: no such vector\n", "temp_c = 85\n", "nf_db = nan\n", "nf_db = 4.4x\n"):
            with self.subTest(log), self.assertRaises(cases.CaseError):
                cases.figures_of(log, ("nf_db",), "log")

    def test_the_bench_text_is_kept_whole(self):
        bench = (HERE.parents[2] / "benches" / "noise.sp").read_text()
        point = cases.Point("tt", "tt", "typ", "typ", 1.2, 27.0)
        extra = cases.raw_lines("noise.raw")
        deck = cases.compose(bench, point, "lna.spice", "/kit", extra).splitlines()
        self.assertEqual(deck[0], bench.splitlines()[0])
        start = deck.index(".include lna.spice") + 1
        endc = len(deck) - 1 - deck[::-1].index(".endc")
        self.assertEqual(deck[endc - len(extra) : endc], extra)
        self.assertEqual(deck[start : endc - len(extra)] + deck[endc:], bench.splitlines()[1:])
        self.assertIn(".lib /kit/cornerMOSlv.lib mos_tt", deck)

    def test_a_document_without_its_markers_fails(self):
        text = "a\n<!-- generated: shares -->\nold\n<!-- end generated: shares -->\nb\n"
        self.assertEqual(
            cases.fill(text, "shares", "new"),
            "a\n<!-- generated: shares -->\nnew\n<!-- end generated: shares -->\nb\n",
        )
        with self.assertRaises(cases.CaseError):
            cases.fill(text, "points", "new")

    def test_a_netlist_without_the_capacitor_fails(self):
        text = ".subckt lna in out ibias vdd vss\nXCB vss ibias vss vss sg13_lv_nmos w=1u l=10u ng=1\n.ends lna\n"
        netlist = cases.Netlist(text, "lna.spice")
        with self.assertRaises(cases.CaseError):
            cases.check_capacitor(netlist, "CB", "ibias", "pmos")
        with self.assertRaises(cases.CaseError):
            netlist.fields("CPC")


if __name__ == "__main__":
    unittest.main()
