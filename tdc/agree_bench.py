"""Agreement bench: the 16 fine delays on transistors against the model with the block runs' parameters."""
import math
import os
import sys

import numpy as np

from tdc import blocks, conversions, model, stimulus

BENCH = "fine"
# A conversion missing on transistors leaves nothing to compare; it reads as the whole code range.
MISSING_DIFFERENCE = 256


def transistor_conversions(folder):
    """Code and held difference (in codes of the run's own DAC step) of each sample, None
    where a sample has no single conversion with complete decisions; and that step in V."""
    trace = conversions.read_trace(os.path.join(folder, "trace.txt"))
    results = conversions.read_outputs(trace)
    held, lsb = conversions.held_differences(trace, results)
    periods = conversions.by_period([result + (value,) for result, value in zip(results, held)],
                                    stimulus.BENCHES[BENCH])
    codes, values = [], []
    for items in periods:
        single = len(items) == 1 and not items[0][2]
        codes.append(items[0][1] if single else None)
        value = items[0][4] if single else None
        values.append(value if value is not None and math.isfinite(value) else None)
    return codes, values, lsb


def model_converter(parameters):
    values = blocks.model_parameters(parameters, "fine", mismatch=False, thermal=False, ripple=0.0)
    return model.Converter(values, np.random.default_rng(model.FIXED_SEED))


def held_text(value):
    return "none" if value is None else f"{value:+.2f}"


def main():
    bench = stimulus.BENCHES[BENCH]
    delays = [case.delay for case in bench.cases]
    try:
        run_dir, header, netlist = blocks.sign_off_files()
        parameters = blocks.measure(run_dir, header, netlist)
        blocks.run_deck("transistors", BENCH, run_dir, header, netlist)
        measured, measured_held, lsb = transistor_conversions(os.path.join(run_dir, "transistors"))
        converter = model_converter(parameters)
        predicted = converter.convert(delays)
        predicted_held = converter.held(delays)
    except (blocks.BlockError, conversions.TraceError, ValueError) as error:
        sys.exit(f"agree: {error}")

    print("Held differences are in codes before the first decision: the transistors' in their "
          "own run's DAC step, the model's in VREF C_u/C_T.")
    for delay, code, estimate, held, held_model in zip(delays, measured, predicted, measured_held, predicted_held):
        print(f"delay {delay * 1e12:+7.1f} ps: transistors {code} (held {held_text(held)}), "
              f"model {estimate} (held {held_model:+.2f})")
    print(f"offset_mv = {parameters['offset'] * 1e3:.4f}")
    print(f"dac_lsb_mv = {lsb * 1e3:.4f}")
    print(f"model_lsb_mv = {converter.parameters.unit_step() * 1e3:.4f}")
    try:
        difference = model.code_difference(predicted, measured)
    except ValueError as error:
        print(f"note: {error}, so the difference counts as {MISSING_DIFFERENCE}")
        difference = MISSING_DIFFERENCE
    print(f"error_lsb = {difference}")
    try:
        held_error = model.held_difference(predicted_held, measured_held)
    except ValueError as error:
        print(f"note: {error}, so the held error counts as {MISSING_DIFFERENCE}")
        held_error = MISSING_DIFFERENCE
    print(f"held_error_codes = {held_error:.3f}")


if __name__ == "__main__":
    main()
