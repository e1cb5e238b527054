"""Node-voltage page of the mixer"""

import importlib.util
import re

import pytest

from conftest import CASES, ROOT
from wesmi import mixer, soa
from wesmi.pcell import rppd_ohms

spec = importlib.util.spec_from_file_location("node_voltages", ROOT / "doc" / "node_voltages.py")
node_voltages = importlib.util.module_from_spec(spec)
spec.loader.exec_module(node_voltages)

CORNERS = {"tt": {"process": "tt", "vdd": 2.5, "temp": 27},
           "slow": {"process": "ss", "hbt": "wcs", "res": "wcs", "cap": "wcs", "vdd": 2.375,
                    "temp": 85}}


def synthetic():
    """Two corners of a cell whose largest VCE and MOS pair move between devices."""
    hbts = [soa.Device(name, "npn13g2", {"c": "vcc", "b": "vb", "e": "gnd", "s": "gnd"})
            for name in ("XQ1", "XQ2")]
    mos = [soa.Device("XM1", "sg13_lv_nmos", {"d": "vb", "g": "vb", "s": "gnd", "b": "gnd"}),
           soa.Device("XM2", "sg13_lv_pmos", {"d": "vb", "g": "vb", "s": "vcc", "b": "vcc"})]
    cell = soa.Cell("mixer", ("vcc", "gnd"), (*hbts, *mos), ("vcc", "gnd", "vb"))

    def hbt(vce):
        return {"VCE": vce, "VBE": 0.8, "VCB": vce - 0.8}

    def pmos(largest):
        return {"VDS": largest, "VGS": -0.9, "VGB": -0.9, "VDB": -0.5, "VSB": 0.0, "VGD": 0.0}

    def nmos(largest):
        return {"VDS": 0.6, "VGS": 0.6, "VGB": largest, "VDB": 0.6, "VSB": 0.0, "VGD": 0.0}

    def mode(vce1, vce2, vgb1, vds2):
        return {"nodes": {"vcc": 2.5, "gnd": 0.0, "vb": 0.8},
                "devices": {"XQ1": hbt(vce1), "XQ2": hbt(vce2), "XM1": nmos(vgb1),
                            "XM2": pmos(vds2)}}

    results = {"tt": {"demanding": mode(1.1, 0.9, 0.7, -1.25),
                      "relaxed": mode(1.0, 1.0, 0.7, -0.8)},
               "slow": {"demanding": mode(0.8, 1.3, 1.0, -0.9),
                        "relaxed": mode(0.9, 1.2, 0.7, -0.8)}}
    return cell, results


def section(page, title):
    start = page.index(title)
    end = page.find("\n~~~", start + len(title) + 1 + len(title))
    return page[start:] if end < 0 else page[start:end]


def test_page_marks_the_largest_vce_and_mos_pair_of_each_corner():
    cell, results = synthetic()
    print("writing the page of a synthetic result")
    page = node_voltages.write_page(cell, CORNERS, results, "python3 doc/node_voltages.py",
                                    "2026-12-22", "build/netlist/mixer.spice", "0123abcd",
                                    "build/benches/soa.sp", "4567cdef",
                                    {"vce": 1.5, "mos_lv": 1.32})
    demanding_hbt = section(page, "npn13G2 devices in the demanding mode")
    assert "``XQ1``, VCE, **1.100**, 0.800" in demanding_hbt
    assert ", VCE, 0.900, **1.300**" in demanding_hbt
    assert demanding_hbt.count("**") == 4
    assert ("is 1.300 V, the VCE of ``XQ2`` at the slow corner, against the limit of 1.5 V"
            in demanding_hbt)

    demanding_mos = section(page, "lv MOS devices in the demanding mode")
    assert "``XM2``, VDS, **-1.250**, -0.900" in demanding_mos
    assert ", VGB, 0.700, **1.000**" in demanding_mos
    assert "is 1.250 V, the VDS of ``XM2`` at the tt corner" in demanding_mos

    relaxed_hbt = section(page, "npn13G2 devices in the relaxed mode")
    assert "``XQ1``, VCE, **1.000**, 0.900" in relaxed_hbt
    assert ", VCE, **1.000**, **1.200**" in relaxed_hbt
    assert relaxed_hbt.count("**") == 6
    assert "is 1.200 V, the VCE of ``XQ2`` at the slow corner" in relaxed_hbt


def test_page_says_it_is_generated_and_names_its_command_and_inputs():
    cell, results = synthetic()
    page = node_voltages.write_page(cell, CORNERS, results, "python3 doc/node_voltages.py --jobs 2",
                                    "2026-12-22", "build/netlist/mixer.spice", "0123abcd",
                                    "build/benches/soa.sp", "4567cdef")
    assert page.startswith("Node voltages\n=============\n")
    assert "The page is generated" in page and "2026-12-22" in page
    assert "    python3 doc/node_voltages.py --jobs 2\n" in page
    assert "``build/netlist/mixer.spice`` (SHA-256 of its cards ``0123abcd``)" in page
    assert "``build/benches/soa.sp`` (SHA-256 of its cards ``4567cdef``)" in page
    assert "slow, ss, wcs, wcs, wcs, 2.375 V, 85 C" in page
    assert "tt, tt, typical, typical, typical, 2.5 V, 27 C" in page
    assert '"Net", "tt", "slow"' in page and "``vb``, 0.800, 0.800" in page
    assert "against the limit" not in page


@pytest.fixture(scope="module")
def default_build(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    print("netlisting the default sizing")
    mixer.build(ROOT / "sizing" / "default.toml", build)
    return build


def test_committed_page_was_made_from_the_current_netlist(default_build):
    page = (ROOT / "doc" / "node_voltages.rst").read_text()
    digests = re.findall(r"SHA-256 of its cards ``([0-9a-f]{16})``", page)
    print(f"page digests {digests}")
    assert digests == [node_voltages.content_digest(default_build / "netlist" / "mixer.spice"),
                       node_voltages.content_digest(default_build / "benches" / "soa.sp")]


def test_digest_skips_comments_only(tmp_path):
    first, second, third = (tmp_path / name for name in ("a.spice", "b.spice", "c.spice"))
    first.write_text("** sch_path: /one/mixer.sch\nXQ1 c b e s npn13G2 Nx=2\n")
    second.write_text("** sch_path: /two/mixer.sch\nXQ1 c b e s npn13G2 Nx=2\n")
    third.write_text("** sch_path: /one/mixer.sch\nXQ1 c b e s npn13G2 Nx=1\n")
    assert node_voltages.content_digest(first) == node_voltages.content_digest(second)
    assert node_voltages.content_digest(first) != node_voltages.content_digest(third)


def test_generator_runs_every_corner_of_the_mixer(tmp_path, kit, default_build):
    out = tmp_path / "node_voltages.rst"
    assert node_voltages.main(["--netlist", str(default_build / "netlist" / "mixer.spice"),
                               "--bench", str(default_build / "benches" / "soa.sp"),
                               "--build", str(tmp_path / "runs"),
                               "--out", str(out), "--jobs", "2"]) == 0
    page = out.read_text()
    for name in ("tt", "slow", "fast", "cold"):
        assert (tmp_path / "runs" / name / "soa_op_relaxed.raw").is_file()
    for device in ("XQC1", "XQ5A", "XMP3", "XMINVP"):
        assert f"``{device}``, V" in page
    assert page.count("against the limit of 1.5 V") == 2
    assert page.count("against the limit of 1.32 V") == 2


def test_generator_fails_without_both_operating_points(tmp_path, kit, capsys, default_build):
    bench = tmp_path / "demanding_only.sp"
    bench.write_text((default_build / "benches" / "soa.sp").read_text().replace(
        "write soa_op_relaxed.raw", "write soa_dc_relaxed.raw"))
    out = tmp_path / "node_voltages.rst"
    netlist = default_build / "netlist" / "mixer.spice"
    assert node_voltages.main(["--netlist", str(netlist), "--bench", str(bench),
                               "--build", str(tmp_path / "runs"), "--out", str(out)]) == 2
    assert "no soa_op_relaxed.raw" in capsys.readouterr().err
    assert not out.exists()
    assert node_voltages.main(["--netlist", str(tmp_path / "absent.spice"), "--bench", str(bench),
                               "--build", str(tmp_path / "runs"), "--out", str(out)]) == 2
    assert "absent.spice" in capsys.readouterr().err


def test_committed_page_agrees_with_a_hand_calculation_of_the_load_drop():
    # By hand: each input-stage unit carries its emitter resistor's drop over
    # half an rppd unit of the sizing, and each load carries on average half of
    # the two branches' current, 1.5 mA through 200 ohm, so about 0.3 V.
    page = (ROOT / "doc" / "node_voltages.rst").read_text()
    demanding = page[:page.index("Relaxed mode\n")]

    def net(name):
        match = re.search(rf"^   ``{name}``, ([-0-9.]+),", demanding, re.M)
        assert match, f"no tt value for {name}"
        return float(match.group(1))

    sizing = mixer.read_sizing(ROOT / "sizing" / "default.toml")
    resistor, load = sizing["input_stage"]["resistor"], sizing["load"]
    unit_ohms = rppd_ohms(resistor["w"], resistor["l"]) / resistor["parallel"]
    branch = 2 * (net("e1a") - net("input")) / unit_ohms
    drop = net("vcc") - net("if_p")
    print(f"branch current {branch * 1e3:.3f} mA, load drop {drop:.3f} V")
    assert drop == pytest.approx(rppd_ohms(load["w"], load["l"]) * branch, rel=0.03)
