"""Tests of the settling count shared by the model and the transistor run"""

import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

from model import Loop, read_parameters
from model.__main__ import main
from model.settling import TraceError, predict, read_walk, settle_count

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TYPICAL = os.path.join(ROOT, "tests", "cases", "model_typical.txt")


def walk(start, changes, rows=20, direction=1):
    """One row a controller cycle, the code moving one step at each listed cycle."""
    code = start
    result = []
    for cycle in range(1, rows + 1):
        if cycle in changes:
            code += direction
        result.append((8 * cycle, code))
    return result


class CountTest(unittest.TestCase):

    def test_known_answer(self):
        print("settling: counting a walk with a known answer")
        # Steps at cycles 3, 6 and 9: the point 2.5 codes up lies halfway from cycle 6 to 9
        rows = walk(81, {3, 6, 9, 12})
        self.assertAlmostEqual(settle_count(rows, 83.5), 60.0)
        self.assertAlmostEqual(settle_count(rows, 83.0), 48.0)
        self.assertAlmostEqual(settle_count(rows, 82.0), 24.0)

    def test_each_code_further_takes_one_decision_more(self):
        rows = walk(81, {3, 6, 9, 12, 15})
        self.assertAlmostEqual(settle_count(rows, 84.0) - settle_count(rows, 82.5), 1.5 * 24)
        self.assertAlmostEqual(settle_count(rows, 85.25) - settle_count(rows, 83.25), 2 * 24)

    def test_swapped_sign_gives_the_same_count(self):
        print("settling: counting a walk down as one up")
        up = walk(81, {3, 6, 9, 12})
        down = walk(87, {3, 6, 9, 12}, direction=-1)
        self.assertAlmostEqual(settle_count(down, 84.5), settle_count(up, 83.5))
        self.assertAlmostEqual(settle_count(down, 84.5), 60.0)

    def test_turn_move_cycle_delays_the_count(self):
        # A turn move holds the code for one more controller cycle before its step
        rows = walk(81, {3, 6, 10, 13})
        self.assertAlmostEqual(settle_count(rows, 83.5), 48.0 + 0.5 * 32.0)

    def test_point_within_one_step_of_the_start_fails(self):
        with self.assertRaisesRegex(TraceError, "less than one fine step"):
            settle_count(walk(81, {3, 6}), 81.6)

    def test_walk_that_never_reaches_the_point_fails(self):
        with self.assertRaisesRegex(TraceError, "never reaches"):
            settle_count(walk(81, {3, 6}), 85.0)

    def test_walk_away_from_the_point_fails(self):
        with self.assertRaisesRegex(TraceError, "never reaches"):
            settle_count(walk(81, {3, 6}, direction=-1), 84.0)

    def test_jump_fails(self):
        rows = walk(81, {3, 6})
        rows[10] = (rows[10][0], 90)
        with self.assertRaisesRegex(TraceError, "jumps"):
            settle_count(rows, 84.0)

    def test_unordered_cycles_fail(self):
        rows = walk(81, {3, 6, 9})
        rows[4], rows[5] = rows[5], rows[4]
        with self.assertRaisesRegex(TraceError, "do not increase"):
            settle_count(rows, 83.0)

    def test_fractional_code_fails(self):
        rows = walk(81, {3, 6, 9})
        rows[7] = (rows[7][0], 82.5)
        with self.assertRaisesRegex(TraceError, "whole code"):
            settle_count(rows, 83.0)

    def test_point_not_a_number_fails(self):
        with self.assertRaisesRegex(TraceError, "not a number"):
            settle_count(walk(81, {3, 6}), float("nan"))


class WalkFileTest(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False, encoding="utf-8")
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def count(self, path, point):
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            status = main(["count", path, "--lock-point", str(point)])
        return status, output.getvalue(), errors.getvalue()

    def test_command_counts_a_file(self):
        print("settling: counting a walk file through the command")
        rows = walk(81, {3, 6, 9, 12})
        path = self.write("reference_cycle,code\n" + "".join(f"{cycle},{code}\n" for cycle, code in rows))
        self.assertEqual(read_walk(path), [(float(cycle), float(code)) for cycle, code in rows])
        status, output, _ = self.count(path, 83.5)
        self.assertEqual(status, 0)
        self.assertEqual(output, "settle_ref_cycles = 60.0\n")

    def test_garbled_file_fails(self):
        path = self.write("reference_cycle,code\n8,81\n16,8x1\n24,82\n")
        status, output, errors = self.count(path, 83.0)
        self.assertEqual(status, 2)
        self.assertEqual(output, "")
        self.assertIn("not two numbers", errors)

    def test_file_without_header_fails(self):
        path = self.write("8,81\n16,81\n24,82\n")
        status, _, errors = self.count(path, 83.0)
        self.assertEqual(status, 2)
        self.assertIn("header", errors)

    def test_truncated_row_fails(self):
        path = self.write("reference_cycle,code\n8,81\n16\n")
        status, _, errors = self.count(path, 83.0)
        self.assertEqual(status, 2)
        self.assertIn("two fields", errors)

    def test_missing_file_fails(self):
        status, _, errors = self.count(os.path.join(tempfile.gettempdir(), "no_such_walk.csv"), 83.0)
        self.assertEqual(status, 2)
        self.assertIn("no_such_walk", errors)


class MirrorDelayTest(unittest.TestCase):

    def test_held_mirror_follows_the_line_parity(self):
        print("settling: the held mirror's delay by coarse parity")
        values = read_parameters(TYPICAL)
        values.update(coarse_even_ps=120.0, coarse_odd_ps=160.0, mirror_quarter_ps=17.0)
        loop = Loop(values, 800.0, 647.7)
        # Two whole units, one even and one odd, make the mirror's measured span
        self.assertAlmostEqual(loop.mirror_delay(16), 16 * 17.0)
        # Unit 0 is even, so the first whole unit is the shorter one
        self.assertAlmostEqual(loop.mirror_delay(8), 120.0 * 16 * 17.0 / 280.0)
        self.assertAlmostEqual(loop.mirror_delay(24) - loop.mirror_delay(16), 120.0 * 16 * 17.0 / 280.0)

    def test_held_mirror_scales_with_its_own_walk(self):
        values = read_parameters(TYPICAL)
        loop = Loop(values, 800.0, 647.7)
        slower = Loop(dict(values, mirror_quarter_ps=2 * values["mirror_quarter_ps"]), 800.0, 647.7)
        self.assertAlmostEqual(slower.mirror_delay(59), 2 * loop.mirror_delay(59))


class PredictionTest(unittest.TestCase):

    def test_walks_to_its_own_lock_point(self):
        print("settling: predicting the walk from a preset on the typical parameters")
        values = read_parameters(TYPICAL)
        first = predict(values, 81, channel_ps=647.7, cycles=40)
        point = first.lock_point
        self.assertGreater(point, 81)

        # Start two codes further down: the count grows by two decisions
        farther = predict(values, 79, channel_ps=647.7, cycles=40)
        self.assertAlmostEqual(farther.lock_point, point, places=6)
        self.assertAlmostEqual(farther.settle_ref_cycles - first.settle_ref_cycles, 2 * 24, delta=8)

    def test_preset_on_the_point_fails(self):
        values = read_parameters(TYPICAL)
        point = predict(values, 70, channel_ps=647.7, cycles=60).lock_point
        with self.assertRaises(TraceError):
            predict(values, int(round(point)), channel_ps=647.7, cycles=40)


if __name__ == "__main__":
    unittest.main()
