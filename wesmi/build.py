"""Cell builder"""

import argparse
import importlib
import sys
import tomllib
from pathlib import Path

from wesmi import kit as kits
from wesmi.magic import Cell, MagicError
from wesmi.pcell import PCellError
from wesmi.primitives.guard_ring import GuardRing, enclose, ringed_netlist
from wesmi.primitives.lo_route import LoRoute
from wesmi.primitives.wiring import snap

# Primitive classes by the name that a sizing file gives, each in its own module. The LO
# route is no group of its own: a sizing entry adds it to a ringed group with its lo_route key.
GROUPS = {"hbt_quad": "HbtQuad", "hbt_unit": "HbtUnit", "hbt_mirror": "HbtMirror",
          "rppd_array": "RppdArray", "cmim_array": "CmimArray"}
LO_PORTS = ("lo_p", "lo_n")


class SizingError(ValueError):
    """A sizing entry names an unknown primitive or key, or is malformed."""


def read_sizing(path: Path) -> dict:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read sizing file {path}: {error}") from error
    if not data:
        raise SizingError(f"sizing file {path} names no cell")
    for name, entry in data.items():
        if not isinstance(entry, dict) or "primitive" not in entry:
            raise SizingError(f"{path}: [{name}] has no primitive")
    return data


def primitive_class(primitive: str):
    """Import the class that draws PRIMITIVE from wesmi.primitives."""
    if primitive not in GROUPS:
        raise SizingError(f"wesmi has no primitive '{primitive}'")
    module = importlib.import_module(f"wesmi.primitives.{primitive}")
    return getattr(module, GROUPS[primitive])


def read_route(name: str, route, ring, group):
    """Return the LoRoute that a sizing entry's lo_route table asks for, or None."""
    if route is None:
        return None
    if not isinstance(route, dict) or set(route) != {"length", "bends"}:
        raise SizingError(f"[{name}] lo_route must be a table of length and bends, not {route}")
    if ring is None:
        raise SizingError(f"[{name}] lo_route starts at a guard ring, and the entry has no guard_ring")
    if not set(LO_PORTS) <= set(group.ports):
        raise SizingError(f"[{name}] lo_route needs a group with LO inputs, and "
                          f"{type(group).__name__} has none")
    try:
        return LoRoute(**route)
    except MagicError as error:
        raise SizingError(f"[{name}] {error}") from error


def build_cell(name: str, entry: dict, kit, build: Path):
    """Draw cell NAME and write its GDS and its netlist under BUILD."""
    entry = dict(entry)
    primitive = entry.pop("primitive")
    ring = entry.pop("guard_ring", None)
    route = entry.pop("lo_route", None)
    if primitive not in GROUPS:
        raise SizingError(f"[{name}] names primitive '{primitive}', which wesmi does not have")
    try:
        group = primitive_class(primitive)(name=name, **entry)
    except TypeError as error:
        raise SizingError(f"[{name}]: {error}") from error
    route = read_route(name, route, ring, group)

    # Draw the group, and its ring where the sizing asks for one
    cell = Cell(name)
    options = {} if route is None else {"lo_labels": False}
    drawn = group.draw(cell, kit, build / "pcell", standalone=ring is None, **options)
    if ring is None:
        netlist = group.netlist()
    else:
        if not isinstance(ring, dict) or set(ring) - {"spacing", "ring"} or "spacing" not in ring:
            raise SizingError(f"[{name}] guard_ring must be a table of spacing and ring, not {ring}")
        for key, value in ring.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizingError(f"[{name}] guard_ring {key} = {value!r} is not a length in um")
        guard = GuardRing(ring.get("ring", 0.5))
        outer = enclose(cell, drawn, guard, ring["spacing"])
        netlist = ringed_netlist(group)

        # Feed the group's LO inputs through the shielded route
        if route is not None:
            route.draw(cell, group.lo_tracks, outer, snap(guard.ring * 1000), drawn.ground_straps)

    gds = cell.write(build / "gds" / f"{name}.gds", build / "magic" / name, kit)
    spice = build / "netlist" / f"{name}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(netlist)
    return gds, spice


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Build layouts and netlists from sizing files.")
    parser.add_argument("sizing", nargs="+", type=Path)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--only", nargs="*", default=None, help="cells to build")
    args = parser.parse_args(argv)

    try:
        kit = kits.load()
        for path in args.sizing:
            for name, entry in read_sizing(path).items():
                if args.only is not None and name not in args.only:
                    continue
                print(f"build: {name} from {path}", flush=True)
                gds, spice = build_cell(name, entry, kit, args.build.resolve())
                print(f"build: {name} wrote {gds.name} and {spice.name}", flush=True)
    except (kits.KitError, SizingError, PCellError, MagicError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
