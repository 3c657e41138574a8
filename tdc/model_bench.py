"""Model bench: block runs at the corner, then the model's SNDR, DNL and dense-sweep figures."""
import os
import sys

import numpy as np

from tdc import blocks, model


def seed():
    text = os.environ.get("SIGNOFF_SEED", "")
    return int(text) if text.strip() else model.FIXED_SEED


def converter(parameters, range_name, **changes):
    return model.Converter(blocks.model_parameters(parameters, range_name, **changes),
                           np.random.default_rng(seed()))


def ideal_sndr(parameters, range_name):
    """SNDR of an ideal quantizer at the corner's gain, on the same sinusoid and map."""
    ideal = model.Converter(blocks.ideal_parameters(parameters, range_name), np.random.default_rng(seed()))
    return model.sine_sndr(ideal, range_name)


def figures(parameters):
    result = {"sndr_db": model.sine_sndr(converter(parameters, "fine"), "fine"),
              "sndr_ideal_db": ideal_sndr(parameters, "fine")}
    _, dnl, inl = model.linearity(converter(parameters, "fine").convert(model.ramp("fine")), "fine")
    result["dnl_lsb"] = model.worst(dnl)
    result["inl_lsb"] = model.worst(inl)
    for name in ("fine", "coarse"):
        result[f"dense_error_{name}_lsb"] = model.dense_error(converter(parameters, name), name)
        result[f"centre_error_{name}_lsb"] = model.centre_error(converter(parameters, name), name)
    result["dense_error_lsb"] = model.worst([result["dense_error_fine_lsb"], result["dense_error_coarse_lsb"]])
    return result


def parameter_lines(parameters):
    lines = []
    for name, side in parameters["ranges"].items():
        lines += [
            f"tau_{name}_ns = {side['tau'] * 1e9:.4f}",
            f"tau_p_{name}_ns = {side['tau_p'] * 1e9:.4f}",
            f"tau_n_{name}_ns = {side['tau_n'] * 1e9:.4f}",
            f"trst_{name}_ps = {side['t_rst'] * 1e12:.1f}",
            f"skew_{name}_ps = {side['skew'] * 1e12:.2f}",
            f"m_{name} = {side['m']:.1f}",
            f"ratio_{name} = {side['ratio']:.1f}",
            f"side_ratio_{name} = {side['side_ratio']:.4f}",
            f"fit_residual_{name}_mv = {side['fit_residual_v'] * 1e3:.3f}",
            f"residual_{name}_codes = {max(abs(value) for value in side['residual_v']) / side['lsb_v']:.3f}",
        ]
    lines += [
        f"offset_mv = {parameters['offset'] * 1e3:.4f}",
        f"noise_estimate_uv_rms = {parameters['noise_estimate'] * 1e6:.1f}",
        f"coupling_ps_per_mv = {parameters['coupling'] * 1e9:.4f}",
        f"unit_ff = {parameters['unit_farad'] * 1e15:.3f}",
    ]
    return lines


def main():
    try:
        run_dir, header, netlist = blocks.sign_off_files()
        parameters = blocks.measure(run_dir, header, netlist)
        result = figures(parameters)
    except (blocks.BlockError, ValueError) as error:
        sys.exit(f"model: {error}")
    print("The comparator noise is a .noise estimate (noise_estimate_uv_rms).")
    for line in parameter_lines(parameters):
        print(line)
    for name, value in result.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
