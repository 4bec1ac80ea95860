"""Age points: lifetime, stress temperature, pin probabilities and eta (architecture section 1).
The hash of an age point (with the kit's stress constants) is written into every netlist and
Liberty fragment made for it; merge refuses fragments whose hashes differ (second review of the
plan, case 2)."""
from __future__ import annotations

import hashlib
import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import stress
from .kit import ROOT, ConfigError, Kit, load_pad


@dataclass(frozen=True)
class Corner:
    name: str
    temp_k: float
    lifetime_s: float


@dataclass
class AgePoint:
    source: str
    probabilities: dict[str, float]
    eta_raw: dict
    corners: dict[str, Corner]

    @property
    def eta_ref(self) -> stress.EtaRef:
        return stress.eta_ref_from_toml({"eta": self.eta_raw})

    def nbti(self, kit: Kit) -> stress.NbtiParams:
        return stress.nbti_params_from_toml(kit.raw)

    def corner(self, name: str) -> Corner:
        if name not in self.corners:
            raise ConfigError(f"{self.source}: no corner {name!r} (has {sorted(self.corners)})")
        return self.corners[name]

    def describe(self, corner: Corner, kit_name: str | None = None) -> dict:
        """What the corner's models depend on besides the sources: for a fresh corner only its
        temperature; for an aged one also probabilities and eta. With kit_name, only the
        probabilities of pins that the kit's pads have (the age point holds both kits' pins)."""
        d = {"corner": corner.name, "temp_k": corner.temp_k, "lifetime_s": corner.lifetime_s}
        if corner.lifetime_s > 0:
            pins = kit_pins(kit_name) if kit_name is not None else set(self.probabilities)
            d["probabilities"] = {pin: p for pin, p in sorted(self.probabilities.items())
                                  if pin in pins}
            d["eta"] = {k: v for k, v in sorted(self.eta_raw.items()) if k != "source"}
        return d

    def hash(self, corner: Corner, kit_raw: dict | None = None) -> str:
        d = self.describe(corner, kit_raw["name"] if kit_raw is not None else None)
        if kit_raw is not None and corner.lifetime_s > 0:
            d["nbti"] = kit_raw.get("nbti")
            d["oxide"] = kit_raw.get("oxide")
        text = json.dumps(d, sort_keys=True, separators=(",", ":"))
        return hashlib.sha256(text.encode()).hexdigest()[:16]


def kit_pins(kit_name: str) -> set[str]:
    """The pin names of every pad file of the kit (pads/<kit>/*.toml)."""
    folder = ROOT / "pads" / kit_name
    files = sorted(folder.glob("*.toml"))
    if not files:
        raise ConfigError(f"unknown kit {kit_name!r}: no pad files in pads/{kit_name}")
    pins: set[str] = set()
    for f in files:
        pins |= set(load_pad(kit_name, f.stem).pins)
    return pins


def all_pins() -> set[str]:
    """The pin names of every pad file of every kit."""
    pins: set[str] = set()
    for folder in sorted((ROOT / "pads").iterdir()):
        if folder.is_dir():
            pins |= kit_pins(folder.name)
    return pins


def load_agepoint(path: Path | str = ROOT / "agepoints" / "default.toml",
                  overrides: dict | None = None) -> AgePoint:
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"no age point file {path}")
    raw = tomllib.loads(path.read_text())
    unknown = set(raw) - {"probabilities", "eta", "corners"}
    if unknown:
        raise ConfigError(f"{path.name}: unknown key(s) {sorted(unknown)}")
    for key in ("probabilities", "eta", "corners"):
        if key not in raw:
            raise ConfigError(f"{path.name}: missing [{key}]")
    probs = {k: float(v) for k, v in raw["probabilities"].items()}
    if overrides:
        probs.update(overrides.get("probabilities", {}))
    known = all_pins()
    for pin, p in probs.items():
        if pin not in known:
            raise ConfigError(f"{path.name}: probability given for {pin!r}, which is no pin of "
                              "any pad file (pads/*/*.toml)")
        if not (0.0 <= p <= 1.0) or math.isnan(p):
            raise ConfigError(f"{path.name}: probability of {pin} is {p}, outside [0, 1]")
    corners = {}
    for c in raw["corners"]:
        if set(c) != {"name", "temp_k", "lifetime_s"}:
            raise ConfigError(f"{path.name}: a corner has name, temp_k, lifetime_s: {c}")
        if not c["temp_k"] > 0:
            raise ConfigError(f"{path.name}: corner {c['name']} temperature {c['temp_k']} K")
        if c["lifetime_s"] < 0:
            raise ConfigError(f"{path.name}: corner {c['name']} lifetime {c['lifetime_s']} s")
        corners[c["name"]] = Corner(c["name"], float(c["temp_k"]), float(c["lifetime_s"]))
    stress.eta_ref_from_toml(raw)          # refuses a garbled eta early
    return AgePoint(path.name, probs, raw["eta"], corners)
