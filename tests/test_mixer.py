"""Micromixer schematic build"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wesmi import corners, mixer, region, spice, stimulus, two_tone
from wesmi.mixer import NetlistError, SizingError
from wesmi.pcell import cmim_farads, rppd_ohms
from wesmi.primitives.hbt_quad import HbtQuad

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing" / "default.toml"


def edited(tmp_path, old, new):
    """Write a copy of the default sizing with OLD replaced by NEW."""
    text = SIZING.read_text()
    assert old in text
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def device(netlist, name):
    """Return the netlist line of instance NAME."""
    match = re.search(rf"^{name} .*$", netlist, re.M)
    assert match, f"{name} is not in the netlist"
    return match.group(0)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    print("netlisting the default sizing")
    mixer.build(SIZING, build)
    return build


def test_missing_and_garbled_sizing_files_are_refused(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        mixer.read_sizing(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[quad\nnx = 2\n")
    with pytest.raises(SizingError, match="cannot read"):
        mixer.read_sizing(garbled)


def run_mixer(path, build):
    print(f"netlisting {path.name}")
    return subprocess.run([sys.executable, "-m", "wesmi.mixer", str(path), "--build", str(build)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)


def test_sizing_file_that_is_not_utf8_is_refused_as_the_other_refusals_are(tmp_path):
    # Add a comment with a Latin-1 e acute at the top of a copy of the default sizing
    path = tmp_path / "latin1.toml"
    path.write_bytes(b"# caf\xe9 trial\n" + SIZING.read_bytes())
    result = run_mixer(path, tmp_path / "build")
    assert "Traceback" not in result.stderr
    assert (f"mixer: cannot read sizing file {path}: byte 0xe9 at offset 5 (line 1, column 6) "
            "is not UTF-8") in result.stderr

    # Check the exit code is the one of a missing file's refusal
    absent = run_mixer(tmp_path / "absent.toml", tmp_path / "build")
    assert "mixer: cannot read sizing file" in absent.stderr
    assert result.returncode == absent.returncode == 1


def test_sizing_file_with_the_same_letter_in_utf8_is_read(tmp_path):
    path = tmp_path / "utf8.toml"
    path.write_bytes("# café trial\n".encode() + SIZING.read_bytes())
    assert mixer.read_sizing(path) == mixer.read_sizing(SIZING)


def test_unknown_and_missing_keys_are_refused(tmp_path):
    with pytest.raises(SizingError, match="unknown key width"):
        mixer.read_sizing(edited(tmp_path, "[quad]\nnx = 2", "[quad]\nnx = 2\nwidth = 3"))
    with pytest.raises(SizingError, match="missing key nx"):
        mixer.read_sizing(edited(tmp_path, "[quad]\nnx = 2", "[quad]"))
    with pytest.raises(SizingError, match="must be a table"):
        mixer.read_sizing(edited(tmp_path, "lo_bias = { w = 4.5, l = 0.5 }", "lo_bias = 4.0"))


@pytest.mark.parametrize("value", ["0", "2.5", "true", "-1"])
def test_counts_must_be_whole_and_positive(tmp_path, value):
    with pytest.raises(SizingError, match="whole number"):
        mixer.read_sizing(edited(tmp_path, "extra = 6", f"extra = {value}"))


@pytest.mark.parametrize("value", ["0", "-0.5", '"2u"'])
def test_lengths_must_be_positive_numbers(tmp_path, value):
    with pytest.raises(SizingError, match="positive length"):
        mixer.read_sizing(edited(tmp_path, "[load]\nw = 2.0", f"[load]\nw = {value}"))


def test_replica_must_scale_with_the_input_stage(tmp_path):
    mixer.read_sizing(SIZING)
    with pytest.raises(SizingError, match="no scaled copy"):
        mixer.read_sizing(edited(tmp_path, "[replica]\nnx = 1", "[replica]\nnx = 2"))
    with pytest.raises(SizingError, match="no scaled copy"):
        mixer.read_sizing(edited(tmp_path, "l = 0.655, parallel = 2", "l = 0.655, parallel = 1"))
    with pytest.raises(SizingError, match="no scaled copy"):
        mixer.read_sizing(edited(tmp_path, "nx = 1\nparallel = 1", "nx = 1\nparallel = 2"))


def test_input_resistors_halved_with_the_replica_is_a_scaled_copy(tmp_path):
    # Twice the units in R1 to R4 and in each replica resistor halve both
    text = SIZING.read_text().replace("l = 0.655, parallel = 2", "l = 0.655, parallel = 4")
    path = tmp_path / "halved.toml"
    path.write_text(text.replace("nx = 1\nparallel = 1", "nx = 1\nparallel = 2"))
    table = mixer.values(mixer.read_sizing(path))
    assert (table["r_core_m"], table["replica_r_m"]) == ("4", "2")


def test_fingers_set_mirror_widths():
    table = mixer.values(mixer.read_sizing(SIZING))
    assert (table["m0_w"], table["m0_ng"]) == ("8", "4")
    assert (table["m2_w"], table["m2_ng"]) == ("12", "6")
    assert (table["mp1_w"], table["mp1_ng"]) == ("150", "15")
    assert (table["mp3_w"], table["mp3_ng"]) == ("200", "5")


def test_cmim_unit_matches_the_kit_model_by_hand():
    # A 20 um square unit: 400 um2 at 1.5 fF/um2 plus 80 um of edge at 0.04 fF/um.
    # An ac run of the kit's cap_cmim at cap_typ gave 0.6032 pF on 22 December 2026.
    assert cmim_farads(20, 20) == pytest.approx(603.2e-15, rel=1e-4)


def test_startup_timing_takes_the_least_ramp_then_counts_time_constants():
    sizing = mixer.read_sizing(SIZING)
    table = mixer.values(sizing)

    # By hand: RM is 260 * 8 / 0.506 + 2 * 35 / 0.5 = 4251 ohm, and CCM is
    # nine 603.2 fF units, 5.429 pF, so tau is 23.08 ns.
    assert rppd_ohms(0.5, 8.0) == pytest.approx(4251, rel=1e-3)
    tau = float(table["tau"])
    assert tau == pytest.approx(23.08e-9, rel=1e-3)
    assert float(table["ramp"]) == pytest.approx(2e-6, rel=1e-3)
    assert float(table["t_mode"]) == pytest.approx(2e-6 + 40 * tau, rel=1e-3)
    assert float(table["t_mode_end"]) == pytest.approx(2e-6 + 41 * tau, rel=1e-3)
    assert float(table["t_stop"]) == pytest.approx(2e-6 + 81 * tau, rel=1e-3)
    assert float(table["tran_step"]) == pytest.approx(tau / 10, rel=1e-3)
    assert table["mode_high"] == "1"

    # Halve the step for the step tests
    assert float(mixer.startup_timing(sizing, 20)["tran_step"]) == pytest.approx(tau / 20,
                                                                                   rel=1e-3)


def test_soa_tones_crest_where_the_bench_says():
    tokens = mixer.soa_values()
    period = 1 / 2.33e9
    crest = stimulus.TONE_CREST_PERIODS * period
    for frequency, phase in ((2.400e9, "tone1_phase"), (2.410e9, "tone2_phase")):
        # A sine with this phase is a cosine about the crest, so it peaks there
        argument = 2 * math.pi * frequency * crest + math.radians(float(tokens[phase]))
        assert math.sin(argument) == pytest.approx(1.0, abs=1e-9)
    assert float(tokens["tone_stop"]) == pytest.approx(80 * period, rel=1e-9)
    assert float(tokens["tone_step"]) == pytest.approx(period / 50, rel=1e-9)
    assert float(tokens["tone_amplitude"]) == pytest.approx(math.sqrt(8 * 50 * 10 ** -4.5),
                                                            rel=1e-9)


def test_soa_takes_the_iip3_stimulus_at_its_upper_level():
    tokens = mixer.soa_values()
    iip3 = two_tone.deck_values("demanding")
    upper = iip3["tone_runs"].split("alterparam tone = ")[-1].split()[0]
    assert tokens["tone_amplitude"] == upper
    for key in ("tone1_hz", "tone2_hz", "tone1_phase", "tone2_phase"):
        assert tokens[key] == iip3[key]


def test_quad_units_other_than_the_primitives_are_refused(tmp_path):
    for units in ("1", "3"):
        with pytest.raises(SizingError, match="quad primitive draws 2 units"):
            mixer.read_sizing(edited(tmp_path, "units = 2", f"units = {units}"))


def test_fill_refuses_unknown_tokens():
    with pytest.raises(SizingError, match="no sizing key gives"):
        mixer.fill("w={{nothing}}u", {"q_nx": "2"}, "test.sch")
    text, used = mixer.fill("Nx={{q_nx}} Nx={{q_nx}}", {"q_nx": "2"}, "test.sch")
    assert text == "Nx=2 Nx=2" and used == {"q_nx"}


def test_schematic_must_use_every_sizing_value(tmp_path, monkeypatch):
    schematics = tmp_path / "xschem"
    shutil.copytree(ROOT / "xschem", schematics)
    sch = schematics / "mixer.sch"
    sch.write_text(sch.read_text().replace("m={{c_rf_m}}", "m=16"))
    monkeypatch.setattr(mixer, "SCHEMATICS", schematics)
    with pytest.raises(SizingError, match="uses no token for c_rf_m"):
        mixer.build(SIZING, tmp_path / "build")


def test_default_netlist_has_the_planned_devices(built):
    netlist = (built / "netlist" / "mixer.spice").read_text()
    mixer.check_cell(netlist)
    hbts = re.findall(r"^X\S+ .* npn13G2 ", netlist, re.M)
    print(f"{len(hbts)} npn13G2 instances")
    assert len(hbts) == 8 + 8 + 1 + 2 + 2 + 2

    # Q1 units at VB, Q3 mirroring Q2 from the input node
    assert device(netlist, "XQ1A").split()[1:4] == ["tail_a", "vb", "e1a"]
    assert device(netlist, "XQ3B").split()[1:3] == ["mirror_out", "input"]
    assert "w=2.5u l=0.655u m=2" in device(netlist, "XR1A")

    # Cascode bases at the iref pin, never at VB
    for cascode in ("XQC1", "XQC2"):
        assert device(netlist, cascode).split()[2] == "iref"

    # The mode switch drives the extra leg's gate, with no switch in a leg, and
    # both legs share the cascode so that the extra leg's drain never floats
    assert device(netlist, "XM2").split()[1:3] == ["mirror_drain", "extra_gate"]
    assert device(netlist, "XM1").split()[1] == "mirror_drain"
    assert device(netlist, "XMPASS").split()[1:4] == ["ref_gate", "mode", "extra_gate"]
    assert "m=" not in device(netlist, "XQ5A")


def test_quad_units_are_the_ones_that_the_quad_primitive_draws(built):
    netlist = (built / "netlist" / "mixer.spice").read_text()

    # Map the primitive's ports to the mixer's nets, and leave its dummies out
    ports = {"out_p": "if_p", "out_n": "if_n", "lo_p": "lo_base_p", "lo_n": "lo_base_n",
             "tail_a": "tail_a", "tail_b": "tail_b"}
    drawn = {name: [ports[net] for net in nets] for name, *nets in HbtQuad().devices()
             if not name.startswith("XD")}
    print(f"quad units of the primitive: {' '.join(sorted(drawn))}")
    assert len(drawn) == 4 * mixer.QUAD_UNITS
    for name, nets in drawn.items():
        words = device(netlist, name).split()
        assert words[1:4] == nets, name
        assert f"Nx={HbtQuad().nx}" in words
    assert not re.search(r"^XQ[5-8] ", netlist, re.M)


def test_benches_are_decks_with_a_title(built):
    for bench in mixer.TESTBENCHES:
        deck = (built / "benches" / f"{bench}.sp").read_text()
        print(f"{bench}: {len(deck.splitlines())} lines")
        assert deck.startswith("** sch_path:")
        assert re.search(r"^xdut rf lo_p lo_n if_p if_n iref mode vcc 0 mixer$", deck, re.M)
        assert "{{" not in deck

        # Check the analyses: the noise benches write their own and refuse a bench with any
        if bench in ("noise_check", "noise"):
            assert ".control" not in deck
        else:
            assert ".control" in deck
    startup = (built / "benches" / "startup.sp").read_text()
    assert "tran 2.308e-09 3.869e-06 uic" in startup
    soa = (built / "benches" / "soa.sp").read_text()
    assert "tran 2.308e-09 3.869e-06 uic" in soa
    assert re.search(r"^tran 8.58369\d*e-12 3.43347\d*e-08 0 8.58369\d*e-12$", soa, re.M)
    assert "write soa_two_tone.raw" in soa
    region = (built / "benches" / "region.sp").read_text()
    assert re.search(r"^Vmode mode 0 1.2$", region, re.M)
    assert re.search(r"^op\nwrite region_op_demanding.raw\n", region, re.M)
    assert re.search(r"^alter vmode dc = 0\nop\nwrite region_op_relaxed.raw$", region, re.M)
    assert "tran" not in region


def test_one_sizing_file_drives_the_netlist(tmp_path):
    sizing = edited(tmp_path, "extra = 6", "extra = 5")
    mixer.build(sizing, tmp_path / "build")
    netlist = (tmp_path / "build" / "netlist" / "mixer.spice").read_text()
    assert "w=10u l=4u ng=5" in device(netlist, "XM2")


def test_changed_key_of_a_copied_sizing_reaches_the_netlist_and_the_conv_deck(tmp_path, built):
    # Check the default load first, so that the new width can't be there already
    default = (built / "netlist" / "mixer.spice").read_text()
    assert "rppd w=2u l=1.275u" in device(default, "XRLPA")

    print("netlisting a copy of the default sizing with load.w = 2.4")
    sizing = edited(tmp_path, "[load]\nw = 2.0\n", "[load]\nw = 2.4\n")
    mixer.build(sizing, tmp_path / "build")
    netlist = (tmp_path / "build" / "netlist" / "mixer.spice").read_text()
    for name in ("XRLPA", "XRLPB", "XRLNA", "XRLNB"):
        assert "rppd w=2.4u l=1.275u" in device(netlist, name)
    assert "rppd w=2.5u l=0.655u" in device(netlist, "XR1A")

    # Check the conv deck's replica load, which sets its load_ohm, took it too
    deck = (tmp_path / "build" / "benches" / "conv.sp").read_text()
    for name in ("XRREPA", "XRREPB"):
        assert "rppd w=2.4u l=1.275u" in device(deck, name)


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no .subckt mixer"),
    (".subckt mixer rf lo_n lo_p if_p if_n iref mode vcc gnd\n.ends\n", "ports are"),
    (".subckt mixer rf lo_p lo_n if_p if_n iref mode vcc gnd\nR1 a b 50\n.ends\n", "no kit device"),
    (".subckt mixer rf lo_p lo_n if_p if_n iref mode vcc gnd\nXQ1 a b c gnd npn13G2 Nx={{q_nx}}\n"
     ".ends\n", "token"),
])
def test_bad_netlists_are_refused(text, message):
    with pytest.raises(NetlistError, match=message):
        mixer.check_cell(text)


def test_missing_xschem_is_reported(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NetlistError, match="xschem is not on PATH"):
        mixer.xschem_netlist(ROOT / "xschem" / "mixer.sch", tmp_path / "out.spice", True)


def test_main_reports_errors_with_a_nonzero_exit(tmp_path, capsys):
    assert mixer.main([str(tmp_path / "absent.toml"), "--build", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def patched_schematic(tmp_path, name):
    """Apply fault patch NAME to a copy of the schematics, and return the mixer's text."""
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True,
                   capture_output=True)
    return (tmp_path / "xschem" / "mixer.sch").read_text()


def test_cascode_fault_patch_says_so_and_moves_the_bases(tmp_path):
    text = patched_schematic(tmp_path, "cascode_at_vb")
    assert "{name=l102 lab=vb}" in text


def test_crossed_lo_fault_patch_says_so_and_swaps_one_pairs_bases(tmp_path):
    text = patched_schematic(tmp_path, "lo_pair_crossed")
    assert "{name=l60 lab=lo_base_p}" in text
    assert "{name=l64 lab=lo_base_n}" in text


def patched_netlist(tmp_path, name):
    """Apply fault patch NAME to a copy of the schematics, and netlist the mixer from it."""
    text = patched_schematic(tmp_path, name)
    filled = tmp_path / "filled"
    filled.mkdir()
    shutil.copy(tmp_path / "xschem" / "mixer.sym", filled / "mixer.sym")
    (filled / "mixer.sch").write_text(mixer.fill(text, mixer.values(mixer.read_sizing(SIZING)),
                                                 "mixer.sch")[0])
    print(f"netlisting the mixer with {name}")
    path = tmp_path / "mixer.spice"
    mixer.xschem_netlist(filled / "mixer.sch", path, subcircuit=True)
    return path


@pytest.mark.parametrize("name, device, nets", [
    ("q1a_collector_emitter_swapped", "XQ1A", {"c": "e1a", "b": "vb", "e": "tail_a"}),
    ("q2b_collector_emitter_swapped", "XQ2B", {"c": "e2b", "b": "input", "e": "input"}),
])
def test_swapped_terminal_fault_patch_says_so_and_is_counted_by_the_region_bench(
        tmp_path, built, kit, capsys, name, device, nets):
    netlist = patched_netlist(tmp_path, name)
    found = {item.name: item.nets for item in
             spice.read_cell(netlist.read_text(), "mixer").devices}
    original = {item.name: item.nets for item in
                spice.read_cell((built / "netlist" / "mixer.spice").read_text(), "mixer").devices}
    assert {key: found[device][key] for key in "cbe"} == nets
    assert [key for key in original if found[key] != original[key]] == [device]

    # Run the built region deck on the patched netlist at tt
    header = tmp_path / "tt.spice"
    header.write_text(corners.header(corners.read_corners(
        ROOT / "signoff" / "mixer.limits.toml"), "tt", kit.models))
    assert region.main(["--cell", "mixer", "--bench", str(built / "benches" / "region.sp"),
                        "--netlist", str(netlist), "--header", str(header),
                        "--dir", str(tmp_path / "run")]) == 0
    output = capsys.readouterr().out
    assert "region_violations = 2" in output.splitlines()
    counted = [line.split()[1:3] for line in output.splitlines() if line.startswith("violation:")]
    assert counted == [[device, "in"], [device, "in"]]

