# ============================================================================
# corners.py                        Corner table for runs outside signoff
# ============================================================================

import dataclasses
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "censa.limits.toml"


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res_scale: float = 1.0
    cap_scale: float = 1.0
    wire_cap: float = 0.15e-15

    def params(self):
        return {"vdd": self.vdd, "res_scale": self.res_scale, "cap_scale": self.cap_scale, "wire_cap": self.wire_cap}


# ----------------------------------------------------------------------------
# Crossings of the specification's ranges
# ----------------------------------------------------------------------------
# These are run once by hand outside CI. Each pairs one end of a range with
# the other end of another, where the three signed-off corners keep them apart.

CROSSINGS = (
    Corner("slow_cold",          "ss", 0.665, -40, 1.2, 1.2),
    Corner("fast_hot_low",       "ff", 0.665, 110, 0.8, 0.8),
    Corner("typical_passive_hi", "tt", 0.700,  25, 1.2, 1.2),
    Corner("typical_passive_lo", "tt", 0.700,  25, 0.8, 0.8),
    Corner("slow_passive_lo",    "ss", 0.665, 110, 0.8, 0.8),
    Corner("fast_passive_hi",    "ff", 0.735, -40, 1.2, 1.2),
)


def crossing_of(corner):
    """The name of the crossing whose process, supply, temperature and passives the corner has, else None.

    The wire load is not compared, so that a crossing with its wires doubled
    is still that crossing.
    """
    key = lambda item: (item.process, round(item.vdd, 6), round(item.temp, 3), round(item.res_scale, 6),
                        round(item.cap_scale, 6))
    return next((item.name for item in CROSSINGS if key(item) == key(corner)), None)


def signed_off():
    """The corners of the specification's limits file, in its order."""
    table = tomllib.loads(LIMITS.read_text())
    found = []
    for entry in table["corner"]:
        params = entry.get("params", {})
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            float(params.get("res_scale", 1.0)), float(params.get("cap_scale", 1.0)),
                            float(params.get("wire_cap", 0.15e-15))))
    return tuple(found)


def by_name(name):
    for corner in (*signed_off(), *CROSSINGS):
        if corner.name == name:
            return corner
    raise KeyError(f"no corner named {name!r}")
