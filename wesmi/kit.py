"""Process kit paths"""

import os
from dataclasses import dataclass
from pathlib import Path

KNOWN_KITS = ("ihp-sg13g2",)


class KitError(RuntimeError):
    """The kit is unknown, or missing from PDK_ROOT."""


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def klayout(self) -> Path:
        return self.root / "libs.tech" / "klayout"

    @property
    def magicrc(self) -> Path:
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def ngspice(self) -> Path:
        return self.root / "libs.tech" / "ngspice"

    @property
    def spiceinit(self) -> Path:
        return self.ngspice / ".spiceinit"

    @property
    def models(self) -> Path:
        return self.ngspice / "models"

    def required(self):
        return (self.klayout / "tech" / "sg13g2.lyt", self.magicrc, self.spiceinit,
                self.models / "cornerHBT.lib")


def load(name: str = "ihp-sg13g2", pdk_root: str | None = None) -> Kit:
    """Return the kit NAME under PDK_ROOT, or raise KitError."""
    if name not in KNOWN_KITS:
        raise KitError(f"unknown kit '{name}': wesmi draws for {', '.join(KNOWN_KITS)} only")

    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")

    kit = Kit(name, Path(root) / name)
    missing = [str(path) for path in kit.required() if not path.is_file()]
    if missing:
        raise KitError(f"kit '{name}' is missing from {root}: no {', '.join(missing)}")
    return kit
