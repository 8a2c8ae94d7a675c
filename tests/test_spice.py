# ---------------------------------------------------------------------------
# test_spice.py  Figure parsing of ngspice logs
# ---------------------------------------------------------------------------
import pytest

from ratwake import spice


def test_figures_parsed_in_order():
    figures = spice.parse_figures("gain = 20.5\nnoise\nphase = -3e-2\ngain = 21\n")
    assert figures == {"gain": [20.5, 21.0], "phase": [-0.03]}


def test_error_line_voids_run():
    with pytest.raises(spice.SimulationError):
        spice.parse_figures("gain = 1\nError: measure gain failed!\n")


def test_garbled_figure_ignored_then_missing():
    figures = spice.parse_figures("gain = 1.2.3\n")
    with pytest.raises(spice.SimulationError):
        spice.single(figures, "gain")


def test_single_refuses_repeats():
    with pytest.raises(spice.SimulationError):
        spice.single({"gain": [1.0, 2.0]}, "gain")


def test_header_moves_temperature_and_supply(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp -40\n.param vdd=1.62\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = spice.corner_header(temp=27, vdd=1.8)
    assert ".temp 27" in text and ".param vdd=1.8" in text and "-40" not in text


def test_missing_header_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.corner_header()


def test_convergence_aid_that_completes_is_accepted():
    log = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
           "Note: True gmin stepping completed\npower = 3\n")
    assert spice.parse_figures(log) == {"power": [3.0]}


def test_operating_point_that_no_aid_completes_fails():
    log = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\npower = 3\n"
    with pytest.raises(spice.SimulationError):
        spice.parse_figures(log)


def test_transient_operating_point_fails():
    log = ("Warning: Dynamic gmin stepping failed\nNote: Transient op started\n"
           "Note: Transient op finished successfully\npower = 3\n")
    with pytest.raises(spice.SimulationError):
        spice.parse_figures(log)


def test_bench_main_exits_non_zero_on_failure(capsys):
    def failing():
        raise spice.SimulationError("no operating point")
    with pytest.raises(SystemExit) as stop:
        spice.bench_main("probe", failing)
    assert stop.value.code == 1
    assert "probe bench failed: no operating point" in capsys.readouterr().err
