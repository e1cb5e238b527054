"""Step and settling of the mixer's transient benches"""

import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT
from wesmi import conv, corners, leak, mixer, soa, stimulus, two_tone
from wesmi.measure import disagreements
from wesmi.startup import read_log

LIMITS = ROOT / "signoff" / "mixer.limits.toml"
SIZING = ROOT / "sizing" / "default.toml"
QUAD_COLLECTORS = ("if_p", "if_n")

# Largest differences that a halved step or a doubled settling may make
STEP_TOLERANCES = {"gain_db": 0.01, "phase_deg": 0.5, "s11_db": 0.01}
SETTLE_TOLERANCES = {"gain_db": 0.001}
STARTUP_TOLERANCES = {f"{reading}_{mode}": 0.001 for reading in ("ramp", "step")
                      for mode in ("demanding", "relaxed")}
SOA_TOLERANCES = {"vce_max_v": 0.005, "mos_lv_max_v": 0.005, "vbc_forward_max_v": 0.005}

# IIP3 and leakage may move by 0.1 dB, as the plan allows. A slope of 0.04
# is the same 0.1 dB of IIP3 spread over the 5 dB between the levels.
IIP3_TOLERANCES = {"iip3_dbm": 0.1, "im3_slope": 0.04}
LEAK_TOLERANCES = {"leak_db": 0.1}
IIP2_TOLERANCES = {"iip2_dbm": 0.1}

# Points of each run: corner, temperature and supply. The conv checks run where
# the gain is least, the soa check where the collector-emitter voltage is
# largest, and the start-up check where the mode level settles slowest.
GAIN_POINT = ("fast", 85, None)
SOA_POINT = ("fast", 85, 2.625)
COLD_POINT = ("cold", -40, 2.375)

# The IM3 slope is steepest at the cold corner. Leakage and IIP2 are set by
# mismatch, so their checks run on the worst sample of the signoff run of
# 22 December 2026 (sample 9 for leakage, 15 for IIP2).
IIP3_POINT = ("cold", None, None)
LEAK_SEED = 9
IIP2_SEED = 15


def header_at(kit, corner, temp, vdd):
    """Return the corner's header at one point of a row's `at` key."""
    return corners.header(corners.read_corners(LIMITS), corner, kit.models, temp=temp, vdd=vdd)


def run_deck(folder, deck, header):
    """Run a bench deck with the header after its title line, and return the log."""
    folder.mkdir(parents=True)
    title, body = deck.read_text().split("\n", 1)
    (folder / "run.sp").write_text(title + "\n" + header + body)
    print(f"running ngspice in {folder}")
    return soa.run_ngspice(folder)


def conv_figures(folder, deck, header, points, settle):
    log = run_deck(folder, deck, header)
    waves = conv.read_waves(folder / conv.WAVES)
    return conv.measure(waves, conv.read_load(log), points=points, settle=settle)


def two_tone_figures(folder, deck, header, bench, points, settle):
    run_deck(folder, deck, header)
    figures = two_tone.measure(folder, bench, points, settle)
    return {key: value for key, value in figures.items() if key != "products"}


def port_figures(folder, deck, header, module, points):
    run_deck(folder, deck, header)
    figures = module.measure(conv.read_waves(folder / conv.WAVES), points)
    return {key: value for key, value in figures.items() if key == "leak_db"}


def startup_figures(folder, deck, header):
    return read_log(run_deck(folder, deck, header))


def soa_figures(folder, build, deck, header):
    folder.mkdir(parents=True)
    (folder / "header.sp").write_text(header)
    run = soa.simulate(build / "netlist" / "mixer.spice", "mixer", deck, folder / "header.sp",
                       folder, forward=QUAD_COLLECTORS)
    worst = soa.measure(run)["worst"]
    return {f"{group}_max_v": peak.value for group, peak in worst.items()}


@pytest.fixture(scope="module")
def runs(tmp_path_factory, kit):
    """Build the benches at their own step and at half of it, and run them all at once."""
    build = tmp_path_factory.mktemp("steps")
    print("building the mixer netlist and decks")
    sizing = mixer.read_sizing(SIZING)
    table = mixer.build(SIZING, build)
    points, settle = stimulus.POINTS_PER_PERIOD, conv.SETTLE_PERIODS
    steps = mixer.STEPS_PER_TIME_CONSTANT

    # Decks with the step halved, and the conv deck with its settling doubled
    conv_half = mixer.netlist_bench(
        "conv_half", "conv_tb", {**table, **conv.deck_values("demanding", points=2 * points)},
        build)
    conv_settled = mixer.netlist_bench(
        "conv_settled", "conv_tb", {**table, **conv.deck_values("demanding", settle=2 * settle)},
        build)
    startup_half = mixer.netlist_bench(
        "startup_half", "startup_tb", {**table, **mixer.startup_timing(sizing, 2 * steps)}, build)
    soa_half = mixer.netlist_bench(
        "soa_half", "soa_tb",
        {**table, **mixer.startup_timing(sizing, 2 * steps), **mixer.soa_values(2 * points)},
        build)

    # Two-tone decks with the step halved and the settling doubled, and the
    # leak and iip2 decks with the step halved
    tones = two_tone.POINTS["iip3"]
    iip3_half = mixer.netlist_bench(
        "iip3_half", "two_tone_tb", {**table, **two_tone.deck_values("demanding",
                                                                      points=2 * tones)}, build)
    iip3_settled = mixer.netlist_bench(
        "iip3_settled", "two_tone_tb", {**table, **two_tone.deck_values("demanding",
                                                                         settle=2 * settle)},
        build)
    leak_half = mixer.netlist_bench(
        "leak_half", "conv_tb", {**table, **conv.deck_values("demanding", points=2 * points,
                                                              bench="leak")}, build)
    iip2_half = mixer.netlist_bench(
        "iip2_half", "two_tone_tb", {**table, **two_tone.deck_values(
            "demanding", bench="iip2", points=2 * points)}, build)

    gain, soa_point, cold = (header_at(kit, *point) for point in (GAIN_POINT, SOA_POINT,
                                                                   COLD_POINT))
    iip3_point = header_at(kit, *IIP3_POINT)
    limits = corners.read_corners(LIMITS)
    leak_sample, iip2_sample = (corners.header(limits, "tt", kit.models, seed=seed, mismatch=True)
                                for seed in (LEAK_SEED, IIP2_SEED))
    benches = build / "benches"
    folder = build / "runs"
    jobs = {
        "conv": (conv_figures, folder / "conv", benches / "conv.sp", gain, points, settle),
        "conv_half": (conv_figures, folder / "conv_half", conv_half, gain, 2 * points, settle),
        "conv_settled": (conv_figures, folder / "conv_settled", conv_settled, gain, points,
                         2 * settle),
        "startup": (startup_figures, folder / "startup", benches / "startup.sp", cold),
        "startup_half": (startup_figures, folder / "startup_half", startup_half, cold),
        "soa": (soa_figures, folder / "soa", build, benches / "soa.sp", soa_point),
        "soa_half": (soa_figures, folder / "soa_half", build, soa_half, soa_point),
        "iip3": (two_tone_figures, folder / "iip3", benches / "iip3.sp", iip3_point, "iip3",
                 tones, settle),
        "iip3_half": (two_tone_figures, folder / "iip3_half", iip3_half, iip3_point, "iip3",
                      2 * tones, settle),
        "iip3_settled": (two_tone_figures, folder / "iip3_settled", iip3_settled, iip3_point,
                         "iip3", tones, 2 * settle),
        "leak": (port_figures, folder / "leak", benches / "leak.sp", leak_sample, leak, points),
        "leak_half": (port_figures, folder / "leak_half", leak_half, leak_sample, leak,
                      2 * points),
        "iip2": (two_tone_figures, folder / "iip2", benches / "iip2.sp", iip2_sample, "iip2",
                 points, settle),
        "iip2_half": (two_tone_figures, folder / "iip2_half", iip2_half, iip2_sample, "iip2",
                      2 * points, settle),
    }

    # Run one ngspice a core, each in its own folder
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        futures = {name: pool.submit(job[0], *job[1:]) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
    for name, figures in results.items():
        print(name, " ".join(f"{key} {value:.6g}" for key, value in figures.items()))
    return results


def test_conv_figures_hold_with_the_step_halved(runs):
    assert disagreements(runs["conv"], runs["conv_half"], STEP_TOLERANCES) == []


def test_conv_figures_hold_with_the_settling_doubled(runs):
    assert disagreements(runs["conv"], runs["conv_settled"], SETTLE_TOLERANCES) == []


def test_startup_ratios_hold_with_the_step_halved(runs):
    assert disagreements(runs["startup"], runs["startup_half"], STARTUP_TOLERANCES) == []


def test_soa_figures_hold_with_the_step_halved(runs):
    assert disagreements(runs["soa"], runs["soa_half"], SOA_TOLERANCES) == []


def test_iip3_figures_hold_with_the_step_halved(runs):
    assert disagreements(runs["iip3"], runs["iip3_half"], IIP3_TOLERANCES) == []


def test_iip3_figures_hold_with_the_settling_doubled(runs):
    assert disagreements(runs["iip3"], runs["iip3_settled"], IIP3_TOLERANCES) == []


def test_leakage_holds_with_the_step_halved_on_a_mismatch_sample(runs):
    assert disagreements(runs["leak"], runs["leak_half"], LEAK_TOLERANCES) == []


def test_iip2_holds_with_the_step_halved_on_a_mismatch_sample(runs):
    assert disagreements(runs["iip2"], runs["iip2_half"], IIP2_TOLERANCES) == []

