"""DC region bench"""

import json

import numpy
import pytest

from conftest import CASES
from wesmi import region, spice
from wesmi.region import HbtPoint, MosPoint

PROBE = CASES / "region_probe.spice"
BASE = CASES / "region_base.sp"
HAND = CASES / "region_hand.sp"

CONTROL = BASE.read_text()[BASE.read_text().index(".control"):]


def run(bench, folder, header, netlist=PROBE, cell="region_probe"):
    print(f"running {bench.name} on {cell} in {folder.name}")
    return region.main(["--cell", cell, "--bench", str(bench), "--netlist", str(netlist),
                        "--header", str(header), "--dir", str(folder)])


def variant(tmp_path, *replacements, source=BASE):
    """Write a copy of a bench with each (old, new) replaced once."""
    text = source.read_text()
    for old, new in replacements:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "bench.sp"
    path.write_text(text)
    return path


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def line_of(output, start):
    return next(line for line in output.splitlines() if line.startswith(start))


def violations(output):
    return [line for line in output.splitlines() if line.startswith("violation: ")]


# Thresholds

def hbt(ic=100e-6, vbe=0.8, vce=1.0, device="XQ1", mode="demanding"):
    return HbtPoint(device, mode, ic, vbe, vce)


def mos(ids=100e-6, vds=1.0, vdsat=0.3, device="XM1", mode="demanding"):
    return MosPoint(device, mode, ids, vds, vdsat)


@pytest.mark.parametrize("point, fault", [
    (hbt(ic=0.999e-6), "collector current 0.999 uA under 1 uA"),
    (hbt(ic=1.001e-6), None),
    (hbt(ic=1e-6), None),
    (hbt(ic=-100e-6), "collector current -100 uA under 1 uA"),
    (hbt(vbe=0.4999), "VBE 0.4999 V under 0.5 V"),
    (hbt(vbe=0.5001), None),
    (hbt(vbe=0.5), None),
    (hbt(vce=0.1999), "VCE 0.1999 V under 0.2 V"),
    (hbt(vce=0.2001), None),
    (hbt(vce=0.2), None),
])
def test_npn_thresholds_hold_at_and_above_each_floor(point, fault):
    print(f"npn point {point}")
    assert point.faults() == (() if fault is None else (fault,))


@pytest.mark.parametrize("point, fault", [
    (mos(vds=0.2999), "|VDS| 0.2999 V under |VDSAT| 0.3 V"),
    (mos(vds=0.3001), None),
    (mos(vds=0.3), None),
    (mos(ids=-50e-6, vds=-0.2999, vdsat=0.3), "|VDS| 0.2999 V under |VDSAT| 0.3 V"),
    (mos(ids=-50e-6, vds=-0.3001, vdsat=-0.3), None),
    (mos(ids=1.001e-6, vds=0.1), "|VDS| 0.1 V under |VDSAT| 0.3 V"),
    (mos(ids=0.999e-6, vds=0.1), None),
    (mos(ids=-0.999e-6, vds=0.0), None),
])
def test_mos_is_held_to_vdsat_only_when_it_conducts_1_ua(point, fault):
    print(f"mos point {point}")
    assert point.faults() == (() if fault is None else (fault,))
    assert point.conducts is (abs(point.ids) >= 1e-6)
    assert point.margin == pytest.approx(abs(point.vds) - abs(point.vdsat))


def test_an_npn_out_on_every_count_gives_every_reason():
    faults = hbt(ic=0.0, vbe=0.0, vce=-0.3).faults()
    assert [fault.split()[0] for fault in faults] == ["collector", "VBE", "VCE"]


# Least values

@pytest.mark.parametrize("points, device, mode", [
    ((hbt(vce=0.30, device="XQ1"), hbt(vce=0.31, device="XQ2")), "XQ1", "demanding"),
    ((hbt(vce=0.31, device="XQ1"), hbt(vce=0.30, device="XQ2")), "XQ2", "demanding"),
    ((hbt(vce=0.30, device="XQ1"), hbt(vce=0.29, device="XQ1", mode="relaxed")),
     "XQ1", "relaxed"),
    ((hbt(vce=0.30, device="XQ1"), hbt(vce=0.30, device="XQ2")), "XQ1", "demanding"),
])
def test_least_vce_comes_from_the_first_or_the_last_device(points, device, mode):
    result = region.judge([*points, mos()])
    assert (result.vce_min.device, result.vce_min.mode) == (device, mode)
    assert result.violations == ()


@pytest.mark.parametrize("points, device, margin", [
    ((mos(vds=0.50, device="XM1"), mos(vds=0.60, device="XM2")), "XM1", 0.2),
    ((mos(vds=0.60, device="XM1"), mos(vds=0.50, device="XM2")), "XM2", 0.2),
    ((mos(vds=0.60, device="XM1"), mos(vds=-0.55, vdsat=-0.3, ids=-20e-6, device="XM2")),
     "XM2", 0.25),
    ((mos(vds=0.60, device="XM1"), mos(vds=0.01, ids=0.5e-6, device="XM2")), "XM1", 0.3),
])
def test_least_mos_margin_comes_from_the_first_or_the_last_conducting_device(points, device,
                                                                              margin):
    result = region.judge([hbt(), *points])
    assert result.margin_min.device == device
    assert result.margin_min.margin == pytest.approx(margin)


def test_violations_are_counted_for_each_device_and_mode():
    points = [hbt(vce=0.1, device="XQ1"), hbt(device="XQ2"), mos(vds=0.1, device="XM1"),
              hbt(vce=0.1, device="XQ1", mode="relaxed"), mos(vds=0.1, ids=0, device="XM2")]
    result = region.judge(points)
    assert [(point.device, point.mode) for point in result.violations] == [
        ("XQ1", "demanding"), ("XM1", "demanding"), ("XQ1", "relaxed")]
    assert result.vce_min.vce == pytest.approx(0.1)
    assert result.margin_min.device == "XM1"


def test_no_npn_or_no_conducting_mos_leaves_no_least_value():
    with pytest.raises(region.RegionError, match="least VCE has no value"):
        region.judge([mos()])
    with pytest.raises(region.RegionError, match="no lv MOS conducts 1 uA"):
        region.judge([hbt(), mos(ids=0.5e-6)])


# Reading the operating point

def direct_plot(columns):
    names = list(columns)
    values = numpy.array([[columns[name] for name in names]], dtype=float)
    kinds = ["current" if name.startswith("i(") else "voltage" for name in names]
    return spice.Plot("Operating Point", tuple(names), tuple(kinds), values)


class Direct(spice.Probe):
    def __init__(self):
        self.instance, self.ports = "xdut", {}


NPN = spice.Device("XQ7", "npn13g2", {"c": "c", "b": "b", "e": "e", "s": "gnd"})
NMOS = spice.Device("XM7", "sg13_lv_nmos", {"d": "d", "g": "g", "s": "s", "b": "gnd"})

OP = {"v(xdut.c)": 0.9, "v(xdut.b)": 1.1, "v(xdut.e)": 0.3,
      "i(@q.xdut.xq7.qnpn13g2[ic])": 2e-4,
      "v(xdut.d)": 0.5, "v(xdut.s)": 0.1,
      "i(@n.xdut.xm7.nsg13_lv_nmos[ids])": 3e-5, "v(@n.xdut.xm7.nsg13_lv_nmos[vdss])": 0.25}


def test_device_values_are_read_by_the_kit_subcircuit_names():
    assert region.vector(Direct(), NPN, "ic") == "@q.xdut.xq7.qnpn13g2[ic]"
    pmos = spice.Device("XMP", "sg13_lv_pmos", {})
    assert region.vector(Direct(), pmos, "vdss") == "@n.xdut.xmp.nsg13_lv_pmos[vdss]"

    point = region.hbt_point(NPN, direct_plot(OP), Direct(), "demanding")
    assert (point.ic, point.vbe, point.vce) == pytest.approx((2e-4, 0.8, 0.6))
    point = region.mos_point(NMOS, direct_plot(OP), Direct(), "demanding")
    assert (point.ids, point.vds, point.vdsat) == pytest.approx((3e-5, 0.4, 0.25))


@pytest.mark.parametrize("left_out, message", [
    ("i(@q.xdut.xq7.qnpn13g2[ic])", "holds no @q.xdut.xq7.qnpn13g2[ic] of XQ7"),
    ("v(@n.xdut.xm7.nsg13_lv_nmos[vdss])", "holds no @n.xdut.xm7.nsg13_lv_nmos[vdss] of XM7"),
    ("i(@n.xdut.xm7.nsg13_lv_nmos[ids])", "holds no @n.xdut.xm7.nsg13_lv_nmos[ids]"),
    ("v(xdut.e)", "no voltage of node xdut.e"),
    ("v(xdut.d)", "no voltage of node xdut.d"),
])
def test_a_missing_device_value_or_node_fails(left_out, message):
    plot = direct_plot({name: value for name, value in OP.items() if name != left_out})
    cell = spice.Cell("probe", (), (NPN, NMOS), ())
    run = region.Run(cell, None, Direct(), {"demanding": plot})
    with pytest.raises(spice.SpiceError, match=message.replace("[", r"\[").replace("]", r"\]")):
        region.measure(run)


def test_the_run_deck_saves_each_device_value(tmp_path, header):
    cell = region.read_cell(PROBE.read_text(), "region_probe")
    bench = spice.read_bench(BASE.read_text(), cell, region.RAW_NAME)
    deck = region.compose(cell, bench, spice.Probe(cell, bench), header, PROBE)
    lines = deck.splitlines()
    assert lines[0] == "* DC region bench of region_probe"
    assert ".save all" in lines
    assert ".save @q.xdut.xq2.qnpn13g2[ic]" in lines
    assert ".save @n.xdut.xm2.nsg13_lv_pmos[ids] @n.xdut.xm2.nsg13_lv_pmos[vdss]" in lines
    assert bench.raws == ("region_op_demanding.raw", "region_op_relaxed.raw")


def test_a_cell_without_npn_or_mos_is_refused_in_the_region_wording():
    text = PROBE.read_text()
    without_hbts = "\n".join(line for line in text.splitlines() if "npn13G2" not in line)
    with pytest.raises(region.RegionError, match="no npn13G2, so it has no least VCE"):
        region.read_cell(without_hbts, "region_probe")
    without_mos = "\n".join(line for line in text.splitlines() if "lv_" not in line)
    with pytest.raises(region.RegionError, match="no sg13_lv_nmos or sg13_lv_pmos"):
        region.read_cell(without_mos, "region_probe")


# Command runs on kit devices

def test_base_run_gives_the_least_values_and_a_record(tmp_path, header, capsys):
    assert run(BASE, tmp_path, header) == 0
    output = capsys.readouterr().out
    values = figures(output)
    assert list(values) == ["region_violations", "vce_min_v", "mos_vds_margin_min_v"]
    assert values["region_violations"] == 0 and violations(output) == []
    assert values["vce_min_v"] == pytest.approx(0.9, abs=1e-9)
    assert line_of(output, "least vce:").startswith("least vce: XQ2 in relaxed mode, VCE 0.9 V")
    assert line_of(output, "least mos margin:").startswith("least mos margin: XM1 in demanding")

    record = json.loads((tmp_path / "region.json").read_text())
    assert record["region_violations"] == 0
    assert record["vce_min_v"] == values["vce_min_v"]
    assert record["least"]["mos_margin"]["device"] == "XM1"
    assert set(record["modes"]) == {"demanding", "relaxed"}
    assert set(record["modes"]["relaxed"]) == {"XQ1", "XQ2", "XM1", "XM2"}


@pytest.mark.parametrize("replacements, least_vce, least_mos", [
    ((("alter vc2 dc = 0.95", "alter vc2 dc = 1.2"),), "XQ1 in demanding", "XM1"),
    ((("Vd2 d2 0 0.2", "Vd2 d2 0 0.6"),), "XQ2 in relaxed", "XM2"),
])
def test_least_values_of_a_run_come_from_the_first_or_the_last_device(
        tmp_path, header, capsys, replacements, least_vce, least_mos):
    assert run(variant(tmp_path, *replacements), tmp_path / "run", header) == 0
    output = capsys.readouterr().out
    assert line_of(output, "least vce:").startswith(f"least vce: {least_vce} mode")
    assert line_of(output, "least mos margin:").startswith(f"least mos margin: {least_mos} ")


def test_least_vce_matches_a_divider_by_hand(tmp_path, header, capsys):
    assert run(HAND, tmp_path, header) == 0
    output = capsys.readouterr().out
    vce = figures(output)["vce_min_v"]
    assert line_of(output, "least vce:").startswith("least vce: XQ1 in demanding mode")

    # Take 1.0 V at the divider's middle, less its 500 ohm times the collector
    # current, over the emitter's 0.3 V
    record = json.loads((tmp_path / "region.json").read_text())
    collector_current = record["least"]["vce"]["ic_a"]
    print(f"least VCE {vce} V at a collector current of {collector_current * 1e6:.4g} uA")
    assert 10e-6 < collector_current < 40e-6
    assert vce == pytest.approx(2.0 * 1e3 / 2e3 - 500 * collector_current - 0.3, abs=1e-6)
    assert vce == pytest.approx(0.7, abs=0.02)


def test_mos_values_match_a_second_simulation_with_pmos_signs(tmp_path, header, capsys):
    assert run(BASE, tmp_path / "region", header) == 0
    capsys.readouterr()
    record = json.loads((tmp_path / "region" / "region.json").read_text())["modes"]["demanding"]

    # Print the kit's own values of the same bench in a separate ngspice run
    names = ("@n.xdut.xm1.nsg13_lv_nmos[ids]", "@n.xdut.xm1.nsg13_lv_nmos[vdss]",
             "@n.xdut.xm2.nsg13_lv_pmos[ids]", "@n.xdut.xm2.nsg13_lv_pmos[vdss]",
             "@n.xdut.xm2.nsg13_lv_pmos[vds]")
    folder = tmp_path / "direct"
    folder.mkdir()
    text = BASE.read_text()
    body = text[:text.index(".control")]
    (folder / "run.sp").write_text(
        f'{body}.include "{header}"\n.include "{PROBE}"\n.control\nop\n'
        + "".join(f"print {name}\n" for name in names) + ".endc\n.end\n")
    log = spice.run_ngspice(folder)
    direct = {}
    for line in log.splitlines():
        for name in names:
            if line.startswith(f"{name} = "):
                direct[name] = float(line.split(" = ")[1])
    assert set(direct) == set(names)

    assert record["XM1"]["ids_a"] == pytest.approx(direct[names[0]], rel=1e-6)
    assert record["XM1"]["vdsat_v"] == pytest.approx(direct[names[1]], rel=1e-6)
    assert record["XM2"]["ids_a"] == pytest.approx(direct[names[2]], rel=1e-6)
    assert record["XM2"]["vdsat_v"] == pytest.approx(direct[names[3]], rel=1e-6)

    # The kit's PMOS gives its drain-source voltage and VDSAT positive, source over
    # drain, while the command takes the outer nodes, drain over source
    assert direct[names[4]] == pytest.approx(1.0, abs=1e-9)
    assert record["XM2"]["vds_v"] == pytest.approx(-1.0, abs=1e-9)
    assert record["XM2"]["margin_v"] == pytest.approx(1.0 - direct[names[3]], rel=1e-6)


@pytest.mark.parametrize("replacements, count, device, fault", [
    ((("Vc1 c1 0 1.0", "Vc1 c1 0 0.1999"),), 2, "XQ1", "VCE 0.1999 V under 0.2 V"),
    ((("Vc1 c1 0 1.0", "Vc1 c1 0 0.2001"),), 0, None, None),
    ((("Vb1 b1 0 0.8", "Vb1 b1 0 0.45"),), 2, "XQ1", "collector current"),
    ((("Vd1 d1 0 1.0", "Vd1 d1 0 0.05"),), 2, "XM1", "|VDS| 0.05 V under |VDSAT|"),
    ((("Vd2 d2 0 0.2", "Vd2 d2 0 1.15"),), 2, "XM2", "|VDS| 0.05 V under |VDSAT|"),
    ((("Vg1 g1 0 0.9", "Vg1 g1 0 0"), ("Vd1 d1 0 1.0", "Vd1 d1 0 0.05")), 0, None, None),
])
def test_a_device_just_past_a_floor_or_out_of_saturation_is_counted(
        tmp_path, header, capsys, replacements, count, device, fault):
    assert run(variant(tmp_path, *replacements), tmp_path / "run", header) == 0
    output = capsys.readouterr().out
    assert figures(output)["region_violations"] == count
    found = violations(output)
    assert len(found) == count
    for line in found:
        assert line.startswith(f"violation: {device} in ") and fault in line


def test_an_npn_with_collector_and_emitter_swapped_is_counted(tmp_path, header, capsys):
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(PROBE.read_text().replace("XQ2 c2 b2 e2 gnd", "XQ2 e2 b2 c2 gnd"))
    assert run(BASE, tmp_path / "run", header, netlist=netlist) == 0
    output = capsys.readouterr().out
    values = figures(output)
    assert values["region_violations"] == 2
    assert [line.split()[1:5] for line in violations(output)] == [
        ["XQ2", "in", "demanding", "mode,"], ["XQ2", "in", "relaxed", "mode,"]]
    for line in violations(output):
        assert "collector current -" in line and "VCE -" in line

    # The swapped device runs in reverse, emitter node over collector node
    assert values["vce_min_v"] == pytest.approx(0.05 - 1.2, abs=1e-9)
    assert line_of(output, "least vce:").startswith("least vce: XQ2 in demanding mode")


# Runs that cannot give the figures

@pytest.mark.parametrize("control, message", [
    (".control\nset filetype = ascii\nop\n.endc\n.end\n", "writes no region_op_*.raw"),
    (CONTROL.replace("write region_op_relaxed.raw",
                     "write region_op_relaxed.raw\nshell rm region_op_relaxed.raw"),
     "did not write region_op_relaxed.raw"),
    (CONTROL.replace("write region_op_relaxed.raw",
                     "write region_op_relaxed.raw\nshell sed -i 's/1[.]000000/1.0z0000/' "
                     "region_op_relaxed.raw"), "not a number"),
    (CONTROL.replace("write region_op_relaxed.raw",
                     "write region_op_relaxed.raw\nshell sed -i 60q region_op_relaxed.raw"),
     "ends after"),
    (CONTROL.replace("write region_op_relaxed.raw",
                     "write region_op_relaxed.raw\nshell cp /dev/null region_op_relaxed.raw"),
     "region_op_relaxed.raw is empty"),
    (CONTROL.replace("write region_op_demanding.raw", "write region_op_demanding.raw " + " ".join(
        f"v({net})" for net in ("c1", "b1", "e1", "c2", "b2", "e2", "d1", "g1", "s1", "d2",
                                "g2", "s2"))), "holds no @q.xdut.xq1.qnpn13g2[ic] of XQ1"),
    (CONTROL.replace("op\nwrite region_op_demanding.raw",
                     "tran 1n 3n\nwrite region_op_demanding.raw"), "not one operating point"),
    (CONTROL.replace("op\nwrite region_op_relaxed.raw",
                     "op\nwrite region_op_relaxed.raw\nset appendwrite\nop\n"
                     "write region_op_relaxed.raw"), "holds 2 plots"),
    (CONTROL.replace("alter vc2 dc = 0.95", "alter vnosuch dc = 0.95"),
     "ngspice reported an error"),
])
def test_a_run_that_cannot_give_the_figures_fails(tmp_path, header, capsys, control, message):
    bench = variant(tmp_path, (CONTROL, control))
    assert run(bench, tmp_path / "run", header) == 2
    captured = capsys.readouterr()
    print(captured.err)
    assert message in captured.err
    assert " = " not in captured.out
    assert not (tmp_path / "run" / "region.json").exists()


def test_a_stale_raw_file_does_not_stand_in_for_a_missing_one(tmp_path, header, capsys):
    folder = tmp_path / "run"
    assert run(BASE, folder, header) == 0
    capsys.readouterr()
    (folder / "region.json").unlink()
    bench = variant(tmp_path, ("write region_op_relaxed.raw",
                               "write region_op_relaxed.raw\nshell rm region_op_relaxed.raw"))
    assert run(bench, folder, header) == 2
    assert "did not write region_op_relaxed.raw" in capsys.readouterr().err


def test_missing_or_unreadable_inputs_fail(tmp_path, header, monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    bench = str(BASE)
    assert region.main(["--cell", "region_probe", "--bench", bench, "--header", str(header),
                        "--dir", str(tmp_path)]) == 2
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
    assert region.main(["--cell", "region_probe", "--bench", bench, "--netlist", str(PROBE),
                        "--dir", str(tmp_path)]) == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    assert region.main(["--cell", "region_probe", "--bench", bench, "--netlist", str(PROBE),
                        "--header", str(header)]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err

    for netlist, bench_path, corner, message in (
            (tmp_path / "absent.spice", BASE, header, "cannot read netlist"),
            (PROBE, tmp_path / "absent.sp", header, "cannot read bench"),
            (PROBE, BASE, tmp_path / "absent.spice", "corner header"),
            (PROBE, CASES / "soa_first.sp", header, "no instance of cell region_probe")):
        assert run(bench_path, tmp_path / "run", corner, netlist=netlist) == 2
        assert message in capsys.readouterr().err
    assert run(BASE, tmp_path / "run", header, cell="mixer") == 2
    assert "no subcircuit mixer" in capsys.readouterr().err
    assert not (tmp_path / "run" / "region.json").exists()


def test_signoff_environment_drives_a_run(tmp_path, header, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(PROBE))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert region.main(["--cell", "region_probe", "--bench", str(BASE)]) == 0
    assert figures(capsys.readouterr().out)["vce_min_v"] == pytest.approx(0.9, abs=1e-9)
    assert (tmp_path / "run.sp").read_text().startswith("* DC region bench")
