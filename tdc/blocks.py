"""Block runs at one corner for the model: decks rewritten onto the sign-off's header and cells."""
import json
import math
import os
import re
import resource
import subprocess

import numpy as np
from scipy.optimize import least_squares

from tdc import frontend, mapping, model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS_PREFIX = "sky130_fd_sc_hd__"
PROJECT_CELLS_PREFIX = "tdc_hd__"
PROJECT_CELLS = "build/rtl/cells.spice"
BLOCK_DECKS = ("frontend", "comparator", "coupling")
PARAMETERS_FILE = "model_parameters.json"
START_T_RST = 0.3e-9
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BlockError(Exception):
    pass


def subcircuits(path):
    with open(path) as handle:
        return {line.split()[1].lower() for line in handle if line.lower().startswith(".subckt")}


def rewrite_deck(text, header, netlist, cells, root=ROOT):
    """The deck with its models and cell copies replaced by the sign-off's header and
    netlist. The kit's standard cells become the project's copies with junction areas,
    the corner's supply and reference come from the header, and any other include fails."""
    lines = text.splitlines()
    out = [lines[0]]
    placed = False
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword in (".lib", ".include", ".inc"):
            if len(words) < 2:
                raise BlockError(f"include without a file: {line}")
            target = words[1].strip("'\"").replace("$ROOT", root)
            name = os.path.splitext(os.path.basename(target))[0].lower()
            if not placed:
                out += [f".include {header}", f".include {netlist}"]
                placed = True
            if keyword == ".lib" or target.startswith("/opt/pdk") and "libs.tech" in target:
                continue
            if name == "sky130_fd_sc_hd":
                out.append(f".include {os.path.join(root, PROJECT_CELLS)}")
            elif name in cells:
                continue
            elif target.startswith(root) and os.path.isfile(target):
                out.append(f".include {target}")
            else:
                raise BlockError(f"no rule for the include {line}")
            continue
        if keyword == ".param":
            kept = [word for word in words[1:] if not re.match(r"(vdd|vref)=", word, re.I)]
            if not kept:
                continue
            line = " ".join([words[0]] + kept)
        out.append(line.replace(KIT_CELLS_PREFIX, PROJECT_CELLS_PREFIX))
    if not placed:
        raise BlockError("the deck includes no models to replace")
    return "\n".join(out) + "\n"


def run_deck(name, deck, run_dir, header, netlist):
    """Rewrite benches/DECK.spice into run_dir/NAME and run ngspice there; the log's text."""
    folder = os.path.join(run_dir, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, "benches", deck + ".spice")) as handle:
        text = rewrite_deck(handle.read(), header, netlist, subcircuits(netlist))
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{name} deck: {seconds:.0f} CPU-seconds")
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)", log, re.I | re.M):
        raise BlockError(f"{name}: ngspice failed, see {folder}/run.log")
    return log


def figures_in(log, names, where):
    """The named figures of a log, each printed once as 'name = number'."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BlockError(f"{where}: {match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise BlockError(f"{where}: {line.strip()} is not a number") from None
            if not math.isfinite(value):
                raise BlockError(f"{where}: {line.strip()} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{where}: no {', '.join(missing)}")
    return found


def side_ratio(samples, tau, t_rst, skew):
    """tau_P/tau_N from both plates of the 16 samples of a range.

    Each plate is fitted as VREF (1 - exp(-(t_rst + lead)/tau_side)) plus a common shift,
    where lead is the time by which that side's edge came first. The plates alone fit this
    less well than their difference, so only the ratio of the two taus is kept."""
    delays = np.array([sample["delay"] for sample in samples])
    vref = np.array([sample["vref"] for sample in samples])
    plates = np.concatenate([[sample["hold_p"] for sample in samples],
                             [sample["hold_n"] for sample in samples]])

    # in ns and V, so every parameter is of order one
    def residuals(x):
        tau_p, tau_n, reset, shift, common = x
        lead = delays * 1e9 - shift
        plate_p = vref * (1 - np.exp(-(reset + np.maximum(lead, 0)) / tau_p))
        plate_n = vref * (1 - np.exp(-(reset + np.maximum(-lead, 0)) / tau_n))
        return np.concatenate([plate_p, plate_n]) + common - plates

    start = [tau * 1e9, tau * 1e9, t_rst * 1e9, skew * 1e9, 0.0]
    fit = least_squares(residuals, start, x_scale=[1.0, 1.0, 0.1, 0.01, 0.01])
    if not fit.success or not fit.x[0] > 0 or not fit.x[1] > 0:
        raise BlockError("the per-side fit of the plates did not converge")
    return float(fit.x[0] / fit.x[1])


def difference_fit(samples, ratio, tau, t_rst, skew):
    """tau, t_rst and skew of the plate difference, with tau_P = tau sqrt(ratio) and
    tau_N = tau / sqrt(ratio); the worst residual in V."""
    delays = np.array([sample["delay"] for sample in samples]) * 1e9
    vref = np.array([sample["vref"] for sample in samples])
    differences = np.array([sample["hold_p"] - sample["hold_n"] for sample in samples])
    split = math.sqrt(ratio)

    def residuals(x):
        tau_mean, reset, shift = x
        lead = delays - shift
        plate_p = vref * (1 - np.exp(-(reset + np.maximum(lead, 0)) / (tau_mean * split)))
        plate_n = vref * (1 - np.exp(-(reset + np.maximum(-lead, 0)) / (tau_mean / split)))
        return plate_p - plate_n - differences

    fit = least_squares(residuals, [tau * 1e9, t_rst * 1e9, skew * 1e9], x_scale=[1.0, 0.1, 0.01])
    if not fit.success or not fit.x[0] > 0:
        raise BlockError("the fit of the plate difference did not converge")
    tau_mean, reset, shift = fit.x
    return {"tau_p": tau_mean * split * 1e-9, "tau_n": tau_mean / split * 1e-9, "t_rst": reset * 1e-9,
            "skew": shift * 1e-9, "fit_residual_v": float(np.max(np.abs(fit.fun)))}


def differential_step(samples):
    """The DAC step of the plate difference in V (the frontend bench's own figure)."""
    try:
        return frontend.lsb_volts(samples)
    except frontend.FrontendError as error:
        raise BlockError(f"frontend: {error}") from None


def frontend_parameters(run_dir):
    try:
        ranges = frontend.read_samples(os.path.join(run_dir, frontend.SAMPLES_FILE))
    except frontend.FrontendError as error:
        raise BlockError(f"frontend: {error}") from None
    lsb = {name: differential_step(ranges[name]) for name in frontend.RANGES}
    result = {}
    for name in frontend.RANGES:
        samples = ranges[name]
        vref = float(np.mean([sample["vref"] for sample in samples]))
        start = (mapping.TAU_TYPICAL[name], START_T_RST, 0.0)
        sides = side_ratio(samples, *start)
        fitted = difference_fit(samples, sides, *start)
        tau = math.sqrt(fitted["tau_p"] * fitted["tau_n"])
        delays, residual = front_end_residual(samples, vref, fitted)
        result[name] = dict(fitted, vref=vref, lsb_v=lsb[name], ratio=vref / lsb[name],
                            side_ratio=sides, tau=tau,
                            m=vref / lsb[name] * math.exp(-fitted["t_rst"] / tau),
                            residual_delays=delays, residual_v=residual)
    return result


def front_end_residual(samples, vref, fitted):
    """The delays and the measured plate difference less the model's exponentials, in V.

    The model charges both plates from the mean VREF, so the residual is taken against that
    and not against each sample's own VREF as in the fit. The model then holds exactly the
    measured difference at these delays."""
    delays = np.array([sample["delay"] for sample in samples])
    measured = np.array([sample["hold_p"] - sample["hold_n"] for sample in samples])
    plate_p, plate_n = model.charged_plates(delays, vref, fitted["tau_p"], fitted["tau_n"],
                                            fitted["t_rst"], fitted["skew"])
    return [float(value) for value in delays], [float(value) for value in measured - (plate_p - plate_n)]


def corner_temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise BlockError("SIGNOFF_TEMP is not set to a temperature") from None


def sign_off_files():
    paths = [os.environ.get(name, "") for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    if not all(paths) or not all(os.path.exists(path) for path in paths):
        raise BlockError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must name existing files")
    return paths


def measure(run_dir, header, netlist):
    """Run the three block decks one after the other and gather the model's parameters."""
    for name in BLOCK_DECKS:
        run_deck(name, name, run_dir, header, netlist)
    parameters = gather(run_dir)
    try:
        check(parameters)
    except (ValueError, KeyError, TypeError) as error:
        raise BlockError(f"the block runs gave no usable parameters ({error})") from None
    with open(os.path.join(run_dir, PARAMETERS_FILE), "w") as handle:
        json.dump(parameters, handle, indent=1)
    return parameters


def gather(run_dir):
    """The model's parameters from the block runs' folders under run_dir."""
    logs = {}
    for name in ("comparator", "coupling"):
        try:
            with open(os.path.join(run_dir, name, "run.log")) as handle:
                logs[name] = handle.read()
        except OSError:
            raise BlockError(f"{name}: no log in {run_dir}") from None
    comparator = figures_in(logs["comparator"], ("offset_mv", "noise_estimate_uv_rms"), "comparator")
    coupling = figures_in(logs["coupling"], ("coupling_ps_per_mv", "unit_ff", "skew_ps"), "coupling")
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temperature": corner_temperature(),
        "offset": comparator["offset_mv"] * 1e-3,
        "noise_estimate": comparator["noise_estimate_uv_rms"] * 1e-6,
        "coupling": coupling["coupling_ps_per_mv"] * 1e-9,
        "unit_farad": coupling["unit_ff"] * 1e-15,
        "ranges": frontend_parameters(os.path.join(run_dir, "frontend")),
    }


RANGE_KEYS = ("vref", "tau_p", "tau_n", "t_rst", "skew", "ratio", "lsb_v", "side_ratio", "tau", "m",
              "fit_residual_v")
CORNER_KEYS = ("temperature", "offset", "noise_estimate", "coupling", "unit_farad")


def check(parameters):
    """Every value that a reader of the parameters uses, present and finite; the residual
    given at increasing delays of the front end."""
    if not isinstance(parameters["corner"], str):
        raise ValueError("the corner is not named")
    for key in CORNER_KEYS:
        if not math.isfinite(float(parameters[key])):
            raise ValueError(f"{key} is not finite")
    for name in frontend.RANGES:
        side = parameters["ranges"][name]
        for key in RANGE_KEYS:
            if not math.isfinite(float(side[key])):
                raise ValueError(f"{name} {key} is not finite")
        delays = [float(value) for value in side["residual_delays"]]
        if len(delays) != frontend.DELAYS:
            raise ValueError(f"{name}: the residual needs {frontend.DELAYS} delays, not {len(delays)}")
        model_parameters(parameters, name)


def load(path):
    try:
        with open(path) as handle:
            parameters = json.load(handle)
        check(parameters)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BlockError(f"{path}: no usable parameters ({error})") from None
    return parameters


def model_parameters(parameters, range_name, **changes):
    side = parameters["ranges"][range_name]
    values = dict(vref=side["vref"], tau_p=side["tau_p"], tau_n=side["tau_n"], t_rst=side["t_rst"],
                  skew=side["skew"], ratio=side["ratio"], unit_farad=parameters["unit_farad"],
                  offset=parameters["offset"], noise_estimate=parameters["noise_estimate"],
                  temperature=parameters["temperature"], coupling=parameters["coupling"],
                  residual_delays=tuple(side["residual_delays"]), residual=tuple(side["residual_v"]))
    values.update(changes)
    return model.Parameters(**values)


def ideal_parameters(parameters, range_name):
    """An ideal quantizer at the corner's gain: an exact exponential with the range's tau and
    M, reached with t_rst at zero and C_T/C_u equal to M, and nothing else."""
    side = parameters["ranges"][range_name]
    return model.Parameters(vref=side["vref"], tau_p=side["tau"], tau_n=side["tau"], t_rst=0.0, skew=0.0,
                            ratio=side["m"], unit_farad=parameters["unit_farad"], offset=0.0,
                            noise_estimate=0.0, temperature=parameters["temperature"], coupling=0.0,
                            mismatch=False, thermal=False)
