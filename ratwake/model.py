# ---------------------------------------------------------------------------
# model.py  Behavioural model runs, noise fit and sensitivity search
# ---------------------------------------------------------------------------
import math
import random
import re
import subprocess
from pathlib import Path

import numpy as np

from ratwake import cores, packets, spice

ROOT   = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "model_bench"

# ---------------------------------------------------------------------------
# Packets and search
# ---------------------------------------------------------------------------

LENGTH          = 256
THRESHOLD       = 248
RATE            = 0
SEARCH_TOP_DBM  = -35.0
SEARCH_LOW_DBM  = -70.0
FINE_DB         = 0.5
SCREEN_PACKETS  = 200
CONFIRM_PACKETS = 10000
ALLOWED_MISSES  = 10
CONFIRM_TRIES   = 4
FALSE_PACKETS   = 10000
FALSE_POWER_DBM = -40.0
# The specification gives no rate for the non-matching packets, and at
# 8.192 kb/s they cost a quarter of the model's time; the record run by
# make false_wakes takes both rates.
FALSE_RATE      = 1
NOISE_SECONDS   = 60.0
# The amplifier's high-pass keeps part of a long packet's mean for a few of
# its 5 ms time constants, and the threshold trails it, so packets are sent
# 50 ms apart at either rate.
GAP_SECONDS     = 50e-3
# Each run is cut into parts with seeds of their own, and the cores given
# decide only how many parts run at once, so the counts never depend on them.
PARTS           = 4
BASE_SEED       = 1000

# The codeword is one fixed 256-bit word drawn from a fixed seed, with as
# many ones as zeros give or take the draw.
CODEWORD = random.Random(433).getrandbits(LENGTH)

# ---------------------------------------------------------------------------
# Noise shaping and time step
# ---------------------------------------------------------------------------

# One coloured pole a decade from 1 Hz carries the flicker part of the
# input-referred density; the white part carries the rest.
NOISE_POLES_HZ  = (1.0, 10.0, 100.0, 1e3, 1e4)
STEPS_PER_TAU   = 2
FEWEST_POINTS   = 64

FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$")
CPU_LINE    = re.compile(r"Verilator: cpu ([0-9.]+) s")


class ModelError(spice.SimulationError):
    pass


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

# Every parameter that the SystemVerilog model reads, by block.
MODEL_KEYS = (
    "frontend_power_dbm", "frontend_ladder_v", "ladder_tau_s",
    "bba_gain", "bba_highpass_hz", "bba_lowpass_hz",
    "voamp_idle_v", "voamp_max_v", "bba_step_input_v", "bba_fall_level_v",
    "noise_white_v2_per_hz", "noise_pole_hz", "noise_pole_v2_per_hz",
    "comparator_trip_v", "comparator_overdrive_v",
    "comparator_delay_rise_s", "comparator_delay_fall_s",
    *(f"{name}_rate{rate}" for rate in (0, 1) for name in (
        "threshold_tau_s", "threshold_slew_v_per_s",
        "oscillator_period_s", "clock_high_s", "delay_element_s",
        "restart_s", "first_edge_enable_s", "clock_stop_s")),
)


def model_parameters(parameters):
    """The block benches' figures that the model reads, in its own order."""
    missing = [name for name in MODEL_KEYS if name not in parameters]
    if missing:
        raise ModelError(f"block benches gave no {', '.join(missing)}")
    return {name: parameters[name] for name in MODEL_KEYS}


def write_parameters(parameters, path):
    """One 'name value' line a number; a table repeats its name in order."""
    lines = []
    for name, value in parameters.items():
        if not re.fullmatch(r"[a-z_0-9]+", name):
            raise ValueError(f"parameter name {name!r} is not a plain word")
        values = list(value) if isinstance(value, (list, tuple, np.ndarray)) else [value]
        if not values:
            raise ValueError(f"parameter {name} is an empty table")
        for number in values:
            number = float(number)
            if not math.isfinite(number):
                raise ValueError(f"parameter {name} is not finite")
            lines.append(f"{name} {number:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def bandpass_gain(frequency, gain, highpass_hz, lowpass_hz):
    """Magnitude of the model's amplifier: one high-pass and one low-pass pole."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = frequency / highpass_hz
    return abs(gain) * ratio / np.sqrt(1 + ratio ** 2) / np.sqrt(1 + (frequency / lowpass_hz) ** 2)


def nonnegative_fit(matrix, target, rounds=200):
    """Least squares with every weight at or above zero (Lawson and Hanson)."""
    matrix = np.asarray(matrix, dtype=float)
    target = np.asarray(target, dtype=float)
    columns = matrix.shape[1]
    active = np.zeros(columns, dtype=bool)
    weights = np.zeros(columns)
    for _ in range(rounds):
        gradient = matrix.T @ (target - matrix @ weights)
        free = ~active & (gradient > 1e-12 * np.abs(gradient).max(initial=1.0))
        if not free.any():
            return weights
        active[np.argmax(np.where(free, gradient, -np.inf))] = True
        while True:
            trial = np.zeros(columns)
            trial[active] = np.linalg.lstsq(matrix[:, active], target, rcond=None)[0]
            if (trial[active] > 0).all():
                weights = trial
                break
            blocked = active & (trial <= 0)
            steps = weights[blocked] / (weights[blocked] - trial[blocked])
            weights = weights + steps.min() * (trial - weights)
            active &= weights > 1e-30
            weights[~active] = 0.0
    raise ModelError("noise fit did not converge")


def fit_noise(frequency, density, gain, highpass_hz, lowpass_hz, poles=NOISE_POLES_HZ):
    """Input-referred white density and pole weights that match .noise at VOAMP.

    Each point of the fit is weighted by its own density, so every decade
    counts alike."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 8 or frequency.shape != density.shape:
        raise ValueError("noise density needs at least 8 matching points")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(np.diff(frequency) > 0)):
        raise ValueError("noise density is not positive on rising frequencies")
    response = bandpass_gain(frequency, gain, highpass_hz, lowpass_hz) ** 2
    shapes = [np.ones_like(frequency)] + [1 / (1 + (frequency / pole) ** 2) for pole in poles]
    matrix = np.column_stack([response * shape / density for shape in shapes])
    weights = nonnegative_fit(matrix, np.ones_like(frequency))
    return {
        "noise_white_v2_per_hz": weights[0],
        "noise_pole_hz":         list(poles),
        "noise_pole_v2_per_hz":  list(weights[1:]),
    }


def model_density(frequency, fitted, gain, highpass_hz, lowpass_hz):
    """VOAMP density that the fitted noise gives through the model's amplifier."""
    frequency = np.asarray(frequency, dtype=float)
    source = fitted["noise_white_v2_per_hz"] + sum(
        weight / (1 + (frequency / pole) ** 2)
        for pole, weight in zip(fitted["noise_pole_hz"], fitted["noise_pole_v2_per_hz"]))
    return source * bandpass_gain(frequency, gain, highpass_hz, lowpass_hz) ** 2


def points_per_chip(rate, fastest_tau_s):
    """Fewest points a chip, a power of two, with a step within tau/2.

    Each pole is discretised exactly and the white noise's variance is set
    for the output pole at the step, so the noise's variance at the
    comparator is the continuous one at any step. The step sets how finely
    a noise excursion is held against the comparator's response time: at
    ff a step within tau instead raised the misses that noise-driven starts
    cause from 7 to 11 in 10,000 packets."""
    if not fastest_tau_s > 0:
        raise ValueError("the fastest time constant must be positive")
    chip = packets.CHIP_PERIOD[rate]
    points = FEWEST_POINTS
    while chip / points > fastest_tau_s / STEPS_PER_TAU:
        points *= 2
    return points


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def parse_run(text, required):
    """Figures a model run printed; a fatal line or a missing figure fails."""
    figures = {}
    for line in text.splitlines():
        if "%Fatal" in line or "%Error" in line:
            raise ModelError(f"model run failed: {line.strip()}")
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
        cpu = CPU_LINE.search(line)
        if cpu:
            figures["cpu_s"] = float(cpu.group(1))
    if "cpu_s" not in figures:
        raise ModelError("model run printed no CPU time")
    missing = [name for name in required if name not in figures]
    if missing:
        raise ModelError(f"model run printed no {', '.join(missing)}")
    return figures


def run(parameter_file, folder, name, required, **settings):
    """One model run in its own folder, with its settings as plusargs."""
    if not BINARY.exists():
        raise ModelError(f"{BINARY} is not built; run make model")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    arguments = [str(BINARY), f"+params={Path(parameter_file).resolve()}"]
    for key, value in settings.items():
        arguments.append(f"+{key}={value}")
    with cores.slots():
        result = subprocess.run(arguments, cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(" ".join(arguments) + "\n" + result.stdout)
    if result.returncode != 0:
        raise ModelError(f"model run {name} exited {result.returncode}: {result.stdout[-400:]}")
    return parse_run(result.stdout, required)


def common_settings(rate, points, seed):
    return {
        "rate":   rate,
        "points": points,
        "seed":   seed,
        "len":    0,
        "thr":    THRESHOLD,
        "cw":     f"{CODEWORD:064x}",
        "gap":    math.ceil(GAP_SECONDS / packets.CHIP_PERIOD[rate]),
    }


def split(total, parts):
    """Packet counts for each part, as even as whole packets allow."""
    if total < 0 or parts < 1:
        raise ValueError("packet count and parts must be positive")
    share, extra = divmod(total, parts)
    return [share + (1 if k < extra else 0) for k in range(parts) if share or k < extra]


def packets_run(parameter_file, folder, name, power_dbm, count, rate, points,
                kind="match", stop_misses=None, parts=PARTS, seed=BASE_SEED):
    """Packets split into parts with fixed seeds; counts are summed.

    stop_misses holds for each part alone."""
    counts = split(count, parts)
    required = ["packets", "misses", "wakes", "false_wakes", "starts", "step_s"]

    def one(index):
        settings = common_settings(rate, points, seed + index)
        settings.update(mode="packets", packets=counts[index], power=f"{power_dbm:.4f}", kind=kind)
        if stop_misses is not None:
            settings["stop_misses"] = stop_misses
        return run(parameter_file, Path(folder) / f"{name}_{index}", name, required, **settings)

    with cores.pool(len(counts)) as pool:
        results = list(pool.map(one, range(len(counts))))
    total = {key: sum(result[key] for result in results)
             for key in ("packets", "misses", "wakes", "false_wakes", "starts", "cpu_s")}
    total["step_s"] = results[0]["step_s"]
    return total


def noise_run(parameter_file, folder, seconds, rate, points, parts=PARTS, seed=BASE_SEED):
    """Noise alone, cut into equal stretches that start from idle."""
    if parts < 1:
        raise ValueError("noise needs at least one part")
    stretch = seconds / parts
    required = ["false_wakes", "starts", "simulated_s"]

    def one(index):
        settings = common_settings(rate, points, seed + 500 + index)
        settings.update(mode="noise", duration=f"{stretch:.6e}", power=f"{SEARCH_LOW_DBM:.1f}")
        return run(parameter_file, Path(folder) / f"noise_{index}", "noise", required, **settings)

    with cores.pool(parts) as pool:
        results = list(pool.map(one, range(parts)))
    return {key: sum(result[key] for result in results)
            for key in ("false_wakes", "starts", "simulated_s", "cpu_s")}


def step_run(parameter_file, folder, name, power_dbm, carrier_on_s, carrier_off_s, window_s,
             rate, points):
    """Noiseless carrier step, as the transistor agreement transient drives it.

    VOAMP is averaged over the window before the carrier starts and over the
    window before it stops."""
    settings = common_settings(rate, points, BASE_SEED)
    settings.update(mode="step", power=f"{power_dbm:.4f}", on=f"{carrier_on_s:.6e}",
                    off=f"{carrier_off_s:.6e}", window=f"{window_s:.6e}", wave=f"{name}.txt")
    return run(parameter_file, Path(folder) / name, name,
               ["voamp_before_v", "voamp_after_v", "voamp_step_v"], **settings)


# ---------------------------------------------------------------------------
# Sensitivity search
# ---------------------------------------------------------------------------

def search(passes, top=SEARCH_TOP_DBM, lowest=SEARCH_LOW_DBM, fine=FINE_DB):
    """Lowest power on the grid of fine steps that passes the screen, or None
    when the top fails.

    passes(power) screens one power. After the top and the bottom of the
    range, each screen halves the span between the lowest power that passed
    and the highest that failed. A screen below the edge stops at its first
    miss, so the failing half costs little."""
    if not passes(top):
        return None
    steps = round((top - lowest) / fine)
    if passes(top - steps * fine):
        return top - steps * fine
    passing, failing = 0, steps
    while failing - passing > 1:
        middle = (passing + failing) // 2
        if passes(top - middle * fine):
            passing = middle
        else:
            failing = middle
    return top - passing * fine


def confirm(misses_at, power, top=SEARCH_TOP_DBM, fine=FINE_DB,
            allowed=ALLOWED_MISSES, tries=CONFIRM_TRIES):
    """First power from the search's find upward whose long run passes.

    Returns the power and its miss count, or the last power tried and its
    count when every try fails."""
    misses = misses_at(power)
    for _ in range(tries - 1):
        if misses <= allowed or power + fine > top + 1e-9:
            break
        power += fine
        misses = misses_at(power)
    return power, misses


def agreement_db(model_step_v, transistor_step_v):
    """Amplitude error of the model against the transistors, in dB."""
    if model_step_v == 0 or transistor_step_v == 0:
        raise ValueError("a step of zero has no amplitude error")
    if (model_step_v > 0) != (transistor_step_v > 0):
        raise ValueError("the model and the transistors step in opposite directions")
    return abs(20 * math.log10(model_step_v / transistor_step_v))


# ---------------------------------------------------------------------------
# Block benches
# ---------------------------------------------------------------------------

def block_parameters(header, netlist, folder, pool):
    """Parameters of the model from the corner's own block benches."""
    from ratwake import baseband, slicing

    folder = Path(folder)
    analog = pool.submit(baseband.parameters, header, netlist, folder / "baseband",
                         for_model=True)
    slicer = pool.submit(slicing.parameters, header, netlist, folder / "slicing")
    parameters = {**analog.result(), **slicer.result()}
    parameters.update(fit_noise(parameters["noise_freq_hz"], parameters["noise_voamp_v2_per_hz"],
                                parameters["bba_gain"], parameters["bba_highpass_hz"],
                                parameters["bba_lowpass_hz"]))
    return parameters


def fastest_tau(parameters):
    """Fastest pole that shapes the noise reaching the comparator."""
    return min(1 / (2 * math.pi * parameters["bba_lowpass_hz"]), parameters["ladder_tau_s"])
