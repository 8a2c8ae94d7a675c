# ---------------------------------------------------------------------------
# test_baseband.py  Front-end, BBA and noise measurement arithmetic
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ratwake import baseband, spice


def uneven_time(stop, count, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, size=count)
    return np.cumsum(steps) * stop / steps.sum()


def band_pass(frequency, gain, low, high):
    s = 1j * frequency
    return gain * (s / low) / (1 + s / low) / (1 + s / high)


# ---------------------------------------------------------------------------
# Window means
# ---------------------------------------------------------------------------

def test_window_means_remove_whole_periods_of_ripple():
    frequency = 433e6
    time = uneven_time(200 / frequency, 20000)
    values = 0.021 + 0.004 * np.sin(2 * math.pi * frequency * time)
    centers, means = baseband.window_means(time, values, 20 / frequency, start=time[0])
    assert means == pytest.approx(np.full(means.size, 0.021), abs=2e-6)
    assert np.diff(centers) == pytest.approx(np.full(centers.size - 1, 20 / frequency))


def test_window_means_follow_a_ramp():
    time = np.linspace(0, 10e-6, 1001)
    centers, means = baseband.window_means(time, 3e3 * time, 1e-6)
    assert means == pytest.approx(3e3 * centers, rel=1e-9)


def test_window_means_refuse_garbled_input():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError):
        baseband.window_means(time, np.ones(99), 1e-7)
    with pytest.raises(ValueError):
        baseband.window_means(time[::-1], np.ones(100), 1e-7)
    with pytest.raises(ValueError):
        baseband.window_means(time, np.ones(100), 0.8e-6)


# ---------------------------------------------------------------------------
# Exponential tail
# ---------------------------------------------------------------------------

def test_tail_fit_finds_final_value_and_time_constant():
    time = np.linspace(3e-6, 6e-6, 60)
    values = 0.0223 - 0.0223 * np.exp(-time / 4.6e-6)
    final, tau = baseband.exponential_tail(time, values)
    assert final == pytest.approx(0.0223, rel=1e-4)
    assert tau == pytest.approx(4.6e-6, rel=1e-3)


def test_tail_fit_keeps_the_sign_of_a_falling_tail():
    time = np.linspace(3e-6, 6e-6, 60)
    values = -72e-6 + 40e-6 * np.exp(-time / 2e-6)
    final, tau = baseband.exponential_tail(time, values)
    assert final == pytest.approx(-72e-6, rel=1e-4)
    assert tau == pytest.approx(2e-6, rel=1e-3)


def test_tail_fit_refuses_a_ramp_and_noise():
    time = np.linspace(3e-6, 6e-6, 60)
    with pytest.raises(ValueError):
        baseband.exponential_tail(time, 1e3 * time)
    noise = np.random.default_rng(1).normal(0.02, 1e-3, time.size)
    with pytest.raises(ValueError):
        baseband.exponential_tail(time, noise)


def test_tail_fit_refuses_a_far_extrapolation():
    time = np.linspace(0.1e-6, 1e-6, 60)
    with pytest.raises(ValueError):
        baseband.exponential_tail(time, 0.02 * (1 - np.exp(-time / 4.6e-6)))


def test_tail_fit_refuses_missing_input():
    with pytest.raises(ValueError):
        baseband.exponential_tail([], [])
    time = np.linspace(3e-6, 6e-6, 60)
    values = 0.02 * (1 - np.exp(-time / 4.6e-6))
    values[10] = np.nan
    with pytest.raises(ValueError):
        baseband.exponential_tail(time, values)


# ---------------------------------------------------------------------------
# Band edges
# ---------------------------------------------------------------------------

def test_band_edges_of_first_order_band_pass():
    frequency = np.logspace(-1, 7, 321)
    gain, low, high = baseband.band_edges(frequency, band_pass(frequency, -16.8, 36.0, 45e3))
    assert gain == pytest.approx(-16.8, rel=2e-3)
    assert low == pytest.approx(36.0, rel=1e-2)
    assert high == pytest.approx(45e3, rel=1e-2)


def test_band_edges_keep_sign_and_order():
    frequency = np.logspace(-1, 7, 321)
    gain, low, high = baseband.band_edges(frequency, band_pass(frequency, 5.0, 10.0, 1e5))
    assert gain == pytest.approx(5.0, rel=2e-3)
    assert low == pytest.approx(10.0, rel=1e-2)
    assert high == pytest.approx(1e5, rel=1e-2)


def test_band_edges_refuse_an_edge_outside_the_sweep():
    frequency = np.logspace(2, 7, 201)
    with pytest.raises(ValueError):
        baseband.band_edges(frequency, band_pass(frequency, -16.8, 36.0, 45e3))


def test_band_edges_bounded_by_the_sweep_end():
    frequency = np.logspace(2, 7, 201)
    gain, low, high = baseband.band_edges(frequency, band_pass(frequency, -16.8, 36.0, 45e3),
                                          bounded=True)
    assert (low, gain) == (100.0, pytest.approx(-16.8, rel=2e-3))
    assert high == pytest.approx(45e3, rel=1e-2)
    frequency = np.logspace(-1, 4, 201)
    _, low, high = baseband.band_edges(frequency, band_pass(frequency, -16.8, 36.0, 45e3),
                                       bounded=True)
    assert low == pytest.approx(36.0, rel=1e-2)
    assert high == 1e4


def test_band_edges_refuse_garbled_input():
    frequency = np.logspace(-1, 7, 321)
    response = band_pass(frequency, -16.8, 36.0, 45e3)
    with pytest.raises(ValueError):
        baseband.band_edges(frequency[:-1], response)
    response[40] = np.nan
    with pytest.raises(ValueError):
        baseband.band_edges(frequency, response)


# ---------------------------------------------------------------------------
# Swing and slew
# ---------------------------------------------------------------------------

def clipped_step(time, start, idle, low, slew):
    """Slew-limited fall from idle to low at start, then a slow creep."""
    values = np.maximum(idle - slew * np.clip(time - start, 0, None), low)
    return values + 1e3 * np.clip(time - start - 10e-6, 0, None) * 1e-3


def test_levels_reached_by_a_known_step_in_both_directions():
    time = uneven_time(1e-3, 5000)
    fall = clipped_step(time, 100e-6, 0.568, 0.05, 0.6e6)
    rise = 1.136 - clipped_step(time, 100e-6, 0.568, 0.05, 0.6e6)
    assert baseband.level_reached(time, fall, 100e-6, 1e-3, -1) == pytest.approx(0.05, abs=1e-4)
    assert baseband.level_reached(time, rise, 100e-6, 1e-3, 1) == pytest.approx(1.086, abs=1e-4)
    assert baseband.level_reached(time, fall, 90e-6, 1e-3, 1) == pytest.approx(0.568, abs=1e-3)


def test_fastest_slope_of_a_known_fall_and_rise():
    time = uneven_time(200e-6, 20000)
    fall = clipped_step(time, 50e-6, 0.568, 0.05, 0.59e6)
    rise = np.where(time < 60e-6, 0.1, np.minimum(0.1 + 0.7e6 * (time - 60e-6), 1.0))
    rise = rise + 0.2e6 * np.clip(time - 80e-6, 0, 1e-6)
    assert baseband.fastest_slope(time, fall, 40e-6, 150e-6, -1) == pytest.approx(0.59e6, rel=2e-2)
    assert baseband.fastest_slope(time, rise, 40e-6, 150e-6, 1) == pytest.approx(0.7e6, rel=2e-2)


def test_fastest_slope_refuses_the_wrong_direction_and_window():
    time = np.linspace(0, 100e-6, 2000)
    fall = 0.568 - 1e4 * time
    with pytest.raises(ValueError):
        baseband.fastest_slope(time, fall, 10e-6, 90e-6, 1)
    with pytest.raises(ValueError):
        baseband.fastest_slope(time, fall, 10e-6, 200e-6, -1)
    with pytest.raises(ValueError):
        baseband.level_reached(time, fall, 200e-6, 300e-6, -1)


def held_step(amplitude, direction, idle=0.568):
    """VOAMP for a held step: slew to a clip, creep, overshoot on release."""
    release = baseband.STEP_START + baseband.STEP_HOLD
    time = np.unique(np.concatenate([
        np.linspace(0, 21.2e-3, 4000),
        np.linspace(baseband.STEP_START, baseband.STEP_START + 20e-6, 2001),
        np.linspace(release - 20e-6, release, 201)]))
    clip = idle + direction * (0.4 + amplitude)
    held = np.clip(idle + direction * 0.5e6 * (time - baseband.STEP_START),
                   min(idle, clip), max(idle, clip)) - direction * 10 * (time - baseband.STEP_START)
    after = idle - direction * amplitude * np.exp(-(time - release) / 2e-3)
    voamp = np.where(time < baseband.STEP_START, idle, np.where(time <= release, held, after))
    return {"direction": direction, "amplitude": amplitude, "idle": idle,
            "time": time, "voamp": voamp}


def test_step_figures_of_a_known_fall():
    step = held_step(0.1, -1)
    figures = baseband.step_figures(step["time"], step["voamp"], step["idle"], -1)
    assert figures["reached"] == pytest.approx(0.068, abs=1e-3)
    assert figures["slew"] == pytest.approx(0.5e6, rel=2e-2)
    assert figures["hold_end"] == pytest.approx(0.068 + 10 * baseband.STEP_HOLD, abs=1e-3)
    assert figures["release_peak"] == pytest.approx(0.668, abs=1e-3)
    assert figures["residual"] == pytest.approx(0.1 * math.exp(-baseband.STEP_RECOVERY / 2e-3),
                                                abs=1e-4)


def tone_runs(gain, low, high):
    """Responses of the tone runs, handed back in scrambled order."""
    runs = []
    for decade in reversed(baseband.TONE_DECADES):
        frequency = np.array(baseband.tone_frequencies(decade))
        runs.append((frequency, band_pass(frequency, gain, low, high)))
    return runs


def test_bba_result_sorts_steps_and_takes_the_largest_for_the_swing():
    frequency = np.logspace(-1, 7, 321)
    steps = [held_step(amplitude, direction)
             for amplitude in (0.1, 0.2, 0.05) for direction in (1, -1)]
    steps[0]["response"] = (frequency, band_pass(frequency, -16.8, 36.0, 45e3))
    result = baseband._bba_result(steps, tone_runs(-18.4, 34.0, 56e3))
    assert result["bba_step_input_v"] == [0.05, 0.1, 0.2]
    assert result["bba_fall_level_v"] == pytest.approx([0.118, 0.068, -0.032], abs=1e-3)
    assert result["voamp_min_v"] == pytest.approx(-0.032, abs=1e-3)
    assert result["voamp_max_v"] == pytest.approx(1.168, abs=1e-3)
    assert result["bba_gain"] == pytest.approx(-18.4, rel=5e-3)
    assert result["bba_highpass_hz"] == pytest.approx(34.0, rel=2e-2)
    assert result["bba_lowpass_hz"] == pytest.approx(56e3, rel=2e-2)
    assert np.all(np.diff(result["bba_freq_hz"]) > 0)
    assert result["bba_ac_gain"] == pytest.approx(-16.8, rel=2e-3)
    assert len(result["bba_fall_wave_v"]) == 3
    assert len(result["bba_fall_wave_v"][0]) == len(result["bba_wave_time_s"])


def test_bba_result_refuses_missing_steps_and_moved_idle():
    frequency = np.logspace(-1, 7, 321)
    steps = [held_step(amplitude, direction)
             for amplitude in (0.05, 0.1, 0.2) for direction in (1, -1)]
    steps[0]["response"] = (frequency, band_pass(frequency, -16.8, 36.0, 45e3))
    tones = tone_runs(-18.4, 34.0, 56e3)
    with pytest.raises(spice.SimulationError):
        baseband._bba_result(steps[:-1], tones)
    with pytest.raises(spice.SimulationError):
        baseband._bba_result(steps, tones[1:])
    steps[3]["idle"] += 1e-3
    with pytest.raises(spice.SimulationError):
        baseband._bba_result(steps, tones)


def held_part(step):
    """The same step as a run stopped at its release."""
    keep = step["time"] <= baseband.STEP_START + baseband.STEP_HOLD
    return dict(step, time=step["time"][keep], voamp=step["voamp"][keep], held_only=True)


def model_steps():
    frequency = np.logspace(-1, 7, 321)
    steps = [held_part(held_step(amplitude, -1)) for amplitude in (0.2, 0.05, 0.1)]
    steps.append(held_part(held_step(0.2, 1)))
    steps[0]["response"] = (frequency, band_pass(frequency, -16.8, 36.0, 45e3))
    return steps


def test_model_result_keeps_the_levels_and_band_of_the_full_result():
    full_steps = [held_step(amplitude, direction)
                  for amplitude in (0.1, 0.2, 0.05) for direction in (1, -1)]
    full_steps[0]["response"] = model_steps()[0]["response"]
    tones = tone_runs(-18.4, 34.0, 56e3)
    full = baseband._bba_result(full_steps, tones)
    short = [tone for tone in tones if max(tone[0]) < 1e5]
    model = baseband._bba_result(model_steps(), short, for_model=True)
    for name in ("voamp_idle_v", "voamp_min_v", "voamp_max_v", "bba_gain",
                 "bba_highpass_hz", "bba_lowpass_hz", "bba_ac_gain"):
        assert model[name] == full[name]
    assert model["bba_fall_level_v"] == full["bba_fall_level_v"]
    assert model["voamp_min_v"] == pytest.approx(-0.032, abs=1e-3)
    assert model["voamp_max_v"] == pytest.approx(1.168, abs=1e-3)


def test_top_tones_only_for_an_edge_above_the_decade_below():
    for gain, edge, needed in ((-18.4, 56e3, False), (-18.4, 90e3, True), (18.4, 7e4, False)):
        tones = [tone for tone in tone_runs(gain, 34.0, edge) if max(tone[0]) < 1e5]
        assert baseband.top_tones_needed(tones) is needed
        assert baseband.top_tones_needed(tones[::-1]) is needed


def test_model_result_refuses_short_tones_missing_steps_and_held_runs():
    short = [tone for tone in tone_runs(-18.4, 34.0, 90e3) if max(tone[0]) < 1e5]
    with pytest.raises(spice.SimulationError):
        baseband._bba_result(model_steps(), short, for_model=True)
    tones = tone_runs(-18.4, 34.0, 56e3)
    with pytest.raises(spice.SimulationError):
        baseband._bba_result(model_steps(), tones[2:], for_model=True)
    with pytest.raises(spice.SimulationError):
        baseband._bba_result(model_steps()[:-1], tones, for_model=True)
    with pytest.raises(spice.SimulationError):
        baseband._bba_result(model_steps()[1:], tones, for_model=True)
    with pytest.raises(spice.SimulationError):
        baseband._bba_result(model_steps(), tones)


def test_held_only_deck_stops_at_the_release():
    release = baseband.STEP_START + baseband.STEP_HOLD
    held = baseband.bba_deck("* header", "* cells", -1, 0.2, held_only=True)
    full = baseband.bba_deck("* header", "* cells", -1, 0.2)
    assert f"tran {baseband.STEP_TRAN_STEP:g} {release:g} 0 " in held
    assert f"tran {baseband.STEP_TRAN_STEP:g} {release + baseband.STEP_RECOVERY:g} 0 " in full


# ---------------------------------------------------------------------------
# Tones
# ---------------------------------------------------------------------------

def test_tone_phasors_of_known_tones_on_a_drift():
    frequencies = baseband.tone_frequencies(3)
    time = uneven_time(16e-3, 40000)
    amplitudes = np.linspace(1e-3, 2e-3, len(frequencies))
    phases = np.linspace(-2, 2, len(frequencies))
    values = 0.57 + 0.01 * np.exp(-time / 50e-3)
    for amplitude, phase, frequency in zip(amplitudes, phases, frequencies):
        values = values + amplitude * np.cos(2 * math.pi * frequency * time + phase)
    found = baseband.tone_phasors(time, values, frequencies)
    assert np.abs(found) == pytest.approx(amplitudes, rel=2e-3)
    assert np.angle(found) == pytest.approx(phases, abs=2e-3)


def test_tone_phasors_refuse_a_short_record_and_bad_frequencies():
    time = np.linspace(0, 1e-3, 2000)
    with pytest.raises(ValueError):
        baseband.tone_phasors(time, np.sin(2 * math.pi * 1e3 * time), [1e3])
    time = np.linspace(0, 10e-3, 2000)
    with pytest.raises(ValueError):
        baseband.tone_phasors(time, np.sin(2 * math.pi * 1e3 * time), [0.0, 1e3])


def test_tone_decades_cover_the_sweep_once():
    frequencies = np.concatenate([baseband.tone_frequencies(decade)
                                  for decade in baseband.TONE_DECADES])
    ratios = frequencies[1:] / frequencies[:-1]
    assert ratios == pytest.approx(np.full(ratios.size, 10 ** 0.1), rel=1e-9)
    assert frequencies[0] == pytest.approx(10 ** min(baseband.TONE_DECADES))
    assert frequencies[-1] == pytest.approx(10 ** (max(baseband.TONE_DECADES) + 1))


def test_tone_sources_are_differential():
    positive = baseband._tone_source("p", [10.0, 12.5])
    negative = baseband._tone_source("n", [10.0, 12.5])
    assert positive.startswith("bdrive_p    drive_p vcm v = 5e-05 *")
    assert negative.startswith("bdrive_n    drive_n vcm v = -5e-05 *")
    assert positive.split("*", 1)[1] == negative.split("*", 1)[1]


# ---------------------------------------------------------------------------
# Noise integration and ranking
# ---------------------------------------------------------------------------

def test_rms_of_a_flat_density():
    frequency = np.logspace(0, 7, 71)
    assert baseband.integrated_rms(frequency, np.full(71, 4e-12)) == \
        pytest.approx(math.sqrt(4e-12 * (1e7 - 1)), rel=1e-9)


def test_rms_of_a_one_over_f_density_and_a_pole():
    frequency = np.logspace(0, 4, 41)
    assert baseband.integrated_rms(frequency, 1e-10 / frequency) == \
        pytest.approx(math.sqrt(1e-10 * math.log(1e4)), rel=1e-6)
    frequency = np.logspace(0, 7, 71)
    density = 1e-12 / (1 + (frequency / 1e3) ** 2)
    assert baseband.integrated_rms(frequency, density) == \
        pytest.approx(math.sqrt(1e-12 * 1e3 * math.pi / 2), rel=1e-2)


def test_rms_refuses_garbled_density():
    frequency = np.logspace(0, 7, 71)
    with pytest.raises(ValueError):
        baseband.integrated_rms(frequency, -np.ones(71))
    with pytest.raises(ValueError):
        baseband.integrated_rms(frequency[::-1], np.ones(71))
    with pytest.raises(ValueError):
        baseband.integrated_rms(frequency, np.ones(70))


def test_noise_totals_read_and_ranked_in_both_orders():
    log = """onoise_total = 1.5e-03
onoise_total.m.xbba.xminp.msky130_fd_pr__nfet_01v8 = 2.0e-04
onoise_total.m.xbba.xminp.msky130_fd_pr__nfet_01v8.id = 1.9e-04
onoise_total.m.xbba.xminp.msky130_fd_pr__nfet_01v8.1overf = 0.5e-04
onoise_total_r.xptat.xres1.rbody = 5.0e-04
onoise_total_r.xptat.xres1.rbody_thermal = 5.0e-04
inoise_total_r.xptat.xres1.rbody = 9.0e-01
"""
    totals = baseband.read_noise_totals(log)
    assert totals[""] == pytest.approx(1.5e-3)
    assert "r.xptat.xres1.rbody" in totals and len(totals) == 6
    devices = {name: value for name, value in totals.items() if name}
    ranked = baseband.dominant_sources(devices)
    assert [name for name, _ in ranked] == ["r.xptat.xres1.rbody",
                                            "m.xbba.xminp.msky130_fd_pr__nfet_01v8"]
    swapped = {"r.a": 1e-4, "m.b": 3e-4}
    assert [name for name, _ in baseband.dominant_sources(swapped)] == ["m.b", "r.a"]
    assert [name for name, _ in baseband.dominant_sources(dict(reversed(swapped.items())))] == \
        ["m.b", "r.a"]


def test_noise_ranking_refuses_an_empty_list():
    with pytest.raises(ValueError):
        baseband.dominant_sources({})


# ---------------------------------------------------------------------------
# Decks and runs
# ---------------------------------------------------------------------------

def test_step_sources_are_differential_and_released():
    positive = np.array(baseband._step_pwl(1, 0.1).split(), dtype=float).reshape(-1, 2)
    negative = np.array(baseband._step_pwl(-1, 0.1).split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(positive[:, 0]) > 0)
    assert np.array_equal(negative[:, 0], positive[:, 0])
    assert np.array_equal(negative[:, 1], -positive[:, 1])
    level = np.interp([baseband.STEP_START - 1e-6, baseband.STEP_START + 1e-6,
                       baseband.STEP_START + baseband.STEP_HOLD - 1e-6,
                       baseband.STEP_START + baseband.STEP_HOLD + 1e-6], *positive.T)
    assert level == pytest.approx([0, 0.05, 0.05, 0])


def test_fall_deck_drives_a_positive_ladder_difference():
    deck = baseband.bba_deck("* header", "* cells", -1, 0.2)
    line = next(line for line in deck.splitlines() if line.startswith("vdrive_p"))
    assert f"{baseband.STEP_START + baseband.STEP_EDGE:.9g} 0.1 " in line
    assert "ac dec" in deck and "bba_ac.txt" in deck
    assert "ac dec" not in baseband.bba_deck("* header", "* cells", 1, 0.2, ac=False)


def test_noise_deck_uses_the_sparse_solver_and_the_match():
    deck = baseband.noise_deck("* header", "* cells")
    assert "option sparse" in deck
    assert "linductor" in deck and "vantenna  antenna 0 dc 0 ac 1" in deck


def test_sweep_refuses_repeats_and_a_missing_reference_power(tmp_path):
    with pytest.raises(ValueError):
        baseband.frontend_sweep("", "", tmp_path, [-50, -50, -45], 1)
    with pytest.raises(ValueError):
        baseband.frontend_sweep("", "", tmp_path, [-50, -40], 1)
    with pytest.raises(ValueError):
        baseband.frontend_sweep("", "", tmp_path, [-45], 0)


def test_missing_run_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: {})
    with pytest.raises(spice.SimulationError):
        baseband.voamp_step("", "", tmp_path, -40)
    with pytest.raises(spice.SimulationError):
        baseband.bba_step("", "", tmp_path, -1, 0.2)
