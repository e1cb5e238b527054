"""Micromixer schematic build"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from wesmi import conv, stimulus, two_tone
from wesmi.pcell import cmim_farads, rppd_ohms
from wesmi.primitives.hbt_quad import ROWS as QUAD_ROWS
from wesmi.sizing import SizingError, read_toml

SCHEMATICS = Path(__file__).resolve().parent.parent / "xschem"
CELL = "mixer"
PORTS = ("rf", "lo_p", "lo_n", "if_p", "if_n", "iref", "mode", "vcc", "gnd")


def noise_check_values() -> dict:
    """Return the tokens of the noise_check and noise testbenches, in the demanding mode."""
    return {**stimulus.lo_tokens(), "mode_level": f"{conv.MODES['demanding']:g}",
            "rf_ohms": f"{stimulus.SOURCE_OHMS:g}", "source_celsius": "16.85"}


def soa_values(points: int = stimulus.POINTS_PER_PERIOD) -> dict:
    """Return the two-tone tokens of the soa testbench, the iip3 stimulus at its upper level."""
    return {**stimulus.lo_tokens(), **stimulus.tone_tokens(stimulus.UPPER_TONE_DBM),
            "rf_ohms": f"{stimulus.SOURCE_OHMS:g}",
            "tone_crest_periods": str(stimulus.TONE_CREST_PERIODS),
            "tone_stop_periods": str(stimulus.TONE_STOP_PERIODS),
            "tone_step": f"{stimulus.time_step(points):.10g}",
            "tone_stop": f"{stimulus.TONE_STOP_PERIODS * stimulus.lo_period():.10g}"}


# Bench decks: deck name -> (testbench schematic, the bench's own tokens)
TESTBENCHES = {"op": ("op_tb", {}), "startup": ("startup_tb", {}), "soa": ("soa_tb", soa_values()),
               "conv": ("conv_tb", conv.deck_values("demanding")),
               "conv_relaxed": ("conv_tb", conv.deck_values("relaxed")),
               "iip3": ("two_tone_tb", two_tone.deck_values("demanding")),
               "iip3_relaxed": ("two_tone_tb", two_tone.deck_values("relaxed")),
               "iip2": ("two_tone_tb", two_tone.deck_values("demanding", bench="iip2")),
               "leak": ("conv_tb", conv.deck_values("demanding", bench="leak")),
               "leak_relaxed": ("conv_tb", conv.deck_values("relaxed", bench="leak")),
               "region": ("region_tb", {}),
               "noise_check": ("noise_check_tb", noise_check_values()),
               "noise": ("noise_tb", noise_check_values())}
TOKEN = re.compile(r"\{\{([a-z0-9_]+)\}\}")

# Keys of the sizing file: table -> key -> kind. A kind is "length" (a positive
# number in um), "count" (a positive integer), or a dict of sub-keys.
UNIT = {"w": "length", "l": "length"}
SCHEMA = {
    "input_stage": {"nx": "count", "resistor": {**UNIT, "parallel": "count"}},
    "quad": {"nx": "count", "units": "count"},
    "load": {**UNIT, "parallel": "count"},
    "coupling": {"rf": {**UNIT, "units": "count"}, "lo": {**UNIT, "units": "count"},
                 "lo_bias": UNIT},
    "decoupling": {"vb": {**UNIT, "units": "count"}, "lo_cm": {**UNIT, "units": "count"}},
    "reference": {"resistor": UNIT, "nmos": UNIT, "reference": "count", "permanent": "count",
                  "extra": "count", "lo_cm": "count"},
    "turnaround": {"pmos": UNIT, "diode": "count", "output": "count", "lo_cm_pmos": UNIT,
                   "lo_cm_diode": "count", "lo_cm_output": "count"},
    "replica": {"nx": "count", "parallel": "count"},
    "lo_cm_replica": {"nx": "count", "resistor": UNIT},
    "mode_switch": UNIT,
}

# Units of Q1 to Q4 drawn in the schematic, each with its own emitter node
CORE_UNITS = 2

# Units of each of Q5 to Q8. The quad primitive draws one unit of each device in
# each of its rows, and the schematic draws Q5A and Q5B and so on to match.
QUAD_UNITS = len(QUAD_ROWS)

# Least supply ramp time of the port table, which the start-up and soa benches
# apply. A faster ramp lets VB lead the LO common mode, so the input stage pulls
# the tails down while the IF outputs follow the supply: 0.55 us put 1.46 V
# across Q5, and 1.78 V with CCM doubled.
SUPPLY_RAMP = 2e-6

# Least mode high level of the port table, which the start-up bench steps to
MODE_HIGH = 1.0

# Settling and step of the start-up bench, in LO common-mode decoupling time
# constants. A step of a fifth of the time constant failed to converge at the
# mode step at tt, -40 C and 2.375 V, so the step is a tenth.
SETTLING_TIME_CONSTANTS = 40
STEPS_PER_TIME_CONSTANT = 10
TIMING = ("tau", "ramp", "tran_step", "t_settled_from", "t_mode", "t_mode_end", "t_stop_from",
          "t_stop", "ramp_us", "settle_count", "mode_high")


class NetlistError(RuntimeError):
    """xschem failed, or its netlist is not what the schematic should give."""


def check_table(table: dict, schema: dict, where: str):
    """Check TABLE against SCHEMA, naming WHERE in every error."""
    unknown = set(table) - set(schema)
    missing = set(schema) - set(table)
    if unknown:
        raise SizingError(f"{where}: unknown key {', '.join(sorted(unknown))}")
    if missing:
        raise SizingError(f"{where}: missing key {', '.join(sorted(missing))}")
    for key, kind in schema.items():
        value = table[key]
        name = f"{where}.{key}"
        if isinstance(kind, dict):
            if not isinstance(value, dict):
                raise SizingError(f"{name} must be a table")
            check_table(value, kind, name)
        elif kind == "count":
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise SizingError(f"{name} must be a whole number of 1 or more, not {value!r}")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise SizingError(f"{name} must be a positive length in um, not {value!r}")


def read_sizing(path) -> dict:
    sizing = read_toml(path)
    check_table(sizing, SCHEMA, str(path))

    # Hold the quad to the units that the schematic and the quad primitive draw
    units = sizing["quad"]["units"]
    if units != QUAD_UNITS:
        raise SizingError(f"{path}: quad.units = {units}, but the quad primitive draws "
                          f"{QUAD_UNITS} units of each of Q5 to Q8, one in each row, and the "
                          "schematic draws the same")

    # Hold the VB replica to a scaled copy of the input stage
    stage, replica = sizing["input_stage"], sizing["replica"]
    area_ratio = CORE_UNITS * stage["nx"] / replica["nx"]
    resistance_ratio = CORE_UNITS * stage["resistor"]["parallel"] / replica["parallel"]
    if area_ratio != resistance_ratio:
        raise SizingError(f"{path}: the VB replica has 1/{area_ratio:g} of the input stage's "
                          f"emitter area but 1/{resistance_ratio:g} of its conductance, "
                          "so it is no scaled copy")
    return sizing


def number(value: float) -> str:
    """Format a length or count for a netlist, without float noise."""
    return f"{round(value, 6):g}"


def decoupling_time_constant(sizing: dict) -> float:
    """Return the LO common-mode node's R C in seconds, the slowest bias node."""
    cap = sizing["decoupling"]["lo_cm"]
    farads = cap["units"] * cmim_farads(cap["w"], cap["l"])
    ohms = rppd_ohms(sizing["lo_cm_replica"]["resistor"]["w"],
                     sizing["lo_cm_replica"]["resistor"]["l"])
    return ohms * farads


def values(sizing: dict) -> dict:
    """Map every token of the schematics to its text."""
    stage, ref, turn = sizing["input_stage"], sizing["reference"], sizing["turnaround"]
    found = {
        "q_nx": stage["nx"],
        "r_core_w": stage["resistor"]["w"], "r_core_l": stage["resistor"]["l"],
        "r_core_m": stage["resistor"]["parallel"],
        "quad_nx": sizing["quad"]["nx"],
        "load_w": sizing["load"]["w"], "load_l": sizing["load"]["l"],
        "load_m": sizing["load"]["parallel"],
        "r_lo_bias_w": sizing["coupling"]["lo_bias"]["w"],
        "r_lo_bias_l": sizing["coupling"]["lo_bias"]["l"],
        "r_ref_w": ref["resistor"]["w"], "r_ref_l": ref["resistor"]["l"],
        "nmos_l": ref["nmos"]["l"],
        "pmos_l": turn["pmos"]["l"], "pmos_cm_l": turn["lo_cm_pmos"]["l"],
        "replica_nx": sizing["replica"]["nx"],
        "replica_r_m": sizing["replica"]["parallel"],
        "cm_nx": sizing["lo_cm_replica"]["nx"],
        "r_cm_w": sizing["lo_cm_replica"]["resistor"]["w"],
        "r_cm_l": sizing["lo_cm_replica"]["resistor"]["l"],
        "switch_w": sizing["mode_switch"]["w"], "switch_l": sizing["mode_switch"]["l"],
    }

    # Capacitor arrays
    for token, cap in (("c_rf", sizing["coupling"]["rf"]), ("c_lo", sizing["coupling"]["lo"]),
                       ("c_vb", sizing["decoupling"]["vb"]),
                       ("c_cm", sizing["decoupling"]["lo_cm"])):
        found.update({f"{token}_w": cap["w"], f"{token}_l": cap["l"], f"{token}_m": cap["units"]})

    # Multi-finger MOS devices
    fingers = {"m0": (ref["nmos"], ref["reference"]), "m1": (ref["nmos"], ref["permanent"]),
               "m2": (ref["nmos"], ref["extra"]), "m3": (ref["nmos"], ref["lo_cm"]),
               "mp0": (turn["pmos"], turn["diode"]), "mp1": (turn["pmos"], turn["output"]),
               "mp2": (turn["lo_cm_pmos"], turn["lo_cm_diode"]),
               "mp3": (turn["lo_cm_pmos"], turn["lo_cm_output"])}
    for token, (unit, count) in fingers.items():
        found[f"{token}_w"] = unit["w"] * count
        found[f"{token}_ng"] = count

    found.update(startup_timing(sizing))
    return {key: value if isinstance(value, str) else number(value) for key, value in found.items()}


def startup_timing(sizing: dict, steps: int = STEPS_PER_TIME_CONSTANT) -> dict:
    """Return the start-up tokens: the ramp, then settling and mode step in time constants."""
    tau = decoupling_time_constant(sizing)
    counts = {"t_settled_from": SETTLING_TIME_CONSTANTS - 1,
              "t_mode": SETTLING_TIME_CONSTANTS, "t_mode_end": SETTLING_TIME_CONSTANTS + 1,
              "t_stop_from": 2 * SETTLING_TIME_CONSTANTS, "t_stop": 2 * SETTLING_TIME_CONSTANTS + 1}
    found = {token: f"{SUPPLY_RAMP + count * tau:.4g}" for token, count in counts.items()}
    found["tau"] = f"{tau:.4g}"
    found["ramp"] = f"{SUPPLY_RAMP:.4g}"
    found["tran_step"] = f"{tau / steps:.4g}"
    found["ramp_us"] = f"{SUPPLY_RAMP * 1e6:g}"
    found["settle_count"] = str(SETTLING_TIME_CONSTANTS)
    found["mode_high"] = f"{MODE_HIGH:g}"
    return found


def fill(text: str, table: dict, where: str) -> tuple[str, set]:
    """Replace every {{token}} of TEXT, and return the text and the tokens used."""
    used = set(TOKEN.findall(text))
    unknown = used - set(table)
    if unknown:
        raise SizingError(f"{where} uses {', '.join(sorted(unknown))}, which no sizing key gives")
    return TOKEN.sub(lambda match: table[match.group(1)], text), used


def xschem_netlist(schematic: Path, out: Path, subcircuit: bool):
    """Netlist SCHEMATIC with xschem into OUT."""
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on PATH")
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"no xschemrc at {rcfile}; is PDK_ROOT set?")
    schematic, out = Path(schematic).resolve(), Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "-o", str(out.parent), "-N", out.name]
    if subcircuit:
        command += ["--tcl", "set top_is_subckt 1"]
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(command + [str(schematic)], capture_output=True, text=True,
                            env=env, cwd=schematic.parent, timeout=120)
    log = result.stdout + result.stderr
    if result.returncode != 0 or not out.is_file():
        raise NetlistError(f"xschem failed on {schematic}:\n{log}")
    if re.search(r"^\s*(error|symbol not found)", log, re.I | re.M):
        raise NetlistError(f"xschem reported an error on {schematic}:\n{log}")
    return out.read_text()


def check_cell(netlist: str):
    """Refuse a mixer netlist without its ports in order, or with a token or ideal element."""
    header = re.search(rf"^\.subckt {CELL} (.*)$", netlist, re.M)
    if header is None:
        raise NetlistError(f"the netlist has no .subckt {CELL} line")
    ports = tuple(header.group(1).split())
    if ports != PORTS:
        raise NetlistError(f"the mixer's ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    if "{{" in netlist:
        raise NetlistError("a sizing token was left in the netlist")
    body = netlist[header.end():netlist.index(".ends")]
    for line in body.splitlines():
        line = line.strip()
        if line and line[0] not in "*X+":
            raise NetlistError(f"the mixer holds a line that is no kit device: {line}")


def build(sizing_path, build_dir: Path) -> dict:
    """Write the filled schematics, the mixer netlist and the bench decks."""
    sizing = read_sizing(sizing_path)
    table = values(sizing)
    filled = build_dir / "xschem"
    filled.mkdir(parents=True, exist_ok=True)
    shutil.copy(SCHEMATICS / f"{CELL}.sym", filled / f"{CELL}.sym")

    # Fill the cell and insist that it uses every sizing value
    text, used = fill((SCHEMATICS / f"{CELL}.sch").read_text(), table, f"{CELL}.sch")
    unused = set(table) - used - set(TIMING)
    if unused:
        raise SizingError(f"{CELL}.sch uses no token for {', '.join(sorted(unused))}")
    (filled / f"{CELL}.sch").write_text(text)

    # Netlist the cell
    print(f"mixer: netlisting {CELL}.sch from {sizing_path}")
    netlist = xschem_netlist(filled / f"{CELL}.sch", build_dir / "netlist" / f"{CELL}.spice",
                             subcircuit=True)
    check_cell(netlist)

    # Netlist the testbenches to decks
    for bench, (schematic, tokens) in TESTBENCHES.items():
        netlist_bench(bench, schematic, {**table, **tokens}, build_dir)
    return table


def netlist_bench(bench: str, schematic: str, table: dict, build_dir: Path) -> Path:
    """Fill testbench SCHEMATIC from TABLE and netlist it to BUILD_DIR/benches/BENCH.sp.

    The mixer's filled schematic and symbol must already be in BUILD_DIR/xschem.
    """
    source = SCHEMATICS / f"{schematic}.sch"
    text, _ = fill(source.read_text(), table, source.name)
    filled_source = build_dir / "xschem" / f"{bench}_tb.sch"
    filled_source.write_text(text)
    print(f"mixer: netlisting {source.name} to the {bench} deck")
    deck_path = build_dir / "benches" / f"{bench}.sp"
    deck = xschem_netlist(filled_source, deck_path, subcircuit=False)
    if "{{" in deck:
        raise NetlistError(f"a sizing token was left in the {bench} deck")
    return deck_path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Netlist the micromixer and its benches.")
    parser.add_argument("sizing", type=Path, help="sizing file, such as sizing/default.toml")
    parser.add_argument("--build", type=Path, default=Path("build"), help="output folder")
    args = parser.parse_args(argv)
    try:
        table = build(args.sizing, args.build)
    except (SizingError, NetlistError, OSError, subprocess.TimeoutExpired) as error:
        print(f"mixer: {error}", file=sys.stderr)
        return 1
    print(f"mixer: wrote {args.build / 'netlist' / 'mixer.spice'}, start-up time constant "
          f"{table['tau']} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
