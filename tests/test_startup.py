"""Start-up bench figures"""

from pathlib import Path

import pytest

from wesmi import startup
from wesmi.startup import StartupError

CASES = Path(__file__).resolve().parent / "cases"


def log(ramp_demanding=1.0, step_demanding=1.0, ramp_relaxed=1.0, step_relaxed=1.0,
        idd_demanding=3.66, idd_relaxed=1.58):
    return (f"idd_op_demanding_ma = {idd_demanding}\nidd_op_relaxed_ma = {idd_relaxed}\n"
            f"ramp_relaxed = {ramp_relaxed}\nstep_demanding = {step_demanding}\n"
            f"ramp_demanding = {ramp_demanding}\nstep_relaxed = {step_relaxed}\n")


def run(tmp_path, text, capsys):
    path = tmp_path / "run.log"
    path.write_text(text)
    code = startup.main(["--log", str(path)])
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines() if " = " in line)
    return code, {name: float(value) for name, value in figures.items()}, out.err


def test_logged_deck_gives_both_ratios(tmp_path, capsys):
    # The log is the deck's own at tt, 27 C and 2.5 V. Both demanding readings
    # are 0.999995 and both relaxed readings 1, over 3.65789 and 1.57849 mA.
    code, figures, _ = run(tmp_path, (CASES / "startup_run.log").read_text(), capsys)
    assert code == 0
    assert figures == {"ratio_demanding": pytest.approx(0.999995),
                       "ratio_relaxed": pytest.approx(1.0)}
    assert startup.read_currents((CASES / "startup_run.log").read_text()) == {
        "demanding": pytest.approx(3.65789), "relaxed": pytest.approx(1.57849)}


def test_a_log_of_the_deck_without_its_currents_fails(tmp_path, capsys):
    # An earlier deck's log holds the ratios but not the operating-point currents
    text = (CASES / "startup_run_without_currents.log").read_text()
    readings = startup.read_log(text)
    # The step into demanding reads 0.99999 against 1 after the ramp, and the
    # relaxed ramp 1.00001 against 0.999988 after the step.
    assert startup.worst(readings, "demanding")[0] == pytest.approx(0.99999)
    assert startup.worst(readings, "relaxed")[0] == pytest.approx(0.999988)
    code, figures, err = run(tmp_path, text, capsys)
    assert code == 1 and not figures
    assert "no idd_op_demanding_ma, idd_op_relaxed_ma" in err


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


@pytest.mark.parametrize("mode", ["demanding", "relaxed"])
@pytest.mark.parametrize("current, passes", [(0.501, True), (0.499, False)])
def test_an_operating_point_just_past_the_floor_fails(tmp_path, capsys, mode, current, passes):
    print(f"{mode} operating point at {current} mA against {startup.IDD_FLOOR_MA} mA")
    code, figures, err = run(tmp_path, log(**{f"idd_{mode}": current}), capsys)
    if passes:
        assert code == 0
        assert figures == {"ratio_demanding": 1.0, "ratio_relaxed": 1.0}
    else:
        assert code == 1 and not figures
        assert f"the {mode} operating point draws {current:g} mA" in err and "dead" in err


def test_the_dead_operating_point_of_the_review_fails(tmp_path, capsys):
    # An opened LO coupling array left the deck's operating point with almost
    # no current, and its ratio read -1.97e17
    text = log(ramp_demanding=-1.97e17, idd_demanding=1.86e-17)
    code, figures, err = run(tmp_path, text, capsys)
    assert code == 1 and not figures
    assert "demanding operating point draws 1.86e-17 mA" in err


@pytest.mark.parametrize("text, message", [
    (log().replace("idd_op_relaxed_ma = 1.58\n", ""), "no idd_op_relaxed_ma"),
    (log().replace("idd_op_demanding_ma = 3.66\n", ""), "no idd_op_demanding_ma"),
    (log().replace("idd_op_demanding_ma = 3.66", "idd_op_demanding_ma = 3.66mA"), "no number"),
    (log(idd_relaxed="nan"), "idd_op_relaxed_ma is not a number"),
    (log(idd_demanding="inf"), "not finite"),
    (log(idd_relaxed="-inf"), "not finite"),
    (log(idd_demanding=-3.66), "draws -3.66 mA"),
    (log() + "idd_op_relaxed_ma = 0.01\n", "more than once"),
    (log(ramp_relaxed="inf"), "not finite"),
])
def test_missing_garbled_or_dead_currents_fail(tmp_path, capsys, text, message):
    code, figures, err = run(tmp_path, text, capsys)
    assert code == 1 and not figures
    assert message in err


def test_missing_log_fails(tmp_path, capsys):
    assert startup.main(["--log", str(tmp_path / "absent.log")]) == 1
    with pytest.raises(StartupError):
        startup.read_log("ramp_demanding = 1\n")
    with pytest.raises(StartupError):
        startup.read_currents("idd_op_demanding_ma = 3.66\n")
