import math
import os
import re
import shutil
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import bunstim_model as model  # noqa: E402
import load_sweep  # noqa: E402
import model_bench  # noqa: E402

CASES = os.path.join(HERE, "cases")
KT4 = 4 * 1.380649e-23 * 300.0


def case(name):
    return os.path.join(CASES, name)


def ideal_parameters(**changes):
    """A channel with flat sink curves, ideal taps at VCM +/- 100, 200, 300 mV, no offsets and no chain draw."""
    parameters = {
        "vhv": 5.0, "r_top_ohm": 0.0, "r_short_ohm": 0.0,
        "sink": {"voltage": [0.0, 10.0], "cathodic": [1.0, 1.0], "anodic": [1.0, 1.0], "curve_voltage": 2.5},
        "i_high": [200e-6 * code for code in range(1, 8)],
        "i_low": [50e-6 * code for code in range(1, 8)],
        "i_or_high": 75e-6, "i_pm_high": 80e-6, "i_or_low": 18.75e-6, "i_pm_low": 20e-6,
        "mismatch": 0.0, "mismatch_charge": 0.0, "modulation_share": 1.0, "regulation_share": 1.0,
        "chain": {"gain": 4.0, "opamp_offset": 0.0, "preamp_offset": 0.0, "drain_current": 0.0,
                  "drain_conductance": 0.0, "mid": 0.9,
                  "taps": [0.9 + 0.1 * step for step in (3, 2, 1, 0, -1, -2, -3)],
                  "threshold_covariance": np.zeros((7, 7)).tolist()},
        "noise_store_rms": 0.0, "noise_strobe_rms": 0.0, "i_probe": 20e-6,
    }
    parameters.update(changes)
    return parameters


def ideal_channel(**changes):
    return model.Channel.from_parameters(ideal_parameters(**changes))


class Actions(unittest.TestCase):
    def test_offset_regulation_moves_37_5_mv_against_the_sign(self):
        channel = ideal_channel()
        raised, _ = model.offset_regulation(channel, -0.050, 1, True, model.Load())
        lowered, _ = model.offset_regulation(channel, 0.050, 5, True, model.Load())
        self.assertAlmostEqual(raised, -0.0125, delta=1e-6)
        self.assertAlmostEqual(lowered, 0.0125, delta=1e-6)

    def test_low_range_regulation_is_a_quarter(self):
        channel = ideal_channel()
        raised, _ = model.offset_regulation(channel, 0.0, 2, False, model.Load())
        self.assertAlmostEqual(raised, 0.009375, delta=1e-6)

    def test_pulse_modulation_moves_80_mv(self):
        channel = ideal_channel()
        plain, _ = model.phase_charge(channel, 0.0, 1.4e-3, model.PHASE_TIME, model.Load(), False)
        modulated, _ = model.phase_charge(channel, 0.0, 1.48e-3, model.PHASE_TIME, model.Load(), False)
        self.assertAlmostEqual(plain - modulated, 0.080, delta=1e-6)
        self.assertEqual(model.pulse_modulation(7), 1)
        self.assertEqual(model.pulse_modulation(0), -1)
        self.assertEqual(model.pulse_modulation(3), 0)

    def test_modulation_owed_by_111_lowers_the_next_cycle(self):
        channel = ideal_channel()
        plain, _ = model.cycle(channel, 0.0, 7, True, model.Load())
        owed, _ = model.cycle(channel, 0.0, 7, True, model.Load(), owed=1)
        self.assertAlmostEqual(plain.read - owed.read, 0.080, delta=1e-6)

    def test_shares_scale_the_adjustment_charges(self):
        channel = ideal_channel(regulation_share=0.5, modulation_share=0.5)
        raised, _ = model.offset_regulation(channel, 0.0, 1, True, model.Load())
        plain, _ = model.cycle(channel, 0.0, 7, True, model.Load())
        owed, _ = model.cycle(channel, 0.0, 7, True, model.Load(), owed=-1)
        self.assertAlmostEqual(raised, 0.01875, delta=1e-6)
        self.assertAlmostEqual(owed.read - plain.read, 0.040, delta=1e-6)

    def test_short_leaves_exp_minus_1_35(self):
        channel = ideal_channel()
        self.assertAlmostEqual(model.electrode_short(1.0, channel, model.Load()), math.exp(-1.35), places=9)

    def test_short_counts_both_switches(self):
        channel = ideal_channel(r_short_ohm=500.0)
        self.assertAlmostEqual(model.electrode_short(1.0, channel, model.Load()), math.exp(-0.675), places=9)


class Phases(unittest.TestCase):
    def test_cathodic_negative_and_anodic_positive(self):
        channel = ideal_channel()
        cathodic, _ = model.phase_charge(channel, 0.0, 1.4e-3, model.PHASE_TIME, model.Load(), False)
        anodic, _ = model.phase_charge(channel, cathodic, 1.4e-3, model.PHASE_TIME, model.Load(), True)
        self.assertAlmostEqual(cathodic, -1.4, delta=1e-6)
        self.assertAlmostEqual(anodic, 0.0, delta=1e-6)

    def test_dac_current_keeps_the_gain_error(self):
        channel = ideal_channel(i_high=[210e-6 * code for code in range(1, 8)])
        self.assertAlmostEqual(model.dac_current(channel, 7, True), 1.47e-3, places=12)
        self.assertAlmostEqual(model.dac_current(channel, 3, False), 150e-6, places=12)

    def test_sink_leaves_compliance_at_a_large_load(self):
        sink = {"voltage": [0.0, 0.5, 10.0], "cathodic": [0.0, 1.0, 1.0], "anodic": [0.0, 1.0, 1.0],
                "curve_voltage": 2.5}
        channel = ideal_channel(sink=sink)
        _, nominal = model.phase_charge(channel, 0.0, 1.4e-3, model.PHASE_TIME, model.Load(), False)
        _, large = model.phase_charge(channel, 0.0, 1.4e-3, model.PHASE_TIME, model.Load.scaled(2.6), False)
        self.assertGreater(nominal, 0.999)
        self.assertLess(large, 0.9)

    def test_either_phase_out_of_compliance_shows(self):
        good, poor = [0.0, 1.0, 1.0, 1.0], [0.0, 0.0, 0.5, 1.0]
        for cathodic, anodic in ((poor, good), (good, poor)):
            sink = {"voltage": [0.0, 0.5, 3.9, 4.5], "cathodic": cathodic, "anodic": anodic, "curve_voltage": 4.5}
            with self.subTest(cathodic=cathodic):
                record, _ = model.cycle(ideal_channel(sink=sink), 0.0, 7, True, model.Load())
                self.assertLess(record.compliance, 0.9)
        record, _ = model.cycle(ideal_channel(sink={"voltage": [0.0, 0.5, 4.5], "cathodic": [0.0, 1.0, 1.0],
                                                    "anodic": [0.0, 1.0, 1.0], "curve_voltage": 4.5}),
                                0.0, 7, True, model.Load())
        self.assertGreater(record.compliance, 0.99)

    def test_mismatch_is_a_share_of_the_phase_charge(self):
        channel = ideal_channel(mismatch=0.002)
        self.assertAlmostEqual(model.phase_mismatch(channel, 1.4e-3, model.Load()), 2.8e-3, places=9)

    def test_fixed_mismatch_charge_does_not_scale(self):
        channel = ideal_channel(mismatch=0.001, mismatch_charge=5e-12)
        self.assertAlmostEqual(model.phase_mismatch(channel, 1.4e-3, model.Load()), 1.9e-3, places=9)
        self.assertAlmostEqual(model.phase_mismatch(channel, 0.2e-3, model.Load()), 0.7e-3, places=9)

    def test_chain_drain_charges_the_electrode(self):
        channel = ideal_channel()
        channel.drain_current = 1e-6
        self.assertAlmostEqual(model.chain_drain(channel, 0.0, model.DRAIN_TIME, model.Load()), 0.4e-3, places=9)


class Classification(unittest.TestCase):
    def test_four_residuals(self):
        levels = ideal_channel().thresholds
        codes = [model.classify(residual, levels) for residual in (-0.065, -0.010, 0.035, 0.085)]
        self.assertEqual(codes, [1, 3, 5, 7])

    def test_every_band(self):
        levels = ideal_channel().thresholds
        for code, residual in enumerate((-0.1, -0.06, -0.03, -0.01, 0.01, 0.03, 0.06, 0.1)):
            self.assertEqual(model.classify(residual, levels), code)

    def test_thresholds_at_seventy_five_mv(self):
        levels = ideal_channel().thresholds
        self.assertAlmostEqual(levels[0], -0.075, places=9)
        self.assertAlmostEqual(levels[6], 0.075, places=9)

    def test_preamplifier_offset_stays_over_the_gain(self):
        taps = [0.9 + 0.1 * step for step in (3, 2, 1, 0, -1, -2, -3)]
        plain = model.thresholds(taps, 0.9, 4.0, 0.0)
        shifted = model.thresholds(taps, 0.9, 4.0, 4e-3)
        # PB above PA with equal inputs acts as XP above XN, so every threshold falls by V_os / G
        self.assertTrue(np.allclose(shifted - plain, -1e-3, atol=1e-12))

    def test_noise_is_seeded_and_sized(self):
        channel = ideal_channel(noise_store_rms=1e-3, noise_strobe_rms=2e-3)
        first = model.decision_noise(channel, np.random.default_rng(1), (40000,))
        again = model.decision_noise(channel, np.random.default_rng(1), (40000,))
        self.assertTrue(np.array_equal(first, again))
        self.assertEqual(first.shape, (40000, 3))
        self.assertAlmostEqual(float(np.std(first[:, 2])), math.sqrt(5) * 1e-3, delta=4e-5)

    def test_store_sample_is_shared_by_the_three_decisions(self):
        channel = ideal_channel(noise_store_rms=2e-3, noise_strobe_rms=1e-3)
        noise = model.decision_noise(channel, np.random.default_rng(2), (40000,))
        shared = float(np.mean(noise[:, 0] * noise[:, 1]))
        self.assertAlmostEqual(shared, 4e-6, delta=2e-7)
        self.assertAlmostEqual(float(np.var(noise[:, 0] - noise[:, 1])), 2e-6, delta=1e-7)

    def test_each_decision_reads_its_own_strobe(self):
        levels = ideal_channel().thresholds
        self.assertEqual(model.classify([0.001, -0.030, 0.030], levels), 5)
        self.assertEqual(model.classify(0.001, levels), 4)
        self.assertEqual(model.classify([-0.001, -0.060, -0.030], levels), 1)
        self.assertEqual(model.classify(-0.001, levels), 3)


class ChainReading(unittest.TestCase):
    def channel(self):
        channel = ideal_channel()
        channel.drain_current = 1e-6
        return channel

    def test_reading_adds_i_r_and_the_drift(self):
        values = model.readings(self.channel(), 0.010, model.Load(), model.WINDOW_STROBES)
        # 1 uA over 2.75, 3.25 and 3.75 us on 10 nF, and 1 uA across 1 kOhm
        self.assertTrue(np.allclose(values, [0.010 + 0.275e-3 + 1e-3, 0.010 + 0.325e-3 + 1e-3,
                                             0.010 + 0.375e-3 + 1e-3], atol=1e-12))

    def test_i_r_and_drift_grow_with_the_load(self):
        values = model.readings(self.channel(), 0.0, model.Load.scaled(2.6), model.WINDOW_STROBES)
        self.assertAlmostEqual(float(values[2]), 2.6 * (0.375e-3 + 1e-3), places=12)

    def test_draw_lowers_the_electrode_thresholds(self):
        levels = model.electrode_thresholds(self.channel(), model.Load())
        self.assertAlmostEqual(float(levels[3]), -1.275e-3, places=12)
        self.assertAlmostEqual(float(levels[0]), -0.075 - 1.375e-3, places=12)
        self.assertAlmostEqual(float(levels[1]), -0.050 - 1.325e-3, places=12)

    def test_centring_cancels_the_draw_at_nominal_load_only(self):
        channel = self.channel()
        channel.thresholds = channel.thresholds + 1.275e-3
        self.assertAlmostEqual(float(model.electrode_thresholds(channel, model.Load())[3]), 0.0, places=12)
        self.assertAlmostEqual(float(model.electrode_thresholds(channel, model.Load.scaled(2.6))[3]),
                               -1.6 * 1.275e-3, places=12)

    def test_read_is_the_electrode_not_stim(self):
        record, _ = model.cycle(self.channel(), 0.0, 0, True, model.Load())
        self.assertAlmostEqual(record.read, 0.375e-3, places=12)


class ThresholdSpread(unittest.TestCase):
    def test_offsets_follow_the_covariance(self):
        covariance = np.diag([1.0, 4.0, 1.0, 1.0, 1.0, 1.0, 9.0]) * 1e-6
        covariance[0, 6] = covariance[6, 0] = 2.4e-6
        channel = ideal_channel(chain=ideal_parameters()["chain"] | {"threshold_covariance": covariance.tolist()})
        offsets = model.chip_offsets(channel, 40000, 3)
        self.assertTrue(np.allclose(np.cov(offsets.T), covariance, atol=2.5e-7))
        self.assertTrue(np.array_equal(offsets, model.chip_offsets(channel, 40000, 3)))

    def test_bad_covariance_fails(self):
        for covariance in (np.eye(6), np.diag([1.0, -1.0, 1, 1, 1, 1, 1]), np.triu(np.ones((7, 7)))):
            chain = ideal_parameters()["chain"] | {"threshold_covariance": covariance.tolist()}
            with self.subTest(covariance=covariance.tolist()), self.assertRaises(model.ModelError):
                ideal_channel(chain=chain)


class Parameters(unittest.TestCase):
    def test_nan_or_negative_noise_fails(self):
        for key, value in (("noise_store_rms", float("nan")), ("noise_strobe_rms", -1e-6)):
            with self.subTest(key=key), self.assertRaises(model.ModelError):
                ideal_channel(**{key: value})

    def test_missing_mode_parameters_fail(self):
        for key in ("i_probe", "noise_store_rms", "noise_strobe_rms"):
            parameters = ideal_parameters()
            del parameters[key]
            with self.subTest(key=key), self.assertRaises(model.ModelError):
                model.Channel.from_parameters(parameters)
        parameters = ideal_parameters()
        del parameters["chain"]["threshold_covariance"]
        with self.assertRaises(model.ModelError):
            model.Channel.from_parameters(parameters)

    def test_missing_key_fails(self):
        parameters = ideal_parameters()
        del parameters["i_or_high"]
        with self.assertRaises(model.ModelError):
            model.Channel.from_parameters(parameters)

    def test_missing_share_fails(self):
        for key in ("modulation_share", "regulation_share", "mismatch", "mismatch_charge"):
            parameters = ideal_parameters()
            del parameters[key]
            with self.assertRaises(model.ModelError, msg=key):
                model.Channel.from_parameters(parameters)

    def test_missing_and_garbled_files_fail(self):
        with self.assertRaises(model.ModelError):
            model.load_parameters(case("model_no_such_params.json"))
        with self.assertRaises(model.ModelError):
            model.load_parameters(case("model_garbled_params.json"))

    def test_residual_in_the_specification_units(self):
        self.assertAlmostEqual(model.residual_value("85m"), 0.085)
        self.assertAlmostEqual(model.residual_value("-65m"), -0.065)
        self.assertEqual(model.residual_value("0"), 0.0)
        with self.assertRaises(model.ModelError):
            model.residual_value("85 mV")


class Output(unittest.TestCase):
    def test_table_reads_columns(self):
        table = model_bench.read_table(case("model_sink.txt"))
        self.assertEqual(list(table), ["v-sweep", "i(vstim)"])
        self.assertAlmostEqual(table["i(vstim)"][2], -1.379e-3)

    def test_missing_garbled_and_nan_tables_fail(self):
        for name in ("model_no_such_table.txt", "model_garbled.txt", "model_nan.txt"):
            with self.subTest(name=name), self.assertRaises(model_bench.BenchError):
                model_bench.read_table(case(name))

    def test_figures_from_a_log(self):
        figures = model_bench.read_figures(case("model_chain.log"))
        self.assertAlmostEqual(figures["v_inn"], 0.180119)
        self.assertEqual(model_bench.require(figures, ["v_tap1"], "log"), [1.2])
        with self.assertRaises(model_bench.BenchError):
            model_bench.require(figures, ["v_tap2"], "log")
        with self.assertRaises(model_bench.BenchError):
            model_bench.read_figures(case("model_no_such.log"))

    def test_failed_runs_fail(self):
        for name in ("cosim_unable_to_open.log", "cosim_mismatched_outputs.log", "cosim_error.log",
                     "model_nan_figure.log"):
            with self.subTest(name=name), self.assertRaises(model_bench.BenchError):
                model_bench.check_log(case(name))

    def test_nan_noise_term_of_a_switch_passes_the_log(self):
        model_bench.check_log(case("model_chain.log"))


class Noise(unittest.TestCase):
    # A 1 kOhm string of four segments in series with a 100 Ohm switch, into a node with
    # 10 kOhm to ground, over 1 MHz. The switch reads nan as the kit's does.
    def setUp(self):
        self.bandwidth = 1e6
        self.string = 1e3
        self.switch = 100.0
        self.shunt = 10e3
        total = self.string + self.switch + self.shunt

        def term(resistance, transfer):
            return math.sqrt(KT4 * resistance * transfer ** 2 * self.bandwidth)

        self.segments = [term(self.string / 4, self.shunt / total)] * 4
        self.shunt_term = term(self.shunt, (self.string + self.switch) / total)
        self.expected = math.sqrt(KT4 * self.shunt * (self.string + self.switch) / total * self.bandwidth)

    def terms(self, switch_value):
        terms = {f"r.xstring[{number}]": value for number, value in enumerate(self.segments)}
        terms["r.rshunt"] = self.shunt_term
        terms["m.xswitch.msky130_fd_pr__nfet_g5v0d10v5"] = switch_value
        return terms

    def test_known_total_with_the_switch_replaced(self):
        replacement = model_bench.series_switch_noise(self.segments, self.switch / self.string)
        for raw in (float("nan"), -1e-9, 1e-12):
            with self.subTest(raw=raw):
                estimate = model_bench.noise_estimate(self.terms(raw), {"switch": (r"m\.xswitch\.", replacement)})
                self.assertAlmostEqual(estimate["output"] / self.expected, 1.0, places=9)

    def test_shunt_switch_through_its_transimpedance(self):
        frequency = np.linspace(0.0, self.bandwidth, 11)
        rms = model_bench.shunt_switch_noise(KT4, 50.0, frequency, np.full(11, 25.0))
        self.assertAlmostEqual(rms, math.sqrt(KT4 / 50.0 * 625.0 * self.bandwidth), places=15)

    def test_nan_elsewhere_fails(self):
        terms = self.terms(1e-12)
        terms["r.rshunt"] = float("nan")
        with self.assertRaises(model_bench.BenchError):
            model_bench.noise_estimate(terms, {"switch": (r"m\.xswitch\.", 1e-9)})

    def test_nan_of_a_five_volt_device_outside_the_path_is_listed(self):
        terms = self.terms(1e-12)
        terms["m.xbr.xmbdn[0].msky130_fd_pr__nfet_g5v0d10v5"] = float("nan")
        replacement = model_bench.series_switch_noise(self.segments, self.switch / self.string)
        estimate = model_bench.noise_estimate(terms, {"switch": (r"m\.xswitch\.", replacement)})
        self.assertEqual(estimate["left_out"], ["m.xbr.xmbdn[0].msky130_fd_pr__nfet_g5v0d10v5"])
        self.assertAlmostEqual(estimate["output"] / self.expected, 1.0, places=9)

    def test_negative_total_fails(self):
        terms = {"r.ra": 1e-9, "m.xswitch.m": 1e-6}
        with self.assertRaises(model_bench.BenchError):
            model_bench.noise_estimate({"r.ra": -1e-6, "m.xswitch.m": 1e-9}, {"switch": (r"m\.xswitch\.", 1e-9)})
        with self.assertRaises(model_bench.BenchError):
            model_bench.noise_estimate(terms, {"switch": (r"m\.xnothing\.", 1e-9)})

    def test_sections_keep_the_two_summaries_apart(self):
        subtractor = model_bench.noise_terms(model_bench.read_figures(case("model_chain.log"), "subtractor"))
        preamplifier = model_bench.noise_terms(model_bench.read_figures(case("model_chain.log"), "preamplifier"))
        self.assertIn("m.xbr.xms[0].msky130_fd_pr__nfet_g5v0d10v5", subtractor)
        self.assertNotIn("m.xcmp.xm1.msky130_fd_pr__nfet_01v8_lvt", subtractor)
        self.assertEqual(list(preamplifier), ["m.xcmp.xm1.msky130_fd_pr__nfet_01v8_lvt"])

    def test_summary_names(self):
        figures = model_bench.read_figures(case("model_chain.log"), "subtractor")
        terms = model_bench.noise_terms(figures)
        self.assertIn("m.xbr.xms[0].msky130_fd_pr__nfet_g5v0d10v5", terms)
        self.assertIn("r.xsub.xnet.xr1s[0].x0.rbody", terms)
        self.assertNotIn("m.xbr.xms[0].msky130_fd_pr__nfet_g5v0d10v5.id", terms)
        self.assertTrue(math.isnan(terms["m.xsub.xnet.xmss.msky130_fd_pr__nfet_g5v0d10v5"]))


class Trains(unittest.TestCase):
    def test_from_85_mv_modulates_then_shorts(self):
        records = model.train(ideal_channel(), 0.085, 3)
        self.assertEqual([record.code for record in records[:2]], [7, 4])
        self.assertEqual(records[0].action, "modulate")

    def test_from_minus_65_mv_regulates_twice(self):
        records = model.train(ideal_channel(), -0.065, 3)
        self.assertEqual([record.action for record in records], ["regulate", "regulate", "short"])
        self.assertAlmostEqual(records[0].end, -0.0275, delta=1e-6)

    def test_convergence_reports_compliance(self):
        sink = {"voltage": [0.0, 0.5, 10.0], "cathodic": [0.0, 1.0, 1.0], "anodic": [0.0, 1.0, 1.0],
                "curve_voltage": 2.5}
        channel = ideal_channel(sink=sink)
        settled, verdict, _ = model.convergence(model.train(channel, 0.0, 40, load=model.Load.scaled(2.6)))
        self.assertIsNone(settled)
        self.assertEqual(verdict, "sink out of compliance")
        settled, verdict, _ = model.convergence(model.train(channel, 0.085, 40))
        self.assertEqual(verdict, "converges")


class ShortSwitchPattern(unittest.TestCase):
    NETLIST = case("model_bridge_cells.spice")

    def test_fingers_of_the_ret_short_in_the_bridge_only(self):
        pattern = model_bench.shunt_switch_pattern(self.NETLIST, "bunstim_hbridge", "RET", "xbr")
        self.assertEqual(pattern, r"xbr\.(?:x1|x12)\.")
        names = ["m.xbr.x1.msky130_fd_pr__nfet_g5v0d10v5", "m.xbr.x12.msky130_fd_pr__nfet_g5v0d10v5",
                 "m.xbr.x0.msky130_fd_pr__nfet_g5v0d10v5", "m.xbr.x2.msky130_fd_pr__nfet_g5v0d10v5",
                 "m.xdac.x0.msky130_fd_pr__nfet_g5v0d10v5"]
        self.assertEqual([name for name in names if re.search(pattern, name)], names[:2])

    def test_stim_side_is_the_other_switch(self):
        self.assertEqual(model_bench.shunt_switch_pattern(self.NETLIST, "bunstim_hbridge", "STIM", "xbr"),
                         r"xbr\.(?:x0)\.")

    def test_no_switch_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.shunt_switch_pattern(self.NETLIST, "bunstim_hbridge", "SNK", "xbr")
        with self.assertRaises(model_bench.BenchError):
            model_bench.shunt_switch_pattern(self.NETLIST, "bunstim_nocell", "RET", "xbr")

    def test_missing_netlist_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.shunt_switch_pattern(case("no_such.spice"), "bunstim_hbridge", "RET", "xbr")


class GateDevice(unittest.TestCase):
    NETLIST = case("model_bridge_cells.spice")
    LVT = "sky130_fd_pr__nfet_01v8_lvt"

    def test_first_unit_of_each_side(self):
        self.assertEqual(model_bench.gate_device(self.NETLIST, "bunstim_comparator", self.LVT, "XP", "PA"), "x22")
        self.assertEqual(model_bench.gate_device(self.NETLIST, "bunstim_comparator", self.LVT, "XN", "PB"), "x21")

    def test_wrong_drain_or_model_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.gate_device(self.NETLIST, "bunstim_comparator", self.LVT, "XP", "PB")
        with self.assertRaises(model_bench.BenchError):
            model_bench.gate_device(self.NETLIST, "bunstim_comparator", "sky130_fd_pr__nfet_01v8", "XP", "PA")


class HeldOut(unittest.TestCase):
    def test_window_read_and_latched_code(self):
        read, code = model_bench.channel_figures(case("model_window.txt"))
        self.assertAlmostEqual(read, 0.030, delta=1e-9)
        self.assertEqual(code, 5)

    def test_table_ending_before_the_latch_fails(self):
        for name in ("model_window_short.txt", "model_no_such_window.txt", "model_garbled.txt"):
            with self.subTest(name=name), self.assertRaises(model_bench.BenchError):
                model_bench.channel_figures(case(name))

    def test_agreement_is_the_worst_case_in_either_order(self):
        cases = {"c101": (0.0100, 0.0102), "k1p4": (0.0050, 0.0020), "m40": (-0.0300, -0.0301)}
        self.assertAlmostEqual(model_bench.agreement(cases), 3.0, places=9)
        self.assertAlmostEqual(model_bench.agreement(dict(reversed(list(cases.items())))), 3.0, places=9)
        swapped = {name: (transistor, model_read) for name, (model_read, transistor) in cases.items()}
        self.assertAlmostEqual(model_bench.agreement(swapped), 3.0, places=9)

    def test_agreement_without_cases_or_with_nan_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.agreement({})
        with self.assertRaises(model_bench.BenchError):
            model_bench.agreement({"c101": (float("nan"), 0.0), "m40": (0.0, 0.001)})
        with self.assertRaises(model_bench.BenchError):
            model_bench.agreement({"m40": (0.0, 0.001), "c101": (float("nan"), 0.0)})

    def test_held_out_cases_are_outside_the_fit(self):
        cases = [(case["code"], case["residual"], case["load"]) for case in model_bench.HELD_OUT.values()]
        self.assertEqual(sorted(cases), [(5, 0.0, 1.0), (7, -0.040, 1.0), (7, 0.0, 1.4)])
        self.assertNotIn((7, 0.0, 1.0), cases)


class Matching(unittest.TestCase):
    KIT = case("model_kit")
    NETLIST = case("model_chain_cells.spice")

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.header = os.path.join(self.folder, "header.spice")
        names = ("parameters_res_nom.spice", "models_global.spice", "models_resistors.spice")
        with open(self.header, "w") as handle:
            handle.write("* tt\n" + "".join(f".include {os.path.abspath(os.path.join(self.KIT, name))}\n"
                                           for name in names))
        self.matching = model_bench.kit_matching(self.header)

    def tearDown(self):
        shutil.rmtree(self.folder)

    @staticmethod
    def high_po(length, body=0.01, head=0.05):
        resistance = 300.0 * (length + 0.247) / 0.69 + 100.0
        spread = math.hypot(300.0 * (length + 0.247) / 0.69 * body / math.sqrt(0.69 * length),
                            100.0 * head / math.sqrt(0.69))
        return resistance, spread

    def test_kit_coefficients(self):
        self.assertEqual(self.matching["vth0"], {"sky130_fd_pr__nfet_01v8": 2e-3, "sky130_fd_pr__nfet_01v8_lvt": 4e-3})
        self.assertEqual((self.matching["body"], self.matching["head"]), (0.01, 0.05))
        self.assertEqual((self.matching["sheet"], self.matching["head_ohm"]), (300.0, 84.58))

    def test_header_without_the_kit_files_fails(self):
        with open(self.header, "w") as handle:
            handle.write(f".include {os.path.abspath(os.path.join(self.KIT, 'models_global.spice'))}\n")
        with self.assertRaises(model_bench.BenchError):
            model_bench.kit_matching(self.header)
        with self.assertRaises(model_bench.BenchError):
            model_bench.kit_matching(os.path.join(self.folder, "no_such_header.spice"))

    def test_device_spreads(self):
        offset = model_bench.mos_offset(self.matching, "x2", "sky130_fd_pr__nfet_01v8_lvt", {"w": 8.0, "l": 2.0})
        self.assertAlmostEqual(offset, 1e-3, places=12)
        resistance, spread = model_bench.resistor_spread(self.matching, "x5", "sky130_fd_pr__res_high_po_0p69",
                                                         {"l": 99.753})
        self.assertAlmostEqual(resistance, self.high_po(99.753)[0], places=6)
        self.assertAlmostEqual(spread, self.high_po(99.753)[1], places=9)
        with self.assertRaises(model_bench.BenchError):
            model_bench.mos_offset(self.matching, "x9", "sky130_fd_pr__pfet_01v8_hvt", {"w": 1.0, "l": 1.0})
        with self.assertRaises(model_bench.BenchError):
            model_bench.mos_offset(self.matching, "x9", "sky130_fd_pr__nfet_01v8", {"w": 1.0})

    def test_units_of_a_side_average_as_one_device(self):
        elements = model_bench.cell_elements(self.NETLIST, "bunstim_comparator")
        two_units = model_bench.pair_side(elements, self.matching, "xp", "pa")
        one_device = model_bench.pair_side(elements, self.matching, "xn", "pb")
        self.assertAlmostEqual(two_units, 4e-3 / math.sqrt(32), places=12)
        self.assertAlmostEqual(one_device, 4e-3 / math.sqrt(32), places=12)

    def test_series_chain_and_a_branch(self):
        parts = [("a", "b", 100.0, 3.0), ("b", "c", 200.0, 4.0), ("c", "d", 50.0, 12.0)]
        self.assertEqual(model_bench.series_chain(parts, "a", "c"), (300.0, 5.0))
        self.assertEqual(model_bench.series_chain(list(reversed(parts)), "c", "a"), (300.0, 5.0))
        with self.assertRaises(model_bench.BenchError):
            model_bench.series_chain(parts + [("b", "e", 10.0, 1.0)], "a", "c")
        with self.assertRaises(model_bench.BenchError):
            model_bench.series_chain(parts, "a", "z")

    def test_divider_voltages(self):
        voltages = model_bench.node_voltages([("top", "m", 300.0, 0.0), ("m", "bottom", 100.0, 0.0)], "top", "bottom")
        self.assertAlmostEqual(voltages["m"], 0.25, places=12)

    def test_string_spread_of_equal_segments(self):
        rows = model_bench.string_spread(model_bench.cell_elements(self.NETLIST, "bunstim_ladder"), self.matching,
                                         1.8, 4.0)
        variance = np.sum(rows ** 2, axis=0)
        relative = self.high_po(20.0)[1] / self.high_po(20.0)[0]
        # a tap m segments from MID on a string of N: (VDD s / N)^2 m (N - m) / N, over G^2
        expected = [(1.8 * relative / 8) ** 2 * m * (8 - m) / 8 / 16 for m in (3, 2, 1, 0, 1, 2, 3)]
        self.assertTrue(np.allclose(variance, expected, rtol=1e-4, atol=1e-18))

    def test_threshold_spread_parts(self):
        levels = [-0.075, -0.050, -0.025, 0.0, 0.025, 0.050, 0.075]
        covariance, parts = model_bench.threshold_spread(self.NETLIST, self.matching, 1.8, 4.0, 0.05, 10.0, levels)
        self.assertAlmostEqual(parts["pair"], 1e-3 / 4, places=12)
        pa = self.high_po(99.753)
        load = math.hypot(math.sqrt(2) * pa[1] / (2 * pa[0]), self.high_po(199.753)[1] / self.high_po(199.753)[0])
        self.assertAlmostEqual(parts["load"], load * 0.05 / 4, places=12)
        self.assertAlmostEqual(parts["latch"], math.sqrt(2 * 2e-6 + 2 * 4e-6) / 10 / 4, places=12)
        ratio = math.hypot(pa[1] / pa[0] / math.sqrt(2), pa[1] / pa[0])
        self.assertAlmostEqual(parts["ratio"], ratio, places=12)
        self.assertAlmostEqual(covariance[3, 3], parts["common"] ** 2, places=15)
        self.assertTrue(np.allclose(covariance, covariance.T))
        self.assertAlmostEqual(covariance[0, 0], covariance[6, 6], places=15)
        self.assertGreater(covariance[0, 0], parts["common"] ** 2 + (ratio * 0.075) ** 2)

    def test_missing_cell_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.threshold_spread(case("model_bridge_cells.spice"), self.matching, 1.8, 4.0, 0.05, 10.0,
                                         [0.0] * 7)


class StoreNoise(unittest.TestCase):
    def test_store_switches_by_their_nets(self):
        pattern = model_bench.store_switch_pattern(case("model_chain_cells.spice"))
        self.assertEqual(pattern, r"xcmp\.(?:x0|x1)\.")
        with self.assertRaises(model_bench.BenchError):
            model_bench.store_switch_pattern(case("model_bridge_cells.spice"))

    def test_kt_over_c_of_both_nodes(self):
        terms = {"m.xcmp.x0.msky130_fd_pr__nfet_01v8_lvt": 3e-5, "m.xcmp.x1.msky130_fd_pr__nfet_01v8_lvt": 4e-5,
                 "m.xcmp.x2.msky130_fd_pr__nfet_01v8_lvt": 1e-3}
        self.assertAlmostEqual(model_bench.store_noise(terms, r"xcmp\.(?:x0|x1)\."), 5e-5, places=15)
        terms["m.xcmp.x1.msky130_fd_pr__nfet_01v8_lvt"] = float("nan")
        with self.assertRaises(model_bench.BenchError):
            model_bench.store_noise(terms, r"xcmp\.(?:x0|x1)\.")
        with self.assertRaises(model_bench.BenchError):
            model_bench.store_noise(terms, r"xcmp\.(?:x7)\.")

    def test_subtractor_counts_twice_in_power(self):
        store, strobe = model_bench.decision_noise(4e-4, 3e-4, 0.0, 4.0)
        self.assertAlmostEqual(store ** 2 + strobe ** 2, (2 * 16e-8 + 9e-8) / 16, places=18)
        store, strobe = model_bench.decision_noise(0.0, 0.0, 2e-4, 4.0)
        self.assertEqual((store, strobe), (5e-5, 0.0))
        with self.assertRaises(model_bench.BenchError):
            model_bench.decision_noise(float("nan"), 0.0, 0.0, 4.0)


class Mode(unittest.TestCase):
    def test_code_limit_by_band_and_range(self):
        self.assertEqual([model.code_limit(band, True) for band in range(8)], [0, 0, 0, 0, 7, 7, 4, 3])
        self.assertEqual([model.code_limit(band, False) for band in range(8)], [0, 0, 0, 0, 7, 7, 7, 7])

    def test_code_in_use_is_the_smaller(self):
        self.assertEqual(model.code_in_use(5, 7, True), (3, False))
        self.assertEqual(model.code_in_use(2, 7, True), (2, False))
        self.assertEqual(model.code_in_use(5, 7, False), (5, False))
        self.assertEqual(model.code_in_use(7, 3, False), (0, True))
        used, error = model.code_in_use(7, np.array([4, 6, 2]), True)
        self.assertEqual(used.tolist(), [7, 4, 0])
        self.assertEqual(error.tolist(), [False, False, True])

    def test_regulation_ticks(self):
        self.assertEqual(int(model.regulation_ticks(1, -1)), 10)
        self.assertEqual(int(model.regulation_ticks(1, 5)), 10)
        self.assertEqual(int(model.regulation_ticks(2, 6)), 6)
        self.assertEqual(int(model.regulation_ticks(5, 7)), 4)
        self.assertEqual(int(model.regulation_ticks(0, 7)), 10)
        self.assertEqual(int(model.regulation_ticks(7, 6)), 10)

    def test_small_electrode_regulates_in_place_of_modulating(self):
        channel = ideal_channel()
        record, owed = model.cycle(channel, 0.1, 0, True, model.Load(), band=7)
        self.assertEqual((record.code, record.action, owed), (7, "regulate", 0))
        self.assertAlmostEqual(record.end, 0.1 - 0.0375, delta=1e-6)
        record, owed = model.cycle(channel, -0.1, 0, True, model.Load(), band=6)
        self.assertAlmostEqual(record.end, -0.1 + 0.0375, delta=1e-6)
        record, owed = model.cycle(channel, 0.1, 0, True, model.Load(), band=5)
        self.assertEqual((record.action, owed), ("modulate", 1))
        self.assertAlmostEqual(record.end, 0.1, delta=1e-9)

    def test_shortened_regulations(self):
        channel = ideal_channel()
        for band, expected in ((5, 0.060 - 0.0375), (6, 0.060 - 0.0225), (7, 0.060 - 0.015)):
            with self.subTest(band=band):
                record, _ = model.cycle(channel, 0.060, 0, True, model.Load(), band=band)
                self.assertEqual(record.code, 6)
                self.assertAlmostEqual(record.end, expected, delta=1e-6)
        record, _ = model.cycle(channel, -0.060, 0, True, model.Load(), band=7)
        self.assertAlmostEqual(record.end, -0.060 + 0.015, delta=1e-6)

    def test_probe_reads_i_p_times_r_plus_t_over_c(self):
        measured = model.probe(ideal_channel(), model.Load())
        self.assertTrue(np.allclose(measured.readings, [0.0405, 0.0415, 0.0425], atol=1e-12))
        self.assertEqual(measured.band, 5)
        self.assertAlmostEqual(measured.end, 0.023, places=12)
        self.assertAlmostEqual(measured.left, 0.023 * math.exp(-5.0), places=12)

    def test_probe_bands_at_the_three_loads(self):
        bands = [model.probe(ideal_channel(), model.Load.scaled(factor)).band for factor in (0.2, 1.0, 2.6)]
        self.assertEqual(bands, [4, 5, 7])
        readings = model.probe(ideal_channel(), model.Load.scaled(2.6)).readings
        self.assertAlmostEqual(float(readings[0]), 20e-6 * (2600 + 10.25e-6 * 2.6 / 10e-9), places=12)

    def test_probe_counts_the_chain_and_the_short_switch(self):
        channel = ideal_channel(r_short_ohm=50.0)
        channel.drain_current = 1e-6
        measured = model.probe(channel, model.Load())
        self.assertAlmostEqual(float(measured.readings[0]), 21e-6 * (1000 + 1025), places=12)
        self.assertAlmostEqual(measured.left, 0.02415 * math.exp(-50e-6 / (1100 * 10e-9)), places=12)

    def test_shorts_before_the_probe(self):
        channel = ideal_channel()
        plain = model.probe(channel, model.Load())
        left = model.probe(channel, model.Load(), before=1.0)
        self.assertAlmostEqual(float(left.readings[0] - plain.readings[0]), math.exp(-8.0), places=12)

    def test_a_band_below_0_mv_raises_imerr(self):
        channel = ideal_channel(i_probe=1e-9)
        measured = model.probe(channel, model.Load(), channel.thresholds + 1e-3)
        self.assertLess(measured.band, 4)
        trains = model.run(channel, 0.0, 2, offsets=np.full(7, 1e-3), mode=True)
        self.assertEqual((int(trains.code[0]), bool(trains.error[0])), (0, True))

    def test_start_is_placed_after_the_probe(self):
        channel = ideal_channel()
        trains = model.run(channel, [0.085, -0.065], 3, load=model.Load.scaled(2.6), mode=True)
        left = model.probe(channel, model.Load.scaled(2.6)).left
        self.assertTrue(np.allclose(trains.start, np.array([0.085, -0.065]) + left))
        self.assertEqual(trains.band.tolist(), [7, 7])
        self.assertEqual(trains.code.tolist(), [3, 3])
        off = model.run(channel, [0.085], 3, load=model.Load.scaled(2.6))
        self.assertEqual((off.band.tolist(), off.code.tolist(), off.start.tolist()), ([-1], [7], [0.085]))

    def test_settled_from_a_window(self):
        reads = np.array([[0.1, 0.0], [0.05, 0.0], [0.02, 0.03], [-0.01, 0.0]])
        self.assertEqual(model.settled_from(reads, 3).tolist(), [True, False])
        self.assertEqual(model.settled_from(reads, 4).tolist(), [True, True])
        with self.assertRaises(model.ModelError):
            model.settled_from(reads, 5)


class Sweep(unittest.TestCase):
    SINK = {"voltage": [0.0, 0.5, 10.0], "cathodic": [0.0, 1.0, 1.0], "anodic": [0.0, 1.0, 1.0],
            "curve_voltage": 2.5}

    def test_mode_keeps_a_large_load_converging(self):
        channel = ideal_channel(sink=self.SINK)
        offsets = np.zeros((3, 7))
        off = load_sweep.converged_chips(channel, 2.6, False, offsets)
        on = load_sweep.converged_chips(channel, 2.6, True, offsets)
        self.assertEqual((off[0].tolist(), on[0].tolist()), ([False] * 3, [True] * 3))

    def test_rows_and_table(self):
        rows = load_sweep.sweep(ideal_channel(sink=self.SINK), "tt", chips=2, loads=(1.0, 2.6))
        self.assertEqual([(row["load"], row["mode"], row["code"]) for row in rows],
                         [(1.0, "off", "111"), (1.0, "on", "111"), (2.6, "off", "111"), (2.6, "on", "011")])
        self.assertEqual([row["converged"] for row in rows], [2, 2, 0, 2])
        folder = tempfile.mkdtemp()
        try:
            path = os.path.join(folder, "sweep.csv")
            load_sweep.write_rows(rows, path)
            self.assertEqual([row["converged"] for row in load_sweep.read_rows(path)], [2, 2, 0, 2])
            load_sweep.plot(load_sweep.read_rows(path), os.path.join(folder, "sweep.png"))
            self.assertGreater(os.path.getsize(os.path.join(folder, "sweep.png")), 1000)
        finally:
            shutil.rmtree(folder)

    def test_missing_and_garbled_tables_fail(self):
        for name in ("model_no_such_sweep.csv", "model_sweep_garbled.csv", "model_sweep_too_many.csv",
                     "model_garbled.txt"):
            with self.subTest(name=name), self.assertRaises(load_sweep.SweepError):
                load_sweep.read_rows(case(name))


if __name__ == "__main__":
    unittest.main()
