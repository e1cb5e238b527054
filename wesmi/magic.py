"""Magic Tcl writer"""

import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from wesmi.kit import Kit
from wesmi.pcell import Footprint

GRID_NM = 5
# Magic's metal6 and metal7 are TopMetal1 and TopMetal2, and v5 and v6 the TopVias
METALS = ("m1", "m2", "m3", "m4", "m5", "m6", "m7")
CUTS = ("v1", "v2", "v3", "v4", "v5", "v6", "psc")
DIFFUSIONS = ("psd",)
LAYER_NAMES = {"m1": "metal1", "m2": "metal2", "m3": "metal3", "m4": "metal4", "m5": "metal5",
               "m6": "metal6", "m7": "metal7", "psd": "psd"}
DONE = "wesmi-magic done"


class MagicError(ValueError):
    """A shape is malformed or off grid, or Magic failed."""


def on_grid(*values):
    """Refuse a coordinate that is not a whole number of nm on the drawing grid."""
    for value in values:
        if not isinstance(value, int) or isinstance(value, bool):
            raise MagicError(f"coordinate {value!r} is not a whole number of nm")
        if value % GRID_NM:
            raise MagicError(f"coordinate {value} nm is off the {GRID_NM} nm grid")


@dataclass(frozen=True)
class Box:
    """A rectangle in nanometres."""
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        on_grid(self.x0, self.y0, self.x1, self.y1)
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise MagicError(f"box {self} has no area: its width or height is zero or negative")

    @classmethod
    def around(cls, x, y, width, height):
        return cls(x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return ((self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2)

    def grow(self, margin):
        return Box(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    def tcl(self):
        return " ".join(f"{value / 1000:.3f}um" for value in (self.x0, self.y0, self.x1, self.y1))


@dataclass
class Drawn:
    """What a drawn group tells the level above: its Activ extent and its gnd straps."""
    activ: Box
    ground_straps: list = field(default_factory=list)


def ring_boxes(outer: Box, width: int):
    """Split a closed ring of WIDTH inside OUTER into four boxes."""
    if width <= 0:
        raise MagicError(f"ring width {width} nm is not positive")
    if 2 * width >= min(outer.width, outer.height):
        raise MagicError(f"ring width {width} nm leaves no opening in {outer}")
    return [Box(outer.x0, outer.y0, outer.x1, outer.y0 + width),
            Box(outer.x0, outer.y1 - width, outer.x1, outer.y1),
            Box(outer.x0, outer.y0 + width, outer.x0 + width, outer.y1 - width),
            Box(outer.x1 - width, outer.y0 + width, outer.x1, outer.y1 - width)]


class Cell:
    """A flat Magic cell of placed PCells and painted shapes, written to GDS."""

    def __init__(self, name: str):
        if not name.replace("_", "").isalnum():
            raise MagicError(f"cell name '{name}' must be letters, digits and underscores")
        self.name = name
        self.sources = {}
        self.instances = []
        self.shapes = []
        self.cuts = []
        self.labels = []

    def place(self, footprint: Footprint, x: int, y: int, mirror: bool = False):
        """Place a PCell with its origin at X, Y, mirrored about the x axis if asked."""
        on_grid(x, y)
        self.sources[footprint.cell] = footprint.gds
        self.instances.append((footprint.cell, x, y, mirror))

    def paint(self, layer: str, box: Box):
        if layer in CUTS:
            self.cuts.append((layer, box))
        elif layer in METALS or layer in DIFFUSIONS:
            self.shapes.append((layer, box))
        else:
            raise MagicError(f"wesmi paints no layer '{layer}'")

    def label(self, name: str, layer: str, box: Box):
        """Label port NAME on LAYER; each port is labelled once."""
        if layer not in LAYER_NAMES:
            raise MagicError(f"port {name} is on '{layer}', which is not a metal or diffusion")
        if any(existing == name for existing, _, _ in self.labels):
            raise MagicError(f"port {name} is labelled twice in {self.name}")
        self.labels.append((name, layer, box))

    def tcl(self, gds: Path) -> str:
        lines = [f"# {self.name}, written by wesmi.magic",
                 "crashbackups stop", "drc off", "gds readonly true", "gds rescale false"]
        lines += ["if {[catch {"]
        lines += [f"gds read {path}" for path in self.sources.values()]

        # Stop if a PCell was not read, since getcell would place an empty cell
        for cell in self.sources:
            lines.append(f"if {{[cellname list exists {cell}] eq 0}} {{ error {{{cell} was not read}} }}")
        lines.append(f"load {self.name} -silent")

        # Place the PCells
        for cell, x, y, mirror in self.instances:
            at = f"{x / 1000:.3f}um {y / 1000:.3f}um"
            lines += [f"box {at} {at}",
                      f"getcell {cell} {'v ' if mirror else ''}child 0 0 parent {at}"]

        # Paint metal and diffusion before the cuts, which must stay on top
        for layer, box in self.shapes + self.cuts:
            lines += [f"box {box.tcl()}", f"paint {layer}"]

        # Label the ports
        for number, (name, layer, box) in enumerate(self.labels, start=1):
            lines += [f"box {box.tcl()}",
                      f"label {name} FreeSans 0.1um 0 0 0 c {LAYER_NAMES[layer]}",
                      f"port make {number}"]

        lines += ["select top cell", f"gds write {gds}",
                  "} problem]} { puts \"wesmi-magic error: $problem\"; quit -noprompt }",
                  f"puts \"{DONE}\"", "quit -noprompt"]
        return "\n".join(lines) + "\n"

    def write(self, gds: Path, workdir: Path, kit: Kit) -> Path:
        """Run Magic in batch in WORKDIR and write GDS."""
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        gds = Path(gds).resolve()
        gds.parent.mkdir(parents=True, exist_ok=True)
        for stale in (workdir / f"{self.name}.mag", gds):
            stale.unlink(missing_ok=True)

        missing = [str(path) for path in self.sources.values() if not Path(path).is_file()]
        if missing:
            raise MagicError(f"{self.name} places cells from missing GDS files: {', '.join(missing)}")

        script = workdir / f"{self.name}.tcl"
        script.write_text(self.tcl(gds))
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), script.name]
        try:
            result = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                                    timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MagicError(f"Magic did not write {gds.name}: {error}") from error
        (workdir / "magic.out").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or DONE not in result.stdout or not gds.is_file():
            errors = [line for line in result.stdout.splitlines() if "error" in line.lower()]
            raise MagicError(f"Magic did not write {gds.name}: {' '.join(errors[-3:]) or 'no output'}"
                             f" (see {workdir / 'magic.out'})")
        return gds
