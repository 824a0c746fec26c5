"""Command line: python3 -m model figures|step|calibrate|predict|settle PARAMETERS, or count TRACE"""

import argparse
import sys

import numpy as np

from .calibration import calibrate
from .parameters import ParameterError, read_parameters
from .loop import held_phase, phase_step
from .settling import TraceError, predict as predict_settling, read_walk, settle_count
from .sweep import sweep


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)
    figures = commands.add_parser("figures", help="alignment, missed points and lock time over the grid")
    figures.add_argument("parameters")
    figures.add_argument("--seed", type=int, default=1)
    step = commands.add_parser("step", help="settling of a phase step")
    step.add_argument("parameters")
    size = step.add_mutually_exclusive_group(required=True)
    size.add_argument("--step-ps", type=float, help="step of fb against ref, positive when fb goes later")
    size.add_argument("--error-codes", type=float,
                      help="start this many codes from the lock point after the step, negative below it")
    step.add_argument("--frequency", type=float, default=800.0)
    step.add_argument("--channel", type=float, default=600.0)
    step.add_argument("--cycles", type=int, default=400)
    step.add_argument("--seed", type=int, default=1)
    step.add_argument("--trace", help="CSV of reference cycle, code and phase error")
    capture = commands.add_parser("calibrate", help="round-trip capture and hold at one channel")
    capture.add_argument("parameters")
    capture.add_argument("--channel", type=float, required=True, help="one-way channel delay in ps")
    held = commands.add_parser("predict", help="capture, hold and fb against ref with the cdl held at a code")
    held.add_argument("parameters")
    held.add_argument("--channel", type=float, required=True, help="one-way channel delay in ps")
    held.add_argument("--code", type=int, required=True, help="cdl code held")
    held.add_argument("--frequency", type=float, default=800.0)
    settle = commands.add_parser("settle", help="settling from a preset code to the model's own lock point")
    settle.add_argument("parameters")
    settle.add_argument("--preset", type=int, required=True)
    settle.add_argument("--frequency", type=float, default=800.0)
    settle.add_argument("--channel", type=float, default=600.0)
    settle.add_argument("--cycles", type=int, default=40, help="controller cycles")
    settle.add_argument("--seed", type=int, default=1)
    count = commands.add_parser("count", help="reference cycles of a walk to its lock point")
    count.add_argument("trace", help="CSV of reference_cycle,code")
    count.add_argument("--lock-point", type=float, required=True)
    arguments = parser.parse_args(argv)

    # Count a walk, which needs no parameters
    if arguments.command == "count":
        try:
            cycles = settle_count(read_walk(arguments.trace), arguments.lock_point)
        except (OSError, TraceError) as problem:
            print(f"model: {arguments.trace}: {problem}", file=sys.stderr)
            return 2
        print(f"settle_ref_cycles = {cycles:.1f}")
        return 0

    try:
        values = read_parameters(arguments.parameters)
    except (OSError, ParameterError) as problem:
        print(f"model: {arguments.parameters}: {problem}", file=sys.stderr)
        return 2

    if arguments.command == "figures":
        print(f"model: sweeping {arguments.parameters}", file=sys.stderr)
        result = sweep(values, seed=arguments.seed)
        for line in result.lines():
            print(line)
        for frequency, channel, reason in result.missed[:20]:
            print(f"model: missed {frequency:g} MHz, {channel:g} ps: {reason}", file=sys.stderr)
        return 0

    if arguments.command == "calibrate":
        result = calibrate(values, arguments.channel)
        print(f"model_calib_channel_ps = {result.channel_ps:.1f}")
        print(f"model_calib_round_trip_ps = {result.round_trip_ps:.1f}")
        print(f"model_calib_n = {result.leading_edge}")
        print(f"model_calib_hold = {result.hold}")
        print(f"model_calib_cal_fail = {int(result.cal_fail)}")
        if result.cal_fail:
            print(f"model: calibration fails at {arguments.channel:g} ps: {result.reason}", file=sys.stderr)
        return 0

    if arguments.command == "predict":
        try:
            result, phase = held_phase(values, arguments.code, arguments.frequency, arguments.channel)
        except ValueError as problem:
            print(f"model: {problem}", file=sys.stderr)
            return 2
        print(f"model_n = {result.leading_edge}")
        print(f"model_hold = {result.hold}")
        print(f"model_cal_fail = {int(result.cal_fail)}")
        print(f"model_fb_ps = {phase:.1f}")
        return 0

    if arguments.command == "settle":
        try:
            prediction = predict_settling(values, arguments.preset, arguments.frequency, arguments.channel,
                                          arguments.cycles, arguments.seed)
        except (RuntimeError, TraceError) as problem:
            print(f"model: {problem}", file=sys.stderr)
            return 1
        print(f"model_hold = {prediction.hold}")
        print(f"model_lock_point_code = {prediction.lock_point:.2f}")
        print(f"model_settle_ref_cycles = {prediction.settle_ref_cycles:.1f}")
        return 0

    try:
        response = phase_step(values, arguments.step_ps, arguments.frequency, arguments.channel,
                              arguments.cycles, arguments.seed, error_codes=arguments.error_codes)
    except RuntimeError as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    print(f"step_ps = {response.step_ps:.2f}")
    print(f"step_start_code = {response.start_code}")
    print(f"step_lock_ref_cycles = {response.lock_ref_cycles}")
    print(f"step_settle_ref_cycles = {response.settle_ref_cycles}")
    print(f"step_fine_ps = {response.fine_step_ps:.2f}")
    print(f"step_final_error_ps = {response.phase_error_ps[-1]:.2f}")
    if arguments.trace:
        np.savetxt(arguments.trace, np.column_stack((response.reference_cycles, response.codes,
                                                     response.phase_error_ps)),
                   delimiter=",", header="reference_cycle,code,phase_error_ps", comments="",
                   fmt=("%d", "%d", "%.2f"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
