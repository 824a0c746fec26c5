"""Tests of the phase-domain model"""

import io
import os
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

from model import Line, Loop, ParameterError, parse_parameters, phase_step, read_parameters, sweep
from model import calibration as cal
from model.__main__ import main
from model.loop import decision_sigma, held_phase, step_for_error

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TYPICAL = os.path.join(ROOT, "tests", "cases", "model_typical.txt")


def typical(**changes):
    values = read_parameters(TYPICAL)
    values.update(changes)
    return values


def uniform(**changes):
    """Typical values with no pair skew, and the clock 2P = 18 taps behind the round trip."""
    return typical(**{"capture_skew_ps": 0.0, "capture_stop_ps": 1480 - 18 * 69.7, **changes})


def band_word(bands):
    """Capture word with ones from each first to last tap, odd taps inverted as the flops hold them."""
    word = 0
    for tap in range(64):
        high = any(first <= tap <= last for first, last in bands)
        word |= (int(high) ^ (tap % 2)) << tap
    return word


def word_parts(word, frequency_mhz):
    """Parameter values that carry a period word in 16-bit parts."""
    parts = {f"period_word_{index}": float((word >> (16 * index)) & 0xFFFF) for index in range(4)}
    return {"period_word_mhz": float(frequency_mhz), **parts}


class ParameterFileTest(unittest.TestCase):

    def setUp(self):
        with open(TYPICAL, encoding="utf-8") as handle:
            self.text = handle.read()

    def test_reads_every_name(self):
        print("model: reading the typical parameter file")
        values = parse_parameters(self.text)
        self.assertEqual(values["tap_ps"], 69.7)
        self.assertEqual(values["predly_units"], 9)

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(ParameterError, "tap_ps"):
            parse_parameters(self.text.replace("tap_ps = 69.7", "tap_ps = 69..7"))

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(ParameterError, "expected"):
            parse_parameters(self.text + "ring_mhz 178\n")

    def test_missing_name_fails(self):
        with self.assertRaisesRegex(ParameterError, "missing die2_turn_ps"):
            parse_parameters(self.text.replace("die2_turn_ps = 1593\n", ""))

    def test_repeated_name_fails(self):
        with self.assertRaisesRegex(ParameterError, "twice"):
            parse_parameters(self.text + "tap_ps = 70\n")

    def test_missing_capture_stop_fails(self):
        text = "".join(line for line in self.text.splitlines(keepends=True)
                       if not line.startswith("capture_stop_ps"))
        with self.assertRaisesRegex(ParameterError, "missing capture_stop_ps"):
            parse_parameters(text)

    def test_capture_skew_may_be_negative(self):
        values = parse_parameters(self.text.replace("capture_skew_ps = 62", "capture_skew_ps = -40"))
        self.assertEqual(values["capture_skew_ps"], -40)

    def test_capture_tap_must_be_positive(self):
        with self.assertRaisesRegex(ParameterError, "capture_tap_ps"):
            parse_parameters(self.text.replace("capture_tap_ps = 69.7", "capture_tap_ps = 0"))

    def test_count_must_be_whole(self):
        with self.assertRaisesRegex(ParameterError, "count"):
            parse_parameters(self.text.replace("predly_units = 9", "predly_units = 8.5"))

    def test_command_fails_on_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "garbled.txt")
            with open(path, "w", encoding="utf-8") as handle:
                handle.write(self.text.replace("coarse_odd_ps = 140.0", "coarse_odd_ps = nan"))
            status = subprocess.run([sys.executable, "-B", "-m", "model", "figures", path], cwd=ROOT,
                                    capture_output=True, text=True)
            self.assertNotEqual(status.returncode, 0)
            self.assertIn("coarse_odd_ps", status.stderr)
            self.assertEqual(status.stdout, "")

    def test_command_fails_on_missing_file(self):
        with redirect_stderr(io.StringIO()):
            self.assertEqual(main(["figures", os.path.join(ROOT, "tests", "cases", "no_such_file.txt")]), 2)


    def test_missing_detector_noise_fails(self):
        text = "".join(line for line in self.text.splitlines(keepends=True) if not line.startswith("pd_noise_ps"))
        with self.assertRaisesRegex(ParameterError, "missing pd_noise_ps"):
            parse_parameters(text)

    def test_negative_detector_noise_fails(self):
        with self.assertRaisesRegex(ParameterError, "pd_noise_ps"):
            parse_parameters(self.text.replace("pd_noise_ps = 0.12", "pd_noise_ps = -0.12"))


class DecisionNoiseTest(unittest.TestCase):

    def test_sources_add_in_quadrature(self):
        print("model: decision noise")
        self.assertAlmostEqual(decision_sigma(typical(line_jitter_ps=3.0, pd_noise_ps=4.0, pd_aperture_ps=0.0)), 5.0)
        self.assertAlmostEqual(decision_sigma(typical(line_jitter_ps=4.0, pd_noise_ps=3.0, pd_aperture_ps=2.0)),
                               26 ** 0.5)
        self.assertAlmostEqual(Loop(typical(line_jitter_ps=0.0, pd_noise_ps=0.5, pd_aperture_ps=0.0),
                                    800.0, 300.0).sigma, 0.5)


class PredictionTest(unittest.TestCase):
    """Capture, hold and fb against ref with the cdl held, as the loop bench prints them."""

    # 2414 ps of round trip at 300 ps gives N = 19 and h = 39. The mirror held at 39
    # follows the line's map, 681.5 ps scaled by 16 x 17.4 / 279.0 ps of an odd and
    # even coarse pair, so fb trails ref by 1330 - 114 + 680.0 ps, and folds at 800 MHz.
    HELD = 1330 - 114 + 681.5 * 16 * 17.4 / 279.0
    def test_held_phase_at_known_codes(self):
        print("model: prediction at a held code")
        result, phase = held_phase(typical(), 0, 800.0, 300.0)
        self.assertEqual((result.leading_edge, result.hold), (19, 39))
        self.assertAlmostEqual(phase, self.HELD - 2500.0, places=6)
        _, phase = held_phase(typical(), 8, 800.0, 300.0)
        self.assertAlmostEqual(phase, self.HELD - 2500.0 + 139.0, places=6)

    def test_held_phase_folds_at_the_frequency(self):
        _, phase = held_phase(typical(), 0, 600.0, 300.0)
        self.assertAlmostEqual(phase, self.HELD - 1e6 / 600.0, places=6)

    def test_command_prints_each_figure(self):
        output = io.StringIO()
        with redirect_stdout(output):
            status = main(["predict", TYPICAL, "--channel", "300", "--code", "8"])
        self.assertEqual(status, 0)
        self.assertEqual(output.getvalue().splitlines(),
                         ["model_n = 19", "model_hold = 39", "model_cal_fail = 0", "model_fb_ps = -465.0"])

    def test_command_fails_on_a_code_outside_the_line(self):
        with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
            self.assertEqual(main(["predict", TYPICAL, "--channel", "300", "--code", "512"]), 2)
            self.assertEqual(main(["predict", TYPICAL, "--channel", "300", "--code", "-1"]), 2)


class LineTest(unittest.TestCase):

    def test_coarse_steps_by_parity(self):
        print("model: line delay against code")
        line = Line(100.0, 120.0, [10, 10, 10, 20, 20, 10, 10, 10])
        self.assertAlmostEqual(line.delay(8), 100.0)
        self.assertAlmostEqual(line.delay(16), 220.0)
        self.assertAlmostEqual(line.delay(24), 320.0)

    def test_fine_steps_scale_to_the_coarse_step(self):
        line = Line(100.0, 120.0, [10, 10, 10, 20, 20, 10, 10, 10])
        self.assertAlmostEqual(line.delay(4) - line.delay(3), 20.0)
        self.assertAlmostEqual(line.delay(12) - line.delay(11), 24.0)
        self.assertAlmostEqual(line.step(4), 20.0)

    def test_delay_rises_with_code(self):
        line = Line.from_parameters(typical())
        self.assertTrue(np.all(np.diff(line.delays) > 0))


class CalibrationTest(unittest.TestCase):

    def test_leading_edge_and_hold(self):
        print("model: capture and hold")
        values = typical()
        result = cal.calibrate(values, 300.0)
        trip = 221 + 600 + 1593
        self.assertAlmostEqual(result.round_trip_ps, trip)
        # The clock at 2414 + 400 ps has passed tap 19 at 1480 + 19 x 69.7 = 2804.3 ps
        self.assertEqual(result.leading_edge, 19)
        self.assertEqual(result.hold, 2 * result.leading_edge + 1)
        self.assertFalse(result.cal_fail)

    def test_taps_cross_in_pairs(self):
        # Tap 20 crosses at 1480 + 20 x 69.7 + 62 = 2936 ps and tap 21 at 2943.7 ps
        self.assertAlmostEqual(cal.tap_crossing(typical(), 20), 2936.0)
        self.assertAlmostEqual(cal.tap_crossing(typical(), 21), 2943.7)
        edges = [cal.leading_edge(typical(), clock - 400.0) for clock in (2935.0, 2936.0, 2943.6, 2943.7, 3005.0)]
        self.assertEqual(edges, [19, 20, 20, 21, 21])

    def test_odd_taps_late_reverse_the_pairs(self):
        # With the odd taps 40 ps late, tap 21 crosses at 2983.7 ps and tap 22 at 3013.4 ps
        values = typical(capture_skew_ps=-40.0, capture_start_ps=1520.0)
        edges = [cal.leading_edge(values, clock - 400.0) for clock in (2983.6, 2983.7, 3013.4)]
        self.assertEqual(edges, [20, 21, 22])

    def test_uniform_taps_step_one_tap(self):
        # 2414 ps is 34.63 taps, 16.63 past the clock's 18 taps
        self.assertEqual(cal.calibrate(uniform(), 300.0).leading_edge, 16)
        self.assertEqual(cal.calibrate(uniform(capture_stop_ps=1480 - 17 * 69.7), 300.0).leading_edge, 17)

    def test_capture_tap_sets_the_edge(self):
        # A tap twice as long: tap 9 crosses at 2734.6 ps and tap 10 at 2936 ps
        self.assertEqual(cal.calibrate(typical(capture_tap_ps=2 * 69.7), 300.0).leading_edge, 9)

    def test_stop_before_the_start_gives_no_band(self):
        result = cal.calibrate(typical(capture_stop_ps=-1000.0), 300.0)
        self.assertEqual(result.leading_edge, -1)
        self.assertTrue(result.cal_fail)
        self.assertIn("no band", result.reason)

    def test_preset_takes_the_smallest_period_count(self):
        # -125 + 3 x 68 = 79, with the period in quarter taps
        code, added = cal.preset(hold=55, period=68)
        self.assertEqual((code, added), (79, 3))
        self.assertGreaterEqual(code, cal.PRESET_LOW)
        self.assertIsNone(cal.preset(hold=55, period=15)[0])
        self.assertIsNone(cal.preset(hold=55, period=None)[0])

    def test_period_word_of_two_edges(self):
        print("model: period words of two, three, four and five edges")
        # A band past the top gives no edge: edges 2 and 32, 4 x 30 / 1
        word = band_word([(0, 2), (18, 32), (49, 63)])
        self.assertEqual(cal.period_edges(word), [2, 32])
        self.assertEqual(cal.period_decode(word), (120, False))
        # -141 + 2 x 120 = 99
        self.assertEqual(cal.preset(hold=71, period=120), (99, 2))

    def test_period_word_of_three_edges(self):
        # Captured on transistors at tt_025C_1v80 and 600 MHz: edges 1, 25 and 49
        self.assertEqual(cal.period_edges(0x2AA9552AA9552AA9), [1, 25, 49])
        self.assertEqual(cal.period_decode(0x2AA9552AA9552AA9), (96, False))

    def test_period_words_of_four_and_five_edges_give_the_logic_presets(self):
        # Captured on transistors at 800 MHz: tt with edges 1, 19, 37 and 55,
        # ss with 1, 15, 29, 41 and 55, ff with 2, 25 and 49
        for word, edges, quarters, hold, code in ((0xAA552A954AA552A9, 4, 72, 59, 87),
                                                  (0x2A54A952952A54A9, 5, 54, 59, 87),
                                                  (0x4AA9554AA9556AAD, 3, 94, 71, 141)):
            with self.subTest(word=f"{word:016x}"):
                self.assertEqual(len(cal.period_edges(word)), edges)
                self.assertEqual(cal.period_decode(word), (quarters, False))
                self.assertEqual(cal.preset(hold, quarters)[0], code)

    def test_period_rounds_half_up(self):
        # 4 x 35 / 8 = 17.5, 4 x 58 / 3 = 77.33, 4 x 59 / 3 = 78.67
        eight_gaps = band_word([(edge - 1, edge) for edge in (3, 8, 12, 16, 21, 25, 29, 34, 38)])
        self.assertEqual(cal.period_decode(eight_gaps), (18, False))
        self.assertEqual(cal.period_decode(band_word([(0, 2), (17, 21), (37, 41), (56, 60)])), (77, False))
        self.assertEqual(cal.period_decode(band_word([(0, 2), (17, 21), (37, 41), (57, 61)])), (79, False))

    def test_period_word_of_one_edge_fails(self):
        print("model: a period word of one edge, a lone tap and the odd taps uninverted")
        word = band_word([(0, 17)])
        self.assertEqual(cal.capture_decode(word), (17, False))
        self.assertTrue(cal.period_decode(word)[1])
        self.assertIsNone(cal.period_quarters(typical(**word_parts(word, 800)), 800))
        # A lone tap at 0 is filtered, so a band from 40 past the top leaves no edge
        self.assertTrue(cal.period_decode(band_word([(0, 0), (40, 63)]))[1])
        # The word at tt with its odd taps uninverted: 21 edges two or three taps apart, 4 x 58 / 20 = 11.6
        self.assertEqual(cal.period_decode(0xAA552A954AA552A9 ^ cal.ODD_TAPS), (12, True))

    def test_ragged_trailing_tap_leaves_the_edges(self):
        clean = band_word([(0, 1), (11, 19), (29, 37), (47, 55)])
        ragged = clean ^ (1 << 9) ^ (1 << 27)
        self.assertEqual(cal.period_edges(ragged), [1, 19, 37, 55])

    def test_recorded_period_word_is_decoded(self):
        values = typical(**word_parts(0xAA552A954AA552A9, 800))
        self.assertEqual(cal.period_quarters(values, 800), 72)

    def test_running_word_without_a_recorded_word(self):
        print("model: a period word at 600 MHz leaves 800 MHz to the running word at the tap")
        # 1250 / 69.7 = 17.93 taps from tap 1: edges 1, 18, 36 and 54, 4 x 53 / 3 = 70.67
        self.assertEqual(cal.period_edges(cal.running_word(1250 / 69.7)), [1, 18, 36, 54])
        values = typical(**word_parts(0xAA552A954AA552A9, 600))
        self.assertEqual(cal.period_quarters(values, 800), 71)
        self.assertEqual(cal.period_quarters(typical(), 800), 71)

    def test_garbled_period_word_fails(self):
        print("model: a period word part out of range or missing")
        parts = word_parts(band_word([(0, 17)]), 800)
        with self.assertRaisesRegex(ValueError, "16-bit"):
            cal.period_quarters(typical(**{**parts, "period_word_2": 65536.0}), 800)
        with self.assertRaisesRegex(ValueError, "16-bit"):
            cal.period_quarters(typical(**{**parts, "period_word_0": 3.5}), 800)
        del parts["period_word_3"]
        with self.assertRaisesRegex(ValueError, "lacks period_word_3"):
            cal.period_quarters(typical(**parts), 800)

    def test_cold_start_uses_the_decoded_period(self):
        values = typical(line_jitter_ps=0.0, pd_aperture_ps=0.0)
        loop = Loop(values, 800.0, 300.0)
        self.assertEqual(loop.period, 71)
        result = loop.lock_from_reset()
        self.assertTrue(result.locked, result.reason)
        self.assertEqual(result.preset_code, cal.preset(result.hold, 71)[0])
        failed = Loop(typical(**word_parts(band_word([(0, 17)]), 800)), 800.0, 300.0).lock_from_reset()
        self.assertFalse(failed.locked)
        self.assertIn("preset", failed.reason)

    def test_turn_shorter_than_the_reversal_fails(self):
        values = typical(die2_turn_ps=900.0)
        self.assertIn("before dir reverses", cal.calibrate(values, 150.0).reason)


# Model bench parameters with the capture timed in the channel deck, the channel deck's own capture,
# and the transistor calibration at the loop's channel, schematic, typed in from
# runs/model_capture_timed_CORNER.txt
RECORDED = {
    "tt_025C_1v80": dict(
        tap_ps=69.820, predly_units=9, driver_ps=266.932, die2_turn_ps=1564.633, driver_out_ps=138.969,
        segment_fwd_ps=139.604, segment_rev_ps=145.161, pulse_width_ps=374.453, dir_delay_ps=1054.063,
        dir_buffer_ps=133.704, capture_start_ps=1483.629, capture_tap_ps=69.039, capture_skew_ps=65.177,
        capture_stop_ps=411.929, capture_deck_edge=14, capture_deck_trip_ps=2116.330,
        calib_channel_ps=647.7, calib_n=29, calib_hold=59),
    "ss_125C_1v71": dict(
        tap_ps=93.210, predly_units=9, driver_ps=364.644, die2_turn_ps=2150.609, driver_out_ps=184.614,
        segment_fwd_ps=185.627, segment_rev_ps=191.225, pulse_width_ps=530.249, dir_delay_ps=1474.353,
        dir_buffer_ps=170.934, capture_start_ps=1982.510, capture_tap_ps=92.218, capture_skew_ps=73.800,
        capture_stop_ps=525.098, capture_deck_edge=15, capture_deck_trip_ps=2892.105,
        calib_channel_ps=857.3, calib_n=29, calib_hold=59),
    "ff_n40C_1v89": dict(
        tap_ps=54.391, predly_units=9, driver_ps=190.366, die2_turn_ps=1192.919, driver_out_ps=100.595,
        segment_fwd_ps=97.025, segment_rev_ps=102.465, pulse_width_ps=286.726, dir_delay_ps=793.208,
        dir_buffer_ps=106.875, capture_start_ps=1154.780, capture_tap_ps=53.749, capture_skew_ps=52.235,
        capture_stop_ps=331.685, capture_deck_edge=13, capture_deck_trip_ps=1582.775,
        calib_channel_ps=693.5, calib_n=35, calib_hold=71),
}


class RecordedCalibrationTest(unittest.TestCase):
    """The model's capture against transistor calibrations recorded by the model bench."""

    def predicted(self, corner):
        values = RECORDED[corner]
        return cal.calibrate(values, values["calib_channel_ps"]), values

    def test_model_predicts_n_and_hold_at_the_loop_channel(self):
        print("model: N and hold against recorded transistor calibrations")
        for corner in RECORDED:
            with self.subTest(corner=corner):
                result, values = self.predicted(corner)
                self.assertFalse(result.cal_fail, result.reason)
                self.assertEqual((result.leading_edge, result.hold), (values["calib_n"], values["calib_hold"]))

    def channel_deck_edge(self, corner):
        values = RECORDED[corner]
        return cal.leading_edge(values, values["capture_deck_trip_ps"]), values["capture_deck_edge"]

    def test_model_gives_the_channel_deck_capture_back(self):
        for corner in ("ss_125C_1v71", "ff_n40C_1v89"):
            with self.subTest(corner=corner):
                self.assertEqual(*self.channel_deck_edge(corner))

    # A listed miss: the flops' setup is left out, and at typical the channel deck's clock
    # lands 9.1 ps after odd tap 15 crosses, which the transistors do not take
    @unittest.expectedFailure
    def test_model_gives_the_channel_deck_capture_back_at_typical(self):
        self.assertEqual(*self.channel_deck_edge("tt_025C_1v80"))

    def test_without_the_stop_tree_n_falls_short(self):
        for corner, values in RECORDED.items():
            with self.subTest(corner=corner):
                result = cal.calibrate(dict(values, capture_stop_ps=0.0), values["calib_channel_ps"])
                self.assertLessEqual(result.leading_edge, values["calib_n"] - 4)

    def test_without_the_pair_skew_n_takes_the_even_tap(self):
        # Even tap 30 at slow and 36 at fast would cross 11.5 and 17.7 ps ahead of the clock
        for corner in ("ss_125C_1v71", "ff_n40C_1v89"):
            with self.subTest(corner=corner):
                values = RECORDED[corner]
                result = cal.calibrate(dict(values, capture_skew_ps=0.0), values["calib_channel_ps"])
                self.assertEqual(result.leading_edge, values["calib_n"] + 1)


class StepResponseTest(unittest.TestCase):

    def quiet_loop(self):
        values = typical(line_jitter_ps=0.0, pd_noise_ps=0.0, pd_aperture_ps=0.0)
        return Loop(values, 800.0, 300.0)

    def test_known_step_response(self):
        print("model: known step response")
        loop = self.quiet_loop()
        start = 8 * 20 + 1
        loop.extra_ps = -(loop.phase_error(start + 3) + loop.phase_error(start + 4)) / 2
        self.assertLess(loop.phase_error(start + 3), 0)
        self.assertGreater(loop.phase_error(start + 4), 0)
        trace = []
        lock_cycle, held, moves, _ = loop.search(start, 60, stop_at_lock=False, trace=trace)

        # Four steps up, one every three cycles, then eight reversals
        codes = [code for _, code, _, _ in trace]
        self.assertEqual(codes[2], start + 1)
        self.assertEqual(codes[11], start + 4)
        self.assertEqual(lock_cycle, 36)
        self.assertEqual(moves, 0)
        self.assertEqual(set(held), {start + 3, start + 4})

    def test_step_the_other_way(self):
        loop = self.quiet_loop()
        start = 8 * 20 + 5
        loop.extra_ps = -(loop.phase_error(start - 4) + loop.phase_error(start - 3)) / 2
        lock_cycle, held, _, _ = loop.search(start, 60, stop_at_lock=False)
        self.assertEqual(lock_cycle, 36)
        self.assertEqual(set(held), {start - 4, start - 3})

    def test_search_moves_one_period_at_the_window_edge(self):
        print("model: a period move at the short end of the search window")
        loop = self.quiet_loop()
        low = 12
        loop.extra_ps = -(loop.phase_error(low) + loop.phase_error(low + 1)) / 2
        lock_cycle, held, moves, _ = loop.search(24, 400, stop_at_lock=False)
        self.assertEqual(moves, 1)
        self.assertIsNotNone(lock_cycle)
        self.assertGreaterEqual(min(held), 16)

        # The new lock point is one period of delay later
        shift = loop.line.delay(max(held)) - loop.line.delay(low)
        self.assertLess(abs(shift - loop.period_ps), 2 * 17.5)

    def test_phase_step_entry_point(self):
        values = typical(line_jitter_ps=0.0, pd_noise_ps=0.0, pd_aperture_ps=0.0)
        late = phase_step(values, 3 * 17.5, cycles=120)
        early = phase_step(values, -3 * 17.5, cycles=120)
        self.assertGreater(late.lock_ref_cycles, 0)
        self.assertGreater(early.lock_ref_cycles, 0)

        # A late fb asks for less delay, and the code falls
        self.assertLess(late.codes[-1], late.codes[0])
        self.assertGreater(early.codes[-1], early.codes[0])
        self.assertLess(abs(late.phase_error_ps[-1]), 2 * late.fine_step_ps)


class ErrorInCodesTest(unittest.TestCase):

    def quiet(self):
        # A uniform capture holds the code that the counts below were worked from
        return uniform(line_jitter_ps=0.0, pd_noise_ps=0.0, pd_aperture_ps=0.0)

    def test_step_puts_the_lock_point_at_the_error(self):
        print("model: a step given as an error in codes")
        values = self.quiet()
        loop = Loop(values, 800.0, 300.0)
        start = loop.lock_from_reset().low_code
        for error in (-2.4, 2.4, -0.6):
            loop.extra_ps = 0.0
            loop.extra_ps = step_for_error(loop, start, error)
            self.assertAlmostEqual(loop.lock_code(start - error), start - error, places=6)

    def test_known_lock_count_below_and_above(self):
        values = self.quiet()
        early = phase_step(values, channel_ps=300.0, cycles=120, error_codes=-2.5)
        late = phase_step(values, channel_ps=300.0, cycles=120, error_codes=2.5)
        self.assertLess(early.step_ps, 0)
        self.assertGreater(late.step_ps, 0)

        # Three steps and eight reversals at three cycles a decision. The
        # start is code 112, a whole code, so the walk down first moves the
        # idle branch, which costs one more cycle.
        self.assertEqual(early.start_code, 112)
        self.assertEqual(early.lock_ref_cycles, (3 + 8) * 3 * 8)
        self.assertEqual(late.lock_ref_cycles, ((3 + 8) * 3 + 1) * 8)
        self.assertEqual(set(early.codes[-6:]), {114, 115})
        self.assertEqual(set(late.codes[-6:]), {109, 110})

    def test_farther_start_takes_longer(self):
        values = self.quiet()
        near = phase_step(values, channel_ps=300.0, cycles=200, error_codes=-2.5)
        far = phase_step(values, channel_ps=300.0, cycles=200, error_codes=-5.5)
        self.assertEqual(far.lock_ref_cycles - near.lock_ref_cycles, 3 * 3 * 8)

    def test_step_and_error_exclude_each_other(self):
        with self.assertRaisesRegex(ValueError, "either"):
            phase_step(self.quiet(), 10.0, error_codes=-2.0)
        with self.assertRaisesRegex(ValueError, "either"):
            phase_step(self.quiet())

    def test_command_prints_the_step(self):
        with redirect_stdout(io.StringIO()) as output, redirect_stderr(io.StringIO()):
            self.assertEqual(main(["step", TYPICAL, "--error-codes", "-2.5", "--channel", "300"]), 0)
        figures = dict(line.split(" = ") for line in output.getvalue().splitlines())
        self.assertLess(float(figures["step_ps"]), 0)
        self.assertGreater(int(figures["step_lock_ref_cycles"]), 0)


class SweepTest(unittest.TestCase):

    def test_missed_point_is_found(self):
        print("model: a grid point out of the capture window")
        values = uniform(die2_turn_ps=4165.0)
        self.assertEqual(cal.calibrate(values, 600.0).leading_edge, 62)
        self.assertEqual(cal.calibrate(values, 590.0).leading_edge, 61)
        result = sweep(values, frequencies=(700.0,))
        self.assertEqual(result.missed_points, 1)
        self.assertEqual(result.missed[0][:2], (700.0, 600.0))
        self.assertIn("tap 62", result.missed[0][2])

    def test_worst_is_the_same_in_both_orders(self):
        values = typical()
        forward = sweep(values, frequencies=(600.0, 800.0), channels=(150.0, 600.0))
        backward = sweep(values, frequencies=(800.0, 600.0), channels=(600.0, 150.0))
        self.assertEqual(forward.missed_points, 0)
        for name in ("spare_short_steps", "spare_long_steps", "lock_ref_cycles"):
            self.assertEqual(getattr(forward, name), getattr(backward, name), name)
        self.assertEqual(forward.worst_lock, backward.worst_lock)

    def test_failed_lock_shows_in_the_lock_time(self):
        values = typical(die2_turn_ps=900.0)
        result = sweep(values, frequencies=(600.0,), channels=(150.0,))
        self.assertEqual(result.missed_points, 1)
        self.assertGreater(result.lock_ref_cycles, 2000)
        self.assertEqual(result.spare_short_steps, 0.0)

    def test_typical_grid_figures(self):
        print("model: typical grid")
        with redirect_stdout(io.StringIO()) as output, redirect_stderr(io.StringIO()):
            self.assertEqual(main(["figures", TYPICAL]), 0)
        figures = dict(line.split(" = ") for line in output.getvalue().splitlines())
        self.assertEqual(figures["missed_points"], "0")
        self.assertGreaterEqual(float(figures["spare_short_steps"]), 2)
        self.assertGreaterEqual(float(figures["spare_long_steps"]), 2)
        self.assertLess(int(figures["lock_ref_cycles"]), 2000)


if __name__ == "__main__":
    unittest.main()
