"""Agreement bench: the 16 fine delays on transistors against the model with the block runs' parameters."""
import os
import sys

import numpy as np

from tdc import blocks, conversions, model, stimulus

BENCH = "fine"
# A conversion missing on transistors leaves nothing to compare; it reads as the whole code range.
MISSING_DIFFERENCE = 256


def transistor_codes(folder):
    trace = conversions.read_trace(os.path.join(folder, "trace.txt"))
    periods = conversions.by_period(conversions.read_outputs(trace), stimulus.BENCHES[BENCH])
    return [items[0][1] if len(items) == 1 and not items[0][2] else None for items in periods]


def model_codes(parameters, delays):
    values = blocks.model_parameters(parameters, "fine", mismatch=False, thermal=False, ripple=0.0)
    return model.Converter(values, np.random.default_rng(model.FIXED_SEED)).convert(delays)


def main():
    bench = stimulus.BENCHES[BENCH]
    delays = [case.delay for case in bench.cases]
    try:
        run_dir, header, netlist = blocks.sign_off_files()
        parameters = blocks.measure(run_dir, header, netlist)
        blocks.run_deck("transistors", BENCH, run_dir, header, netlist)
        measured = transistor_codes(os.path.join(run_dir, "transistors"))
        predicted = model_codes(parameters, delays)
    except (blocks.BlockError, conversions.TraceError, ValueError) as error:
        sys.exit(f"agree: {error}")

    for delay, code, estimate in zip(delays, measured, predicted):
        print(f"delay {delay * 1e12:+7.1f} ps: transistors {code}, model {estimate}")
    print(f"offset_mv = {parameters['offset'] * 1e3:.4f}")
    try:
        difference = model.code_difference(predicted, measured)
    except ValueError as error:
        print(f"note: {error}, so the difference counts as {MISSING_DIFFERENCE}")
        difference = MISSING_DIFFERENCE
    print(f"error_lsb = {difference}")


if __name__ == "__main__":
    main()
