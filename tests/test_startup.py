"""Start-up bench figures"""

from pathlib import Path

import pytest

from wesmi import startup
from wesmi.startup import StartupError

CASES = Path(__file__).resolve().parent / "cases"


def log(ramp_demanding=1.0, step_demanding=1.0, ramp_relaxed=1.0, step_relaxed=1.0):
    return (f"ramp_relaxed = {ramp_relaxed}\nstep_demanding = {step_demanding}\n"
            f"ramp_demanding = {ramp_demanding}\nstep_relaxed = {step_relaxed}\n")


def run(tmp_path, text, capsys):
    path = tmp_path / "run.log"
    path.write_text(text)
    code = startup.main(["--log", str(path)])
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}, out.err


def test_logged_deck_gives_both_ratios(tmp_path, capsys):
    code, figures, _ = run(tmp_path, (CASES / "startup_run.log").read_text(), capsys)
    assert code == 0
    # The step into demanding reads 0.99999 against 1 after the ramp, and the
    # relaxed ramp 1.00001 against 0.999988 after the step.
    assert figures == {"ratio_demanding": pytest.approx(0.99999),
                       "ratio_relaxed": pytest.approx(0.999988)}


@pytest.mark.parametrize("readings, mode, expected", [
    ({"ramp_demanding": 1.0501}, "demanding", 1.0501),
    ({"step_demanding": 1.0501}, "demanding", 1.0501),
    ({"ramp_relaxed": 0.9499}, "relaxed", 0.9499),
    ({"step_relaxed": 0.9499}, "relaxed", 0.9499),
])
def test_a_reading_just_past_a_limit_is_reported(tmp_path, capsys, readings, mode, expected):
    code, figures, _ = run(tmp_path, log(**readings), capsys)
    assert code == 0
    assert figures[f"ratio_{mode}"] == pytest.approx(expected)


def test_the_reading_farthest_from_one_wins_in_both_orders(tmp_path, capsys):
    _, figures, _ = run(tmp_path, log(ramp_demanding=0.96, step_demanding=1.03), capsys)
    assert figures["ratio_demanding"] == pytest.approx(0.96)
    _, figures, _ = run(tmp_path, log(ramp_demanding=1.03, step_demanding=0.96), capsys)
    assert figures["ratio_demanding"] == pytest.approx(0.96)
    _, figures, _ = run(tmp_path, log(ramp_relaxed=1.04, step_relaxed=0.99), capsys)
    assert figures["ratio_relaxed"] == pytest.approx(1.04)
    _, figures, _ = run(tmp_path, log(ramp_relaxed=0.99, step_relaxed=1.04), capsys)
    assert figures["ratio_relaxed"] == pytest.approx(1.04)


def test_a_dead_bias_reads_near_zero(tmp_path, capsys):
    _, figures, _ = run(tmp_path, log(ramp_demanding=0.0054, step_demanding=0.0126), capsys)
    assert figures["ratio_demanding"] == pytest.approx(0.0054)


@pytest.mark.parametrize("text, message", [
    (log().replace("step_relaxed = 1.0\n", ""), "no step_relaxed"),
    (log().replace("ramp_demanding = 1.0", "ramp_demanding = abc"), "no number"),
    (log().replace("ramp_demanding = 1.0", "ramp_demanding = nan"), "not a number"),
    ("", "no ramp_demanding"),
])
def test_missing_and_garbled_readings_fail(tmp_path, capsys, text, message):
    code, figures, err = run(tmp_path, text, capsys)
    assert code == 1 and not figures
    assert message in err


def test_missing_log_fails(tmp_path, capsys):
    assert startup.main(["--log", str(tmp_path / "absent.log")]) == 1
    with pytest.raises(StartupError):
        startup.read_log("ramp_demanding = 1\n")
