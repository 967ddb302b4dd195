import hashlib
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import plot_lna
from plot_lna import DatasheetError

NETLIST = """* lna
.subckt lna in out ibias vdd vss
XM1 y in vss vss sg13_lv_nmos w=152.24u l=0.13u ng=44
XRF y in vss rppd w=2u l=2.074u b=0
XM4 y ibias vdd vdd sg13_lv_pmos w=520u l=0.5u ng=104
XM2 c in vss vss sg13_lv_nmos w=449.8u l=0.13u ng=130
XM2C out vcas c vss sg13_lv_nmos w=449.8u l=0.13u ng=130
XM3 d3 y vss vss sg13_lv_nmos w=62.28u l=0.13u ng=18
XM6 d3 d3 vdd vdd sg13_lv_pmos w=126u l=0.25u ng=42
XM7 out d3 vdd vdd sg13_lv_pmos w=126u l=0.25u ng=42
XM5 out g5 s5 vdd sg13_lv_pmos w=1000u l=0.35u ng=200
XR5 vdd s5 vss rppd w=20u l=0.5u b=0
XRL out vcm vss rppd w=2u l=2.825u b=0
XCL vss vcm vss vss sg13_lv_nmos w=270u l=10u ng=27
XMS g5 vcm vss vss sg13_lv_nmos w=4u l=1u ng=2
XMR vref ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMC vcas ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
.ends lna
"""

S11 = {"name": "s11", "max": -10}
GAIN = {"name": "gain", "min": 12}


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = self.path / name
        path.write_text(text)
        return path


class WorstPoint(unittest.TestCase):
    def test_the_greatest_is_picked_in_both_orders(self):
        low, high = ("ss temp=85 vdd=1.08", 3.1, "dB", "schematic"), ("tt temp=27 vdd=1.2", 3.4, "dB", "schematic")
        self.assertEqual(plot_lna.worst([low, high], "max"), high)
        self.assertEqual(plot_lna.worst([high, low], "max"), high)

    def test_the_least_is_picked_in_both_orders(self):
        low, high = ("ss temp=85 vdd=1.08", 13.0, "dB", "schematic"), ("tt temp=27 vdd=1.2", 14.7, "dB", "schematic")
        self.assertEqual(plot_lna.worst([low, high], "min"), low)
        self.assertEqual(plot_lna.worst([high, low], "min"), low)


class Judgement(unittest.TestCase):
    def test_a_maximum_just_past_its_limit_misses_it(self):
        self.assertEqual(plot_lna.judged(S11, -9.99), ["misses limit"])
        self.assertEqual(plot_lna.judged(S11, -10.01), ["misses margin"])

    def test_a_maximum_just_past_its_margin_misses_it(self):
        self.assertEqual(plot_lna.judged(S11, -11.49), ["misses margin"])
        self.assertEqual(plot_lna.judged(S11, -11.51), [])

    def test_a_minimum_just_past_its_limit_and_margin(self):
        self.assertEqual(plot_lna.judged(GAIN, 11.99), ["misses limit"])
        self.assertEqual(plot_lna.judged(GAIN, 13.49), ["misses margin"])
        self.assertEqual(plot_lna.judged(GAIN, 13.51), [])

    def test_a_two_sided_row_misses_on_either_side(self):
        row = {"name": "out_dc", "min": -30, "max": 30}
        self.assertEqual(plot_lna.judged(row, 30.1), ["misses limit"])
        self.assertEqual(plot_lna.judged(row, -30.1), ["misses limit"])
        self.assertEqual(plot_lna.judged(row, 29.9), [])


class Values(Folder):
    def test_a_garbled_value_fails_with_its_line(self):
        path = self.write("values.csv", "row,where,value,unit,netlist\nnf,tt temp=27 vdd=1.2,3.1,dB,schematic\nnf,ss temp=85 vdd=1.08,x,dB,schematic\n")
        with self.assertRaisesRegex(DatasheetError, r"values.csv:3"):
            plot_lna.read_values(path)

    def test_a_value_that_is_not_finite_fails(self):
        path = self.write("values.csv", "row,where,value,unit,netlist\nnf,tt temp=27 vdd=1.2,nan,dB,schematic\n")
        with self.assertRaisesRegex(DatasheetError, "not finite"):
            plot_lna.read_values(path)

    def test_an_empty_file_fails(self):
        path = self.write("values.csv", "row,where,value,unit,netlist\n")
        with self.assertRaisesRegex(DatasheetError, "no values"):
            plot_lna.read_values(path)

    def test_a_missing_file_fails(self):
        with self.assertRaises(FileNotFoundError):
            plot_lna.read_values(self.path / "values.csv")

    def test_a_garbled_point_fails(self):
        with self.assertRaises(DatasheetError):
            plot_lna.point_folder("tt at 27")
        with self.assertRaises(DatasheetError):
            plot_lna.point_parts("tt at 27")
        self.assertEqual(plot_lna.point_folder("ss_fast_passives temp=-40 vdd=1.08"), "ss_fast_passives_temp_-40_vdd_1.08")


class Netlist(Folder):
    def test_the_drawn_netlist_is_accepted(self):
        ports, instances = plot_lna.read_netlist(self.write("lna.spice", NETLIST))
        plot_lna.check_topology(ports, instances, "lna.spice")

    def test_a_drawn_device_on_another_node_fails(self):
        ports, instances = plot_lna.read_netlist(self.write("lna.spice", NETLIST.replace("XM3 d3 y vss", "XM3 d3 in vss")))
        with self.assertRaisesRegex(DatasheetError, "XM3"):
            plot_lna.check_topology(ports, instances, "lna.spice")

    def test_a_device_in_no_block_fails(self):
        text = NETLIST.replace(".ends lna", "XNEW out vss vss vss sg13_lv_nmos w=1u l=1u ng=1\n.ends lna")
        ports, instances = plot_lna.read_netlist(self.write("lna.spice", text))
        with self.assertRaisesRegex(DatasheetError, "NEW"):
            plot_lna.check_topology(ports, instances, "lna.spice")

    def test_a_block_on_a_signal_node_fails(self):
        ports, instances = plot_lna.read_netlist(self.write("lna.spice", NETLIST.replace("XMS g5 vcm", "XMS g5 y")))
        with self.assertRaisesRegex(DatasheetError, "servo block also reaches y"):
            plot_lna.check_topology(ports, instances, "lna.spice")

    def test_other_ports_fail(self):
        ports, instances = plot_lna.read_netlist(self.write("lna.spice", NETLIST.replace("ibias vdd vss\n", "vdd ibias vss\n", 1)))
        with self.assertRaisesRegex(DatasheetError, "ports"):
            plot_lna.check_topology(ports, instances, "lna.spice")

    def test_a_netlist_without_the_subcircuit_fails(self):
        with self.assertRaisesRegex(DatasheetError, "no subcircuit lna"):
            plot_lna.read_netlist(self.write("lna.spice", NETLIST.replace(".subckt lna", ".subckt other")))

    def test_a_width_other_than_the_sizing_fails(self):
        _, instances = plot_lna.read_netlist(self.write("lna.spice", NETLIST))
        devices = [
            {"name": name, "kind": "nmos", "w_um": float(instance["parameters"]["w"][:-1]), "l_um": float(instance["parameters"]["l"][:-1])}
            for name, instance in instances.items()
        ]
        for device in devices:
            if "ng" in instances[device["name"]]["parameters"]:
                device["fingers"] = int(instances[device["name"]]["parameters"]["ng"])
        plot_lna.check_sizing(devices, instances, "lna.spice")
        devices[0]["w_um"] += 0.01
        with self.assertRaisesRegex(DatasheetError, "XM1 has w"):
            plot_lna.check_sizing(devices, instances, "lna.spice")

    def test_an_instance_missing_from_the_sizing_fails(self):
        _, instances = plot_lna.read_netlist(self.write("lna.spice", NETLIST))
        with self.assertRaisesRegex(DatasheetError, "not in the sizing"):
            plot_lna.check_sizing([], instances, "lna.spice")


class Inputs(Folder):
    def test_a_file_changed_since_the_run_fails(self):
        path = self.write("bench.sp", "title\n.end\n")
        digest = hashlib.sha256(path.read_bytes()).hexdigest()
        plot_lna.check_inputs({"inputs": {str(path): digest}})
        path.write_text("title\n* changed\n.end\n")
        with self.assertRaisesRegex(DatasheetError, "rerun signoff run"):
            plot_lna.check_inputs({"inputs": {str(path): digest}})

    def test_a_file_removed_since_the_run_fails(self):
        with self.assertRaisesRegex(DatasheetError, "rerun signoff run"):
            plot_lna.check_inputs({"inputs": {str(self.path / "gone.sp"): "0" * 64}})


class Curves(Folder):
    def test_a_short_line_fails_with_its_line(self):
        path = self.write("curves.txt", " frequency nf_curve\n 2e8 3.1\n 3e8\n")
        with self.assertRaisesRegex(DatasheetError, "curves.txt:3"):
            plot_lna.read_curves(path)

    def test_a_missing_file_fails(self):
        with self.assertRaisesRegex(DatasheetError, "not written"):
            plot_lna.read_curves(self.path / "curves.txt")

    def test_a_deck_with_other_control_ends_than_its_bench_fails_before_ngspice(self):
        run = self.path / "run"
        run.mkdir()
        (run / "run.sp").write_text("title\n.control\n.endc\n.control\n.endc\n.end\n")
        (run / "cells.spice").write_text("")
        kit = self.path / "kit" / Path(plot_lna.SPICEINIT).parent
        kit.mkdir(parents=True)
        (self.path / "kit" / plot_lna.SPICEINIT).write_text("")
        with self.assertRaisesRegex(DatasheetError, "2 .endc lines, 1 expected"):
            plot_lna.rerun("ac", run, self.path / "scratch", self.path / "kit")
        (run / "run.sp").write_text("title\n.control\n.endc\n.end\n")
        with self.assertRaisesRegex(DatasheetError, "1 .endc lines, 2 expected"):
            plot_lna.rerun("noise", run, self.path / "scratch", self.path / "kit")


ROWS = [
    {"name": "nf_mismatch", "figure": "noise.nf_db", "max": 3.5, "samples": 2},
    {"name": "nf", "figure": "noise.nf_db", "max": 3.5},
    {"name": "out_dc", "figure": "op.out_error_mv", "min": -30, "max": 30},
    {"name": "headroom", "figure": "op.headroom_mv", "min": 50},
    {"name": "supply_current", "figure": "op.idd_ma", "max": 14},
]
FIGURES = {"temp_c": 27.0, "nf_db": 3.4, "cancel_100m": 7.06, "cancel_2g": 7.84, "idd_ma": 12.1, "out_error_mv": 3.2, "headroom_mv": 84.6}


def log_text(figures, device="xm2"):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 51"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    if device:
        lines.append(f"headroom set by {device}")
    return "\n".join(lines) + "\n"


def sample(number, **changes):
    figures = dict(FIGURES, **changes)
    return {"sample": number, "path": Path(f"tt_sample_{number}/run.log"), "figures": figures, "device": "XM2"}


class Samples(Folder):
    def write_samples(self, logs):
        for number, text in logs.items():
            folder = self.path / f"tt_sample_{number}"
            folder.mkdir()
            (folder / "run.log").write_text(text)

    def values(self, nf_by_sample):
        return {"nf_mismatch": [(f"tt sample {number}", nf, "dB", "schematic") for number, nf in nf_by_sample.items()]}

    def test_every_printed_figure_is_read_in_sample_order(self):
        self.write_samples({1: log_text(FIGURES), 2: log_text(dict(FIGURES, nf_db=3.6), "xmc")})
        samples = plot_lna.read_samples(ROWS[0], self.values({2: 3.6, 1: 3.4}), self.path)
        self.assertEqual([s["sample"] for s in samples], [1, 2])
        self.assertEqual(samples[1]["figures"], dict(FIGURES, nf_db=3.6))
        self.assertEqual(samples[1]["device"], "XMC")

    def test_a_garbled_repeated_or_infinite_figure_fails_with_its_line(self):
        for text, message in (
            (log_text(FIGURES).replace("nf_db = 3.4", "nf_db = 3.4x"), r"run.log:\d+: nf_db = 3.4x is not a number"),
            (log_text(FIGURES).replace("idd_ma = 12.1", "idd_ma = nan"), "not finite"),
            (log_text(FIGURES) + "idd_ma = 12.2\n", "idd_ma printed twice"),
        ):
            with self.subTest(message):
                path = self.write("run.log", text)
                with self.assertRaisesRegex(DatasheetError, message):
                    plot_lna.read_sample_log(path)

    def test_a_missing_log_or_headroom_device_fails(self):
        with self.assertRaisesRegex(DatasheetError, "no log"):
            plot_lna.read_sample_log(self.path / "run.log")
        path = self.write("run.log", log_text(FIGURES, device=None))
        with self.assertRaisesRegex(DatasheetError, "0 devices named"):
            plot_lna.read_sample_log(path)

    def test_a_sample_short_or_unlike_signoff_fails(self):
        self.write_samples({1: log_text(FIGURES), 2: log_text(FIGURES)})
        with self.assertRaisesRegex(DatasheetError, "1 nf_mismatch values for 2 samples"):
            plot_lna.read_samples(ROWS[0], self.values({1: 3.4}), self.path)
        with self.assertRaisesRegex(DatasheetError, "nf_db = 3.4 against 3.41"):
            plot_lna.read_samples(ROWS[0], self.values({1: 3.4, 2: 3.41}), self.path)
        with self.assertRaisesRegex(DatasheetError, "tt_sample_3/run.log: no log"):
            plot_lna.read_samples(ROWS[0], self.values({1: 3.4, 3: 3.4}), self.path)

    def test_samples_printing_other_or_undescribed_figures_fail(self):
        shorter = {name: value for name, value in FIGURES.items() if name != "cancel_2g"}
        self.write_samples({1: log_text(FIGURES), 2: log_text(shorter)})
        with self.assertRaisesRegex(DatasheetError, "prints cancel_2g unlike"):
            plot_lna.read_samples(ROWS[0], self.values({1: 3.4, 2: 3.4}), self.path)
        (self.path / "tt_sample_2" / "run.log").write_text(log_text(dict(FIGURES, new_mv=1.0)))
        (self.path / "tt_sample_1" / "run.log").write_text(log_text(dict(FIGURES, new_mv=1.0)))
        with self.assertRaisesRegex(DatasheetError, "new_mv not described"):
            plot_lna.read_samples(ROWS[0], self.values({1: 3.4, 2: 3.4}), self.path)


class Spread(unittest.TestCase):
    def test_mean_and_sigma_by_hand(self):
        samples = [sample(k + 1, idd_ma=value) for k, value in enumerate([1.0, 2.0, 3.0, 4.0])]
        mean, sigma = plot_lna.spread(samples, "idd_ma")
        self.assertAlmostEqual(mean, 2.5)
        self.assertAlmostEqual(sigma, (5.0 / 3.0) ** 0.5)
        with self.assertRaisesRegex(DatasheetError, "a spread needs two"):
            plot_lna.spread(samples[:1], "idd_ma")

    def test_the_least_headroom_is_worst_in_both_orders(self):
        low, high = sample(1, headroom_mv=51.0), sample(2, headroom_mv=84.0)
        window = plot_lna.window_of(ROWS, "headroom_mv")
        for order in ([low, high], [high, low]):
            self.assertEqual(plot_lna.worst_samples(order, "headroom_mv", window), [("least", low)])

    def test_the_greatest_nf_is_worst_in_both_orders(self):
        low, high = sample(1, nf_db=3.3), sample(2, nf_db=3.57)
        window = plot_lna.window_of(ROWS, "nf_db")
        for order in ([low, high], [high, low]):
            self.assertEqual(plot_lna.worst_samples(order, "nf_db", window), [("greatest", high)])

    def test_a_two_sided_window_and_no_window_give_both_ends_in_both_orders(self):
        low, high = sample(1, out_error_mv=-8.0, cancel_2g=7.0), sample(2, out_error_mv=12.0, cancel_2g=7.9)
        for order in ([low, high], [high, low]):
            window = plot_lna.window_of(ROWS, "out_error_mv")
            self.assertEqual(plot_lna.worst_samples(order, "out_error_mv", window), [("least", low), ("greatest", high)])
            self.assertIsNone(plot_lna.window_of(ROWS, "cancel_2g"))
            self.assertEqual(plot_lna.worst_samples(order, "cancel_2g", None), [("least", low), ("greatest", high)])

    def test_values_just_past_each_window_leave_it(self):
        for name, inside, past in (
            ("nf_db", 3.499, 3.501),
            ("headroom_mv", 50.01, 49.99),
            ("out_error_mv", 29.99, 30.01),
            ("out_error_mv", -29.99, -30.01),
            ("idd_ma", 13.99, 14.01),
        ):
            with self.subTest(name=name, past=past):
                window = plot_lna.window_of(ROWS, name)
                self.assertFalse(plot_lna.outside(window, inside))
                self.assertTrue(plot_lna.outside(window, past))

    def test_a_window_row_that_is_missing_or_of_another_figure_fails(self):
        with self.assertRaisesRegex(DatasheetError, "no row headroom"):
            plot_lna.window_of([row for row in ROWS if row["name"] != "headroom"], "headroom_mv")
        other = [dict(row, figure="op.idd_ma") if row["name"] == "headroom" else row for row in ROWS]
        with self.assertRaisesRegex(DatasheetError, "no row headroom"):
            plot_lna.window_of(other, "headroom_mv")

    def test_the_table_lists_each_sample_outside_a_window(self):
        samples = [sample(1), sample(2, nf_db=3.57, headroom_mv=49.0), sample(3, out_error_mv=-31.0)]
        lines, leaving = plot_lna.mismatch_table(samples, ROWS)
        self.assertEqual(len(lines), 2 + len(FIGURES))
        self.assertEqual([(number, name) for number, name, *_ in leaving], [(2, "headroom_mv"), (2, "nf_db"), (3, "out_error_mv")])
        headroom = next(line for line in lines if "`headroom_mv`" in line)
        self.assertIn("least 49.00 on M2 (sample 2)", headroom)
        self.assertTrue(headroom.endswith("| at least 50 mV | 2 |"), headroom)

    def test_only_one_sampled_row_is_taken(self):
        self.assertEqual(plot_lna.mismatch_row(ROWS)["name"], "nf_mismatch")
        with self.assertRaisesRegex(DatasheetError, "2 rows with samples"):
            plot_lna.mismatch_row(ROWS + [dict(ROWS[1], samples=40)])


class Document(Folder):
    def test_a_missing_marker_fails(self):
        text = "".join(f"<!-- generated: {name} begin -->\n<!-- generated: {name} end -->\n" for name in plot_lna.SECTIONS)
        generated = {name: [f"new {name}"] for name in plot_lna.SECTIONS}
        document = self.write("lna.md", text)
        plot_lna.replace_sections(document, generated)
        self.assertIn("new results", document.read_text())
        document.write_text(text.replace("<!-- generated: results end -->\n", ""))
        with self.assertRaisesRegex(DatasheetError, "results"):
            plot_lna.replace_sections(document, generated)

    def test_markers_out_of_order_fail(self):
        text = "".join(f"<!-- generated: {name} end -->\n<!-- generated: {name} begin -->\n" for name in plot_lna.SECTIONS)
        with self.assertRaisesRegex(DatasheetError, "out of order"):
            plot_lna.replace_sections(self.write("lna.md", text), {name: [] for name in plot_lna.SECTIONS})


if __name__ == "__main__":
    unittest.main()
