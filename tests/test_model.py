# ---------------------------------------------------------------------------
# test_model.py  Model runs, noise fit and sensitivity search
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from ratwake import baseband, model

CASES      = Path(__file__).resolve().parent / "cases"
PARAMETERS = CASES / "model_parameters.txt"


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def test_parameter_file_repeats_a_table(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters({"bba_gain": -19.3, "noise_pole_hz": [10, 100]}, path)
    assert path.read_text().split() == ["bba_gain", "-1.930000000e+01",
                                        "noise_pole_hz", "1.000000000e+01",
                                        "noise_pole_hz", "1.000000000e+02"]


def test_parameter_file_refuses_bad_values(tmp_path):
    with pytest.raises(ValueError):
        model.write_parameters({"bba_gain": math.nan}, tmp_path / "a.txt")
    with pytest.raises(ValueError):
        model.write_parameters({"two words": 1.0}, tmp_path / "b.txt")
    with pytest.raises(ValueError):
        model.write_parameters({"noise_pole_hz": []}, tmp_path / "c.txt")


# ---------------------------------------------------------------------------
# Noise fit
# ---------------------------------------------------------------------------

def test_bandpass_gain_at_its_edges():
    assert model.bandpass_gain(100.0, -20.0, 100.0, 1e5) == pytest.approx(20 / math.sqrt(2), rel=1e-3)
    assert model.bandpass_gain(1e5, -20.0, 100.0, 1e5) == pytest.approx(20 / math.sqrt(2), rel=1e-3)
    assert model.bandpass_gain(3e3, 20.0, 100.0, 1e5) == pytest.approx(20, rel=2e-3)


def test_nonnegative_fit_known_and_clamped():
    first = np.array([1.0, 2.0, 3.0, 4.0])
    second = np.array([1.0, 0.0, 1.0, 0.0])
    weights = model.nonnegative_fit(np.column_stack([first, second]), 2 * first + 3 * second)
    assert weights == pytest.approx([2.0, 3.0], rel=1e-9)
    weights = model.nonnegative_fit(np.column_stack([first, second]), 2 * first - 3 * second)
    assert weights[1] == 0.0
    assert weights[0] > 0


def test_noise_fit_recovers_white_and_flicker():
    frequency = np.logspace(0, 7, 71)
    gain, highpass, lowpass = -19.3, 40.0, 5e4
    source = 3e-14 + 2e-11 / (1 + (frequency / 10.0) ** 2)
    density = source * model.bandpass_gain(frequency, gain, highpass, lowpass) ** 2
    fitted = model.fit_noise(frequency, density, gain, highpass, lowpass)
    assert fitted["noise_white_v2_per_hz"] == pytest.approx(3e-14, rel=1e-3)
    assert fitted["noise_pole_v2_per_hz"][1] == pytest.approx(2e-11, rel=1e-3)
    again = model.model_density(frequency, fitted, gain, highpass, lowpass)
    assert baseband.integrated_rms(frequency, again) == pytest.approx(
        baseband.integrated_rms(frequency, density), rel=1e-3)


def test_noise_fit_refuses_garbled_density():
    frequency = np.logspace(0, 7, 71)
    density = np.full_like(frequency, 1e-12)
    density[5] = math.nan
    with pytest.raises(ValueError):
        model.fit_noise(frequency, density, -19.3, 40.0, 5e4)
    with pytest.raises(ValueError):
        model.fit_noise(frequency[:-1], density[1:] * 0 + 1e-12, -19.3, 40.0, 5e4)
    with pytest.raises(ValueError):
        model.fit_noise(frequency[::-1], np.full_like(frequency, 1e-12), -19.3, 40.0, 5e4)


# ---------------------------------------------------------------------------
# Time step
# ---------------------------------------------------------------------------

def test_points_per_chip_resolve_the_pole():
    assert model.points_per_chip(0, 2.0e-6) == 512
    assert model.points_per_chip(0, 1.0e-6) == 1024
    assert model.points_per_chip(1, 2.0e-6) == 64
    with pytest.raises(ValueError):
        model.points_per_chip(0, 0.0)


# ---------------------------------------------------------------------------
# Run output
# ---------------------------------------------------------------------------

GOOD_RUN = """step_s = 9.765625e-07
packets = 20
misses = 1
- Verilator: cpu 2.500 s on 1 threads; allocated 62 MB
"""


def test_run_output_parsed():
    figures = model.parse_run(GOOD_RUN, ["packets", "misses"])
    assert figures == {"step_s": 9.765625e-07, "packets": 20, "misses": 1, "cpu_s": 2.5}


def test_run_output_fatal_or_short_fails():
    with pytest.raises(model.ModelError):
        model.parse_run("[0] %Fatal: model_pkg.sv:43: model: parameter bba_gain missing\n" + GOOD_RUN,
                        ["packets"])
    with pytest.raises(model.ModelError):
        model.parse_run(GOOD_RUN, ["wakes"])
    with pytest.raises(model.ModelError):
        model.parse_run("packets = 20\n", ["packets"])


def test_split_is_even_and_whole():
    assert model.split(10, 4) == [3, 3, 2, 2]
    assert model.split(2, 4) == [1, 1]
    with pytest.raises(ValueError):
        model.split(-1, 4)


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

def test_search_finds_the_edge_from_either_side():
    assert model.search(lambda power: power >= -47.3) == -47.0
    assert model.search(lambda power: power >= -48.2) == -48.0
    assert model.search(lambda power: power >= -35.6) == -35.5
    assert model.search(lambda power: power >= -80.0) == -70.0


def test_search_screens_few_powers():
    tried = []
    assert model.search(lambda power: tried.append(power) or power >= -55.5) == -55.5
    assert tried[:2] == [model.SEARCH_TOP_DBM, model.SEARCH_LOW_DBM]
    assert len(tried) <= 9


def test_search_stops_at_the_top():
    tried = []
    assert model.search(lambda power: tried.append(power) or False) is None
    assert tried == [model.SEARCH_TOP_DBM]


def test_confirm_steps_up_until_it_passes():
    tried = []

    def misses(power):
        tried.append(power)
        return 40 if power < -46.0 else 3

    assert model.confirm(misses, -47.0) == (-46.0, 3)
    assert tried == [-47.0, -46.5, -46.0]
    assert model.confirm(lambda power: 50, -36.0) == (-35.0, 50)


def test_agreement_is_symmetric_and_signed():
    assert model.agreement_db(-0.5, -1.0) == pytest.approx(6.0206, abs=1e-4)
    assert model.agreement_db(-1.0, -0.5) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(ValueError):
        model.agreement_db(0.5, -0.5)
    with pytest.raises(ValueError):
        model.agreement_db(0.0, -0.5)


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def test_model_step_follows_gain_and_conversion(tmp_path):
    # -45 dBm gives 21.6 mV on the ladders and the gain is -19.3; the 36 Hz
    # high-pass takes 0.9 % over the 40 us step.
    figures = model.step_run(PARAMETERS, tmp_path, "step", -45.0, 1e-3, 1.04e-3, 2e-6, 0, 512)
    expected = -19.3 * 21.6e-3 * math.exp(-2 * math.pi * 36 * 40e-6)
    assert figures["voamp_step_v"] == pytest.approx(expected, rel=2e-3)


def test_model_step_clips_at_the_floor_of_its_input(tmp_path):
    # 64 mV on the ladders lies between the 50 and 100 mV steps, whose
    # floors are 120 and 90 mV; 150 mV lies between 90 and 50 mV.
    weak = model.step_run(PARAMETERS, tmp_path, "weak", -40.0, 1e-3, 1.04e-3, 2e-6, 0, 512)
    assert weak["voamp_after_v"] == pytest.approx(0.12 - 0.03 * 0.014 / 0.05, abs=1e-5)
    strong = model.step_run(PARAMETERS, tmp_path, "strong", -35.0, 1e-3, 1.04e-3, 2e-6, 0, 512)
    assert strong["voamp_after_v"] == pytest.approx(0.07, abs=1e-5)


def test_model_noise_keeps_its_variance_at_any_step(tmp_path):
    # White noise of 3.4e-14 V2/Hz behind a gain of 19.3 and a 50 kHz pole
    # has 0.997 mV rms; a coarse step of 2.5 time constants held its
    # uncompensated variance to 0.69 of that.
    white_only = tmp_path / "white.txt"
    lines = [line for line in PARAMETERS.read_text().splitlines()
             if not line.startswith("noise_pole_v2_per_hz")]
    white_only.write_text("\n".join(lines + ["noise_pole_v2_per_hz 0"] * 3) + "\n")
    expected = math.sqrt(3.4e-14 * 19.3 ** 2 * 50e3 * math.pi / 2)
    for points in (64, 512):
        settings = model.common_settings(0, points, 7)
        settings.update(mode="noise", duration="0.2", power="-70", wave="wave.txt")
        model.run(white_only, tmp_path / f"noise_{points}", "noise", ["simulated_s"], **settings)
        wave = np.loadtxt(tmp_path / f"noise_{points}" / "wave.txt", usecols=(0, 2))
        settled = wave[wave[:, 0] > 0.02, 1]
        assert np.std(settled) == pytest.approx(expected, rel=0.03)


def test_model_wakes_on_strong_packets_only_when_matching(tmp_path):
    matching = model.packets_run(PARAMETERS, tmp_path, "match", -40.0, 3, 1, 64, parts=1)
    assert (matching["packets"], matching["wakes"], matching["misses"]) == (3, 3, 0)
    near = model.packets_run(PARAMETERS, tmp_path, "near", -40.0, 3, 1, 64, kind="near", parts=1)
    assert (near["packets"], near["wakes"], near["false_wakes"]) == (3, 0, 0)


def test_model_refuses_a_missing_parameter(tmp_path):
    broken = tmp_path / "broken.txt"
    broken.write_text("\n".join(line for line in PARAMETERS.read_text().splitlines()
                                if not line.startswith("bba_gain")) + "\n")
    with pytest.raises(model.ModelError):
        model.step_run(broken, tmp_path, "step", -45.0, 1e-3, 1.04e-3, 2e-6, 0, 512)


def test_model_parameters_keep_the_model_keys():
    parameters = {name: 1.0 for name in model.MODEL_KEYS}
    parameters["noise_freq_hz"] = [[1.0, 2.0]]
    assert list(model.model_parameters(parameters)) == list(model.MODEL_KEYS)
    del parameters["restart_s_rate1"]
    with pytest.raises(model.ModelError):
        model.model_parameters(parameters)
