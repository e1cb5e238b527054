"""Cell builder"""

import argparse
import dataclasses
import importlib
import sys
from pathlib import Path

from wesmi import kit as kits
from wesmi.magic import Cell, MagicError
from wesmi.pcell import PCellError
from wesmi.primitives.guard_ring import GuardRing, enclose, ringed_netlist
from wesmi.primitives.lo_route import LoRoute
from wesmi.primitives.wiring import snap
from wesmi.sizing import SizingError, read_toml

# Primitive classes by the name that a sizing file gives, each in its own module. The LO
# route is no group of its own: a sizing entry adds it to a ringed group with its lo_route key.
GROUPS = {"hbt_quad": "HbtQuad", "hbt_unit": "HbtUnit", "hbt_mirror": "HbtMirror",
          "rppd_array": "RppdArray", "cmim_array": "CmimArray"}
LO_PORTS = ("lo_p", "lo_n")


def read_sizing(path: Path) -> dict:
    data = read_toml(path)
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
        raise SizingError(f"lo_route must be a table of length and bends, not {route}", "lo_route")
    if ring is None:
        raise SizingError("lo_route starts at a guard ring, and the entry has no guard_ring",
                          "lo_route")
    if not set(LO_PORTS) <= set(group.ports):
        raise SizingError(f"lo_route needs a group with LO inputs, and {type(group).__name__} has none",
                          "lo_route")
    return LoRoute(**route)


def make_group(primitive: str, name: str, entry: dict):
    """Return the primitive's group for ENTRY, refusing a key that the primitive has no field for."""
    if primitive not in GROUPS:
        raise SizingError(f"primitive = '{primitive}' names a primitive that wesmi does not have",
                          "primitive")
    group_class = primitive_class(primitive)
    keys = {field.name for field in dataclasses.fields(group_class)} - {"name"}
    unknown = sorted(set(entry) - keys)
    if unknown:
        raise SizingError(f"{primitive} has no key {', '.join(unknown)}; it takes "
                          f"{', '.join(sorted(keys))}, guard_ring and lo_route", unknown[0])
    return group_class(name=name, **entry)


def build_cell(name: str, entry: dict, kit, build: Path):
    """Draw cell NAME and write its GDS and its netlist under BUILD.

    Every refusal names the cell, and a sizing refusal also its key.
    """
    try:
        return draw_cell(name, entry, kit, build)
    except SizingError as error:
        raise SizingError(f"[{name}] {error}", error.key) from error
    except (MagicError, PCellError) as error:
        raise type(error)(f"[{name}] {error}") from error


def draw_cell(name: str, entry: dict, kit, build: Path):
    """Draw one cell from its sizing entry, refusing by key alone."""
    entry = dict(entry)
    primitive = entry.pop("primitive")
    ring = entry.pop("guard_ring", None)
    route = entry.pop("lo_route", None)
    group = make_group(primitive, name, entry)
    route = read_route(name, route, ring, group)
    if ring is not None:
        if not isinstance(ring, dict) or set(ring) - {"spacing", "ring"} or "spacing" not in ring:
            raise SizingError(f"guard_ring must be a table of spacing and ring, not {ring}",
                              "guard_ring")
        guard = GuardRing(ring.get("ring", 0.5))

    # Draw the group, and its ring where the sizing asks for one
    cell = Cell(name)
    options = {} if route is None else {"lo_labels": False}
    drawn = group.draw(cell, kit, build / "pcell", standalone=ring is None, **options)
    if ring is None:
        netlist = group.netlist()
    else:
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
