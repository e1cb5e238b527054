"""Safe operating area bench"""

import json

import numpy
import pytest

from conftest import CASES
from wesmi import soa, spice

PROBE = CASES / "soa_probe.spice"
FORWARD = CASES / "soa_forward.spice"


def run(bench, folder, header, netlist=PROBE, cell="soa_probe", options=()):
    print(f"running {bench.name if hasattr(bench, 'name') else bench} on {cell}",
          *options)
    return soa.main(["--cell", cell, "--bench", str(bench), "--netlist", str(netlist),
                     "--header", str(header), "--dir", str(folder), *options])


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def worst(output, group):
    return next(line for line in output.splitlines() if line.startswith(f"worst {group}:"))


# Raw files

OP_RAW = """Title: probe
Date: Tue Dec 22 01:29:20  2026
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(vcc)\tvoltage
\t1\ti(vcc)\tcurrent
\t2\tv(xdut.vb)\tvoltage
Values:
 0\t2.500000000000000e+00
\t-1.000000000000000e-03
\t1.763000000000000e+00

"""

TRAN_RAW = """Title: probe
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tvcc\tvoltage
\t2\txdut.vb\tvoltage
Values:
 0\t0.000000000000000e+00
\t0.000000000000000e+00
\t0.000000000000000e+00

 1\t1.000000000000000e-09
\t2.500000000000000e+00
\t1.700000000000000e+00

"""


def test_raw_parser_reads_an_op_and_a_transient_in_both_naming_styles():
    op, = spice.parse_raw(OP_RAW)
    assert op.name == "Operating Point" and op.points == 1
    assert op.voltage("xdut.vb")[0] == pytest.approx(1.763)
    assert op.voltage("XDUT.VB")[0] == pytest.approx(1.763)
    assert op.voltage("vcc")[0] == pytest.approx(2.5)
    assert op.voltage("absent") is None
    assert list(op.times()) == [0.0]

    tran, = spice.parse_raw(TRAN_RAW)
    assert tran.points == 2
    assert list(tran.voltage("xdut.vb")) == pytest.approx([0.0, 1.7])
    assert list(tran.times()) == pytest.approx([0.0, 1e-9])

    both = spice.parse_raw(OP_RAW + TRAN_RAW)
    assert [plot.name for plot in both] == ["Operating Point", "Transient Analysis"]


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:text.index("\t1.763")], "ends after"),
    (lambda text: text.replace("1.763000000000000e+00", "1.763x"), "not a number"),
    (lambda text: text.replace("1.763000000000000e+00", "nan"), "not a number"),
    (lambda text: text.replace("1.763000000000000e+00", "1_763"), "not a number"),
    (lambda text: text.replace("1.763000000000000e+00", "1e999"), "out of range"),
    (lambda text: text.replace(" 0\t2.5", " 7\t2.5"), "numbered"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "complex"),
    (lambda text: text.replace("Values:", "Binary:"), "binary"),
    (lambda text: text.replace("No. Points: 1", "No. Points: one"), "whole number"),
    (lambda text: text.replace("No. Variables: 3", "No. Variables: 4"), "is not variable 3"),
    (lambda text: text.replace("Plotname: Operating Point\n", ""), "plotname"),
    (lambda text: text + "\t9.0\n", "follows the values"),
    (lambda text: "", "empty"),
])
def test_raw_parser_refuses_a_garbled_file(garble, message):
    with pytest.raises(soa.SoaError, match=message):
        spice.parse_raw(garble(OP_RAW))


def test_raw_reader_refuses_a_missing_or_empty_file(tmp_path):
    with pytest.raises(soa.SoaError, match="cannot read"):
        spice.read_raw(tmp_path / "soa_op.raw")
    (tmp_path / "soa_op.raw").write_text("\n")
    with pytest.raises(soa.SoaError, match="empty"):
        spice.read_raw(tmp_path / "soa_op.raw")


# Netlist reading

def probe_text(extra=""):
    return PROBE.read_text().replace(".ends", extra + ".ends")


def test_netlist_reader_collects_kit_devices_and_joins_continuations():
    cell = soa.read_cell(PROBE.read_text(), "soa_probe")
    assert cell.ports[:3] == ("c1", "b1", "e1") and cell.ports[-1] == "gnd"
    assert [device.name for device in cell.hbts] == ["XQ1", "XQ2"]
    assert [device.name for device in cell.mos] == ["XM1", "XM2"]
    assert cell.hbts[1].nets == {"c": "c2", "b": "b2", "e": "e2", "s": "gnd"}
    assert cell.mos[1].nets == {"d": "d2", "g": "g2", "s": "s2", "b": "w2"}
    assert "e2" in cell.nets and cell.nets[:len(cell.ports)] == cell.ports


def test_netlist_reader_takes_extracted_lowercase_names_and_parasitics():
    text = """* extracted
.subckt quad out_p lo_n tail_b gnd d
X0 out_p lo_n tail_b gnd npn13g2 nx = 2
X1 d lo_n
+ gnd gnd sg13_lv_nmos w=1u l=0.13u
R0 out_p out_p__1 12.5
C0 out_p__1 gnd 1.5f
.ends
"""
    cell = soa.read_cell(text, "QUAD")
    assert [(device.name, device.model) for device in cell.devices] == [
        ("X0", "npn13g2"), ("X1", "sg13_lv_nmos")]
    assert "out_p__1" in cell.nets


@pytest.mark.parametrize("line, message", [
    ("X9 c1 b1 mystery\n", "subcircuit mystery"),
    ("X9 c1 b1 e1 gnd soa_inner\n", "subcircuit soa_inner"),
    ("V9 c1 gnd 1\n", "kind V"),
    ("I9 c1 gnd 1u\n", "kind I"),
    ("E9 c1 gnd b1 gnd 2\n", "kind E"),
    ("G9 c1 gnd b1 gnd 1m\n", "kind G"),
    ("B9 c1 gnd v=1\n", "kind B"),
    ("Q9 c1 b1 e1 npn\n", "kind Q"),
    ("X9 c1 b1 e1 npn13G2 Nx=1\n", "has 3 nets"),
    ("X9 d1 g1 s1 gnd w2 sg13_lv_pmos w=1u\n", "has 5 nets"),
])
def test_netlist_reader_refuses_what_it_cannot_measure(line, message):
    with pytest.raises(soa.SoaError, match=message):
        soa.read_cell(probe_text(line), "soa_probe")


def test_netlist_reader_refuses_a_missing_cell_or_an_empty_figure():
    with pytest.raises(soa.SoaError, match="no subcircuit"):
        soa.read_cell(PROBE.read_text(), "mixer")
    with pytest.raises(soa.SoaError, match="2 times"):
        soa.read_cell(PROBE.read_text() * 2, "soa_probe")
    with pytest.raises(soa.SoaError, match="inside soa_probe"):
        soa.read_cell(probe_text(".subckt inner a b\nR1 a b 1k\n.ends\n"), "soa_probe")
    with pytest.raises(soa.SoaError, match="no .ends"):
        soa.read_cell(PROBE.read_text().replace(".ends", ""), "soa_probe")
    without_hbts = "\n".join(line for line in PROBE.read_text().splitlines()
                             if "npn13G2" not in line and not line.startswith("+"))
    with pytest.raises(soa.SoaError, match="no npn13G2"):
        soa.read_cell(without_hbts, "soa_probe")
    without_mos = "\n".join(line for line in PROBE.read_text().splitlines()
                            if "lv_" not in line)
    with pytest.raises(soa.SoaError, match="no sg13_lv_nmos"):
        soa.read_cell(without_mos, "soa_probe")


# Bench reading

def test_bench_reader_drops_models_and_the_cell_copy_and_maps_the_instance():
    cell = soa.read_cell(PROBE.read_text(), "soa_probe")
    bench = soa.read_bench((CASES / "soa_limits.sp").read_text(), cell)
    body = "\n".join(bench.body)
    assert "SOA probe just past" not in body
    assert ".lib" not in body and ".include" not in body and ".subckt" not in body
    assert ".end\n" not in body + "\n" and "XRE" not in body
    assert bench.instance == "xdut" and bench.raws == ("soa_op_demanding.raw",)

    probe = soa.Probe(cell, bench)
    assert probe.node("c2") == "c2"
    assert probe.node("e2") == "xdut.e2"
    assert probe.node("gnd") is None


def test_bench_reader_refuses_a_missing_doubled_or_miswired_instance():
    cell = soa.read_cell(PROBE.read_text(), "soa_probe")
    text = (CASES / "soa_first.sp").read_text()
    with pytest.raises(soa.SoaError, match="no instance"):
        soa.read_bench((CASES / "soa_no_instance.sp").read_text(), cell)
    doubled = text.replace("XDUT", "XTWO c1 b1 e1 c2 b2 d1 g1 s1 d2 g2 s2 w2 0 soa_probe\nXDUT")
    with pytest.raises(soa.SoaError, match="2 instances"):
        soa.read_bench(doubled, cell)
    with pytest.raises(soa.SoaError, match="12 nets"):
        soa.read_bench(text.replace(" w2 0 soa_probe", " 0 soa_probe"), cell)


# Peaks

def plot_of(columns, times=None):
    names = list(columns)
    values = numpy.array([columns[name] for name in names], dtype=float).T
    kinds = ["voltage"] * len(names)
    if times is not None:
        names, kinds = ["time", *names], ["time", *kinds]
        values = numpy.column_stack([times, values])
    return soa.Plot("probe", tuple(names), tuple(kinds), values)


class Direct(soa.Probe):
    def __init__(self):
        self.instance, self.ports = "xdut", {}


@pytest.mark.parametrize("voltages, pair, value", [
    ({"d": 1.3, "g": 0.0, "s": 0.0, "b": 0.2}, ("d", "g"), 1.3),
    ({"d": 0.2, "g": 0.1, "s": 1.3, "b": 0.0}, ("s", "b"), 1.3),
    ({"d": 0.0, "g": 1.25, "s": 0.0, "b": 0.0}, ("d", "g"), 1.25),
])
def test_mos_peak_takes_the_largest_of_all_six_pairs(voltages, pair, value):
    device = soa.Device("XM1", "sg13_lv_nmos", {key: key for key in "dgsb"})
    plot = plot_of({f"xdut.{key}": [level] for key, level in voltages.items()})
    peak = soa.device_peak(device, plot, Direct(), "soa_op")
    assert peak.pair == pair and peak.value == pytest.approx(value)


def test_hbt_peak_judges_only_collector_to_emitter_at_its_time():
    device = soa.Device("XQ1", "npn13g2", {"c": "c", "b": "b", "e": "e", "s": "0"})
    plot = plot_of({"xdut.c": [0.2, 1.4, 0.9], "xdut.b": [2.0, 0.0, 0.0],
                    "xdut.e": [0.0, 0.1, 0.0]}, times=[0.0, 1e-9, 2e-9])
    peak = soa.device_peak(device, plot, Direct(), "soa_ramp")
    assert peak.pair == ("c", "e") and peak.value == pytest.approx(1.3)
    assert peak.time == pytest.approx(1e-9)


# Command runs

def test_figures_just_past_both_limits_read_exactly(tmp_path, header, capsys):
    assert run(CASES / "soa_limits.sp", tmp_path, header) == 0
    output = capsys.readouterr().out
    values = figures(output)
    assert set(values) == {"vce_max_v", "mos_lv_max_v"}
    assert values["vce_max_v"] == pytest.approx(1.501, abs=1e-4) and values["vce_max_v"] > 1.5
    assert values["mos_lv_max_v"] == pytest.approx(1.321, abs=1e-4)
    assert values["mos_lv_max_v"] > 1.32
    assert "XQ2 c to e in soa_op_demanding" in worst(output, "vce")
    assert "XM2" in worst(output, "mos_lv")

    record = json.loads((tmp_path / "soa.json").read_text())
    assert record["vce_max_v"] == values["vce_max_v"]
    assert set(record["analyses"]["soa_op_demanding"]["devices"]) == {"XQ1", "XQ2", "XM1", "XM2"}


@pytest.mark.parametrize("bench, hbt, mos", [
    ("soa_first.sp", "XQ1", "XM1"),
    ("soa_last.sp", "XQ2", "XM2"),
])
def test_largest_device_wins_first_or_last_in_the_netlist(tmp_path, header, capsys,
                                                          bench, hbt, mos):
    assert run(CASES / bench, tmp_path, header) == 0
    output = capsys.readouterr().out
    values = figures(output)
    assert values["vce_max_v"] == pytest.approx(1.4, abs=1e-4)
    assert values["mos_lv_max_v"] == pytest.approx(1.3, abs=1e-4)
    assert worst(output, "vce").split()[2] == hbt
    assert worst(output, "mos_lv").split()[2] == mos


@pytest.mark.parametrize("bench, analysis, time", [
    ("soa_op_wins.sp", "soa_op_demanding", "0 s"),
    ("soa_ramp_wins.sp", "soa_ramp_demanding", None),
])
def test_largest_value_wins_in_the_op_or_in_the_transient(tmp_path, header, capsys,
                                                          bench, analysis, time):
    assert run(CASES / bench, tmp_path, header) == 0
    output = capsys.readouterr().out
    values = figures(output)
    assert values["vce_max_v"] == pytest.approx(1.45, abs=1e-4)
    assert values["mos_lv_max_v"] == pytest.approx(1.25, abs=1e-4)
    assert f"in {analysis} at" in worst(output, "vce")
    assert f"in {analysis} at" in worst(output, "mos_lv")
    if time is None:
        assert "at 1e-09 s" in worst(output, "vce")
        assert "at 1.5e-09 s" in worst(output, "mos_lv")
    else:
        assert worst(output, "vce").endswith(time)


@pytest.mark.parametrize("bench, message", [
    ("soa_missing_raw.sp", "did not write soa_op_relaxed.raw"),
    ("soa_no_raw.sp", "no soa_"),
    ("soa_truncated_raw.sp", "ends after"),
    ("soa_garbled_raw.sp", "not a number"),
    ("soa_ngspice_error.sp", "ngspice reported an error"),
    ("soa_no_instance.sp", "no instance"),
])
def test_a_bench_that_cannot_give_the_figures_fails(tmp_path, header, capsys, bench, message):
    assert run(CASES / bench, tmp_path, header) == 2
    captured = capsys.readouterr()
    assert message in captured.err
    assert " = " not in captured.out


def test_ngspice_exit_status_and_a_stale_raw_file_count(tmp_path, header, capsys):
    bench = tmp_path / "unknown_model.sp"
    bench.write_text((CASES / "soa_first.sp").read_text()
                     .replace(".control", "X9 c1 0 nosuch\n.control"))
    assert run(bench, tmp_path / "run", header) == 2
    assert "ngspice exited with" in capsys.readouterr().err

    # Leave an old raw file in the folder, which must not stand in for the missing one
    folder = tmp_path / "stale"
    folder.mkdir()
    (folder / "soa_op_relaxed.raw").write_text(OP_RAW)
    assert run(CASES / "soa_missing_raw.sp", folder, header) == 2
    assert "did not write soa_op_relaxed.raw" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["X9 c1 b1 mystery\n", "V9 c1 gnd 1\n", "E9 c1 gnd b1 gnd 2\n"])
def test_a_netlist_with_an_unknown_or_ideal_element_fails(tmp_path, header, capsys, line):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(probe_text(line))
    assert run(CASES / "soa_first.sp", tmp_path, header, netlist=netlist) == 2
    assert "soa_probe" in capsys.readouterr().err
    assert not (tmp_path / "run.sp").exists()


def test_missing_netlist_header_or_folder_fails(tmp_path, header, monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    bench = str(CASES / "soa_first.sp")
    assert soa.main(["--cell", "soa_probe", "--bench", bench, "--header", str(header),
                     "--dir", str(tmp_path)]) == 2
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err

    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert soa.main(["--cell", "soa_probe", "--bench", bench, "--header", str(header),
                     "--dir", str(tmp_path)]) == 2
    assert "cannot read netlist" in capsys.readouterr().err

    monkeypatch.setenv("SIGNOFF_NETLIST", str(PROBE))
    assert soa.main(["--cell", "soa_probe", "--bench", bench, "--dir", str(tmp_path)]) == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    assert soa.main(["--cell", "soa_probe", "--bench", bench, "--header", str(header)]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert soa.main(["--cell", "soa_probe", "--bench", bench, "--header",
                     str(tmp_path / "absent.spice"), "--dir", str(tmp_path)]) == 2
    assert "corner header" in capsys.readouterr().err


def test_signoff_environment_drives_a_run(tmp_path, header, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(PROBE))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert soa.main(["--cell", "soa_probe", "--bench", str(CASES / "soa_first.sp")]) == 0
    assert figures(capsys.readouterr().out)["vce_max_v"] == pytest.approx(1.4, abs=1e-4)
    assert (tmp_path / "run.sp").read_text().startswith("* Safe operating area bench")


def test_runs_hold_ngspice_to_one_thread(tmp_path):
    (tmp_path / "run.sp").write_text("* one resistor\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n"
                                     "print v(a)\n.endc\n.end\n")
    log = soa.run_ngspice(tmp_path)
    assert "v(a) = 1" in log
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[-1] == "set num_threads=1"
    assert any(line.startswith("osdi") for line in lines)


# Quad forward bias

# Quiet levels of the forward-bias cell's nets. They hold XQ1 and XQ2 reverse
# biased at -0.2 V and XQ3, off the quad's nets, forward biased at 0.7 V.
QUIET = {"if_p": 1.0, "if_n": 1.0, "lo_p": 0.8, "lo_n": 0.8, "tail": 0.1, "d": 0.5, "g": 0.5}


def forward_plot(levels, times=None):
    """Build a plot of the forward-bias cell with every net not in LEVELS at its quiet level."""
    points = 1 if times is None else len(times)
    columns = {f"xdut.{net}": levels.get(net, [quiet] * points) for net, quiet in QUIET.items()}
    return plot_of(columns, times)


def forward_measure(analyses, nets="if_p,if_n"):
    cell = soa.read_cell(FORWARD.read_text(), "soa_forward")
    quad = soa.select_quad(cell, soa.forward_nets(nets)) if nets else ()
    print(f"measuring {' '.join(analyses)} over quad {' '.join(device.name for device in quad)}")
    return soa.measure(soa.Run(cell, None, Direct(), analyses, quad))["worst"]


def forward_options(nets="if_p,if_n"):
    return {"netlist": FORWARD, "cell": "soa_forward", "options": ("--forward-bias", nets)}


def command_lines(output):
    return [line for line in output.splitlines() if not line.startswith("running ")]


@pytest.mark.parametrize("value, within", [
    (0.6001, False),
    (0.5999, True),
    (0.6, True),
])
def test_forward_bias_limit_holds_at_and_below_point_six(value, within):
    assert soa.FORWARD_BIAS_LIMIT == 0.6
    assert soa.forward_bias_within(value) is within
    assert soa.forward_bias_within(value, limit=0.7)


def test_forward_net_list_is_lowered_and_refuses_an_empty_name():
    assert soa.forward_nets("IF_P, if_n,if_p") == ("if_p", "if_n")
    for value, message in (("", "names no net"), (" , ", "names no net"),
                           ("if_p,,if_n", "empty net name")):
        with pytest.raises(soa.SoaError, match=message):
            soa.forward_nets(value)


def test_quad_is_chosen_by_collector_net_and_not_by_name():
    cell = soa.read_cell(FORWARD.read_text(), "soa_forward")
    assert [device.name for device in soa.select_quad(cell, ("if_p", "if_n"))] == ["XQ1", "XQ2"]
    assert [device.name for device in soa.select_quad(cell, ("tail",))] == ["XQ3"]
    with pytest.raises(soa.SoaError, match="net if_x is neither a port nor a net"):
        soa.select_quad(cell, ("if_p", "if_x"))
    with pytest.raises(soa.SoaError, match="net lo_p of cell soa_forward holds no npn13G2"):
        soa.select_quad(cell, ("lo_p",))


def test_forward_figure_leaves_out_a_device_off_the_named_nets():
    worst = forward_measure({"soa_op": forward_plot({"lo_p": [0.9], "if_p": [0.6]})})
    peak = worst["vbc_forward"]
    assert peak.device == "XQ1" and peak.pair == ("b", "c")
    assert peak.value == pytest.approx(0.3)

    # Judge XQ3 alone to show the 0.8 V that was left out
    assert forward_measure({"soa_op": forward_plot({"lo_p": [0.9]})}, nets="tail")[
        "vbc_forward"].value == pytest.approx(0.8)
    assert set(forward_measure({"soa_op": forward_plot({})}, nets=None)) == {"vce", "mos_lv"}


@pytest.mark.parametrize("levels, device", [
    ({"if_p": [0.5], "if_n": [0.6]}, "XQ1"),
    ({"if_p": [0.6], "if_n": [0.5]}, "XQ2"),
])
def test_forward_worst_device_wins_first_or_last(levels, device):
    peak = forward_measure({"soa_op": forward_plot(levels)})["vbc_forward"]
    assert peak.device == device and peak.value == pytest.approx(0.3)


@pytest.mark.parametrize("op, ramp, device, analysis, time", [
    ({"if_p": [0.45]}, {"if_n": [1.0, 0.55, 1.0]}, "XQ1", "soa_op", 0.0),
    ({"if_p": [0.55]}, {"if_n": [1.0, 0.45, 1.0]}, "XQ2", "soa_ramp", 1e-9),
])
def test_forward_worst_point_wins_in_the_first_or_second_analysis(op, ramp, device,
                                                                  analysis, time):
    times = [0.0, 1e-9, 2e-9]
    peak = forward_measure({"soa_op": forward_plot(op),
                            "soa_ramp": forward_plot(ramp, times)})["vbc_forward"]
    assert (peak.device, peak.analysis) == (device, analysis)
    assert peak.value == pytest.approx(0.35) and peak.time == pytest.approx(time)


def test_forward_figure_of_a_reverse_biased_quad_is_negative():
    peak = forward_measure({"soa_op": forward_plot({"if_n": [1.1]})})["vbc_forward"]
    assert peak.device == "XQ1" and peak.value == pytest.approx(-0.2)


def test_forward_figure_matches_a_hand_calculation_on_a_real_run(tmp_path, header, capsys):
    assert run(CASES / "soa_forward_hand.sp", tmp_path, header, **forward_options("IF_P,If_N")) == 0
    output = capsys.readouterr().out
    values = figures(output)
    assert list(values) == ["vce_max_v", "mos_lv_max_v", "vbc_forward_max_v"]

    # XQ1's base at 0.9 V over if_p at the bottom of its ramp, 0.5 V
    assert values["vbc_forward_max_v"] == pytest.approx(0.9 - 0.5, abs=1e-6)
    assert worst(output, "vbc_forward") == "worst vbc_forward: XQ1 b to c in soa_ramp at 1e-09 s"
    lines = output.splitlines()
    assert lines.index(worst(output, "vbc_forward")) == lines.index(worst(output, "mos_lv")) + 1
    assert lines[-1] == f"soa: quad forward bias {values['vbc_forward_max_v']!r} V is within " \
                        "the 0.6 V limit"

    record = json.loads((tmp_path / "soa.json").read_text())
    assert record["vbc_forward_max_v"] == values["vbc_forward_max_v"]
    assert record["worst"]["vbc_forward"] == {
        "value": values["vbc_forward_max_v"], "device": "XQ1", "pair": "b-c",
        "analysis": "soa_ramp", "time_s": pytest.approx(1e-9)}


@pytest.mark.parametrize("level, verdict", [
    ("0.6001", "past"),
    ("0.5999", "within"),
    pytest.param("0.6", "within", marks=pytest.mark.xfail(
        strict=True, reason="ngspice solves the base node to 0.6000000000000001 V, one unit "
                            "in the last place above its source, so a bench set exactly at "
                            "the limit reads as past")),
])
def test_forward_bias_near_the_limit_reads_within_or_past(tmp_path, header, capsys,
                                                          level, verdict):
    bench = tmp_path / "limit.sp"
    bench.write_text((CASES / "soa_forward_limit.sp").read_text()
                     .replace("Vlo_p lo_p 0 0.6001", f"Vlo_p lo_p 0 {level}"))
    assert run(bench, tmp_path / "run", header, **forward_options()) == 0
    output = capsys.readouterr().out
    value = figures(output)["vbc_forward_max_v"]
    assert value == pytest.approx(float(level), abs=1e-9)
    assert soa.forward_bias_within(value) is (verdict == "within")
    assert f"V is {verdict} the 0.6 V limit" in output


def test_forward_figure_of_a_reverse_biased_run_is_printed_negative(tmp_path, header, capsys):
    bench = tmp_path / "reverse.sp"
    bench.write_text((CASES / "soa_forward_limit.sp").read_text()
                     .replace("Vif_p if_p 0 0", "Vif_p if_p 0 0.85"))
    assert run(bench, tmp_path / "run", header, **forward_options()) == 0
    output = capsys.readouterr().out
    assert figures(output)["vbc_forward_max_v"] == pytest.approx(0.6001 - 0.85, abs=1e-6)
    assert "vbc_forward_max_v = -0.2" in output
    assert "XQ1 b to c" in worst(output, "vbc_forward")


def test_forward_option_absent_leaves_the_output_unchanged(tmp_path, header, capsys):
    bench = CASES / "soa_forward_hand.sp"
    assert run(bench, tmp_path / "with", header, **forward_options()) == 0
    with_option = capsys.readouterr().out
    assert run(bench, tmp_path / "without", header, netlist=FORWARD, cell="soa_forward") == 0
    without = capsys.readouterr().out

    assert "vbc_forward" not in without and "forward bias" not in without
    assert set(figures(without)) == {"vce_max_v", "mos_lv_max_v"}
    # Compare the command's own lines, which differ only in the run folder
    kept = [line for line in command_lines(with_option)
            if "vbc_forward" not in line and not line.startswith("soa: quad")]
    assert command_lines(without.replace("without", "with")) == kept

    record = json.loads((tmp_path / "without" / "soa.json").read_text())
    assert "vbc_forward_max_v" not in record and set(record["worst"]) == {"vce", "mos_lv"}


@pytest.mark.parametrize("bench, nets, message", [
    ("soa_forward_hand.sp", "if_p,if_x", "net if_x is neither a port nor a net of cell"),
    ("soa_forward_hand.sp", "if_p,LO_P", "net lo_p of cell soa_forward holds no npn13G2 collector"),
    ("soa_forward_hand.sp", "", "--forward-bias names no net"),
    ("soa_forward_hand.sp", "if_p,", "empty net name"),
    ("soa_forward_garbled_raw.sp", "if_p,if_n", "not a number"),
])
def test_forward_option_that_cannot_give_the_figure_fails(tmp_path, header, capsys,
                                                          bench, nets, message):
    assert run(CASES / bench, tmp_path, header, **forward_options(nets)) == 2
    captured = capsys.readouterr()
    assert message in captured.err
    assert " = " not in captured.out
    assert not (tmp_path / "soa.json").exists()
    if "garbled" not in bench:
        assert not (tmp_path / "run.sp").exists()
