"""Kit and pad descriptions: kits/<kit>.toml and pads/<kit>/<cell>.toml. Unknown keys are refused."""
from __future__ import annotations

import math
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class ConfigError(Exception):
    pass


def expand(path: str) -> str:
    if "$PDK_ROOT" in path and not os.environ.get("PDK_ROOT"):
        raise ConfigError("PDK_ROOT is not set; the kits live under $PDK_ROOT")
    return os.path.expandvars(path)


def _check_keys(table: dict, allowed: set[str], where: str, required: set[str] | None = None):
    unknown = set(table) - allowed
    if unknown:
        raise ConfigError(f"{where}: unknown key(s) {sorted(unknown)}")
    missing = (required if required is not None else allowed) - set(table)
    if missing:
        raise ConfigError(f"{where}: missing key(s) {sorted(missing)}")


KIT_KEYS = {"name", "cell_spice", "liberty_ref", "liberty_ref_corner", "diode_models",
            "model_dir", "models", "process", "supplies", "devices", "osdi",
            "oxide", "nbti", "spice_options", "switch_level", "spiceinit", "transient",
            "nominal_supply", "refine_rule", "surrogate"}
# Arc classes of the transient settings: a combinational arc from the core to the pad, one from
# the pad into the core (into a lower supply than its related pin's), an enable, a disable.
STEP_CLASSES = ("core_to_pad", "pad_to_core", "three_state_enable", "three_state_disable")
KIT_REQUIRED = {"name", "cell_spice", "liberty_ref", "model_dir", "models", "process", "supplies", "devices"}


@dataclass
class Kit:
    name: str
    raw: dict
    cell_spice: str
    liberty_ref: str
    diode_models: str
    model_dir: str
    models: list[tuple[str, str]]
    osdi: list[str]
    process: str
    supplies: dict[str, float]
    substrate: str
    devices: dict[str, dict]
    spice_options: str
    spiceinit: list[str] = field(default_factory=list)   # lines of the kit's own ngspice
                                                          # start-up file that every run uses
    # per arc class (STEP_CLASSES): a transient's max step is its stop time over this count
    steps_per_stop: dict[str, float] = field(default_factory=dict)
    # the core supply whose volts are the Liberty's nom_voltage (the kit's Liberty's own)
    nominal_supply: str = "vdd"
    # how a cell that misses its bound refines the grid (characterise.refine_axes)
    refine_rule: str = "both"


def load_kit(name: str) -> Kit:
    path = ROOT / "kits" / f"{name}.toml"
    if not path.is_file():
        raise ConfigError(f"unknown kit {name!r}: no {path.relative_to(ROOT)}")
    raw = tomllib.loads(path.read_text())
    _check_keys(raw, KIT_KEYS, str(path.relative_to(ROOT)), KIT_REQUIRED)
    if raw["name"] != name:
        raise ConfigError(f"{path.name}: name {raw['name']!r} is not {name!r}")
    supplies = dict(raw["supplies"])
    substrate = supplies.pop("substrate", "")
    for dev, spec in raw["devices"].items():
        _check_keys(spec, {"kind", "oxide", "inner"}, f"{path.name} devices.{dev}")
        if spec["kind"] not in ("pmos", "nmos"):
            raise ConfigError(f"{path.name} devices.{dev}: kind {spec['kind']!r}")
    steps = raw.get("transient", {})
    _check_keys(steps, {"steps_per_stop"}, f"{path.name} transient", set())
    steps = steps.get("steps_per_stop", {})
    _check_keys(steps, set(STEP_CLASSES), f"{path.name} transient.steps_per_stop", set())
    for cls, n in steps.items():
        if isinstance(n, bool) or not isinstance(n, (int, float)) or not 1 <= n < math.inf:
            raise ConfigError(f"{path.name} transient.steps_per_stop.{cls}: {n!r} is not a "
                              "count of at least 1")
    models = [tuple(m) for m in raw["models"]]
    for m in models:
        if len(m) != 2:
            raise ConfigError(f"{path.name}: a models row is [file, section], got {m!r}")
    return Kit(
        name=name, raw=raw,
        cell_spice=expand(raw["cell_spice"]),
        liberty_ref=expand(raw["liberty_ref"]),
        diode_models=expand(raw.get("diode_models", "")),
        model_dir=expand(raw["model_dir"]),
        models=models,
        osdi=[expand(p) for p in raw.get("osdi", [])],
        process=raw["process"],
        supplies={k: float(v) for k, v in supplies.items()},
        substrate=substrate,
        devices=raw["devices"],
        spice_options=raw.get("spice_options", ""),
        spiceinit=list(raw.get("spiceinit", [])),
        steps_per_stop={k: float(v) for k, v in steps.items()},
        nominal_supply=_nominal_supply(raw, supplies, path.name),
        refine_rule=_refine_rule(raw, path.name),
    )


def _refine_rule(raw: dict, where: str) -> str:
    rule = raw.get("refine_rule", "both")
    if rule not in ("both", "edges"):
        raise ConfigError(f"{where}: refine_rule {rule!r} is not both or edges")
    return rule



def _nominal_supply(raw: dict, supplies: dict, where: str) -> str:
    name = raw.get("nominal_supply", "vdd")
    if name not in supplies:
        raise ConfigError(f"{where}: nominal_supply {name!r} is not one of the supplies")
    return name


PAD_KEYS = {"cell", "ports", "pins", "arcs"}
PAD_OPTIONAL = {"static", "open"}
PIN_KEYS = {"direction", "domain", "active", "function", "follows", "three_state"}
STATIC_KEYS = {"level", "domain"}
ARC_KEYS = {"related_pin", "pin", "timing_sense", "timing_type", "settle_ns_per_pf",
            "settle_base_ns"}
# when: the kit's timing group of the pad's one characterised mode, where the kit's Liberty has
# several for the arc (sky130 gpiov2); written on the arc and used to find the kit's grid
ARC_OPTIONAL = {"when"}


@dataclass
class Pad:
    kit: str
    cell: str
    ports: list[str]
    pins: dict[str, dict]
    arcs: list[dict]
    # static control pins (architecture section 2, design review R8): pin -> {"level": 0 or 1,
    # "domain": supply net}; held at level * that supply's volts in every deck
    static: dict[str, dict] = field(default_factory=dict)
    # analog ports that the design leaves unconnected: port -> why the bench leaves it open
    open: dict[str, str] = field(default_factory=dict)

    def inputs(self) -> list[str]:
        return [p for p, s in self.pins.items() if s["direction"] == "input"]

    def outputs(self) -> list[str]:
        return [p for p, s in self.pins.items() if s["direction"] in ("output", "inout")]

    def three_state(self) -> list[str]:
        """Pins with a three-state driver: they follow the driver while it is enabled and are
        held by the board, with their own probability, while it is disabled (R1)."""
        return [p for p, s in self.pins.items() if "three_state" in s]


def load_pad(kit: str, cell: str) -> Pad:
    path = ROOT / "pads" / kit / f"{cell}.toml"
    if not path.is_file():
        raise ConfigError(f"unknown pad {cell!r} of kit {kit!r}: no {path.relative_to(ROOT)}")
    raw = tomllib.loads(path.read_text())
    where = str(path.relative_to(ROOT))
    _check_keys(raw, PAD_KEYS | PAD_OPTIONAL, where, PAD_KEYS)
    if raw["cell"] != cell:
        raise ConfigError(f"{where}: cell {raw['cell']!r} is not {cell!r}")
    for pin, spec in raw["pins"].items():
        unknown = set(spec) - PIN_KEYS
        if unknown:
            raise ConfigError(f"{where} pins.{pin}: unknown key(s) {sorted(unknown)}")
        if spec.get("direction") not in ("input", "output", "inout"):
            raise ConfigError(f"{where} pins.{pin}: direction must be input, output or inout")
        if spec["direction"] == "inout" and "three_state" not in spec:
            raise ConfigError(f"{where} pins.{pin}: an inout pin states its three_state")
        if spec["direction"] == "input" and "three_state" in spec:
            raise ConfigError(f"{where} pins.{pin}: an input pin has no three_state driver")
        if "three_state" in spec:
            if spec.get("active") not in ("high", "low"):
                raise ConfigError(f"{where} pins.{pin}: a three-state pin states the level the "
                                  "board holds while it is disabled (active = \"high\" or "
                                  "\"low\")")
            if "follows" not in spec:
                raise ConfigError(f"{where} pins.{pin}: a three-state pin states the pin it "
                                  "follows while enabled (follows)")
        if "follows" in spec and spec["follows"] not in raw["pins"]:
            raise ConfigError(f"{where} pins.{pin}: follows {spec['follows']!r}, not a pin")
        if "domain" not in spec:
            raise ConfigError(f"{where} pins.{pin}: no domain")
        if spec["direction"] == "input" and spec.get("active") not in ("high", "low"):
            raise ConfigError(f"{where} pins.{pin}: an input pin states its active level "
                              "(active = \"high\" or \"low\")")
        if pin not in raw["ports"]:
            raise ConfigError(f"{where} pins.{pin}: not a port of the cell")
    for arc in raw["arcs"]:
        _check_keys(arc, ARC_KEYS | ARC_OPTIONAL, f"{where} arcs", ARC_KEYS)
        if "when" in arc and not (isinstance(arc["when"], str) and arc["when"].strip()):
            raise ConfigError(f"{where} arcs: when is a Liberty condition, got {arc['when']!r}")
        for end in ("related_pin", "pin"):
            if arc[end] not in raw["pins"]:
                raise ConfigError(f"{where} arcs: {end} {arc[end]!r} is not a pin")
    static = raw.get("static", {})
    for pin, spec in static.items():
        if not isinstance(spec, dict):
            raise ConfigError(f"{where} static.{pin}: a table of level and domain, got {spec!r}")
        _check_keys(spec, STATIC_KEYS, f"{where} static.{pin}")
        if type(spec["level"]) is not int or spec["level"] not in (0, 1):
            raise ConfigError(f"{where} static.{pin}: level is 0 or 1, got {spec['level']!r}")
        if not isinstance(spec["domain"], str) or not spec["domain"]:
            raise ConfigError(f"{where} static.{pin}: domain names a supply net")
        if pin in raw["pins"]:
            raise ConfigError(f"{where} static.{pin}: also a signal pin ([pins.{pin}]); a pin "
                              "is static or a signal, not both")
        if pin not in raw["ports"]:
            raise ConfigError(f"{where} static.{pin}: not a port of the cell")
    opened = raw.get("open", {})
    for port, why in opened.items():
        if not isinstance(why, str) or not why.strip():
            raise ConfigError(f"{where} open.{port}: states why the bench leaves it open")
        if port in raw["pins"] or port in static:
            raise ConfigError(f"{where} open.{port}: also a signal or static pin")
        if port not in raw["ports"]:
            raise ConfigError(f"{where} open.{port}: not a port of the cell")
    return Pad(kit, cell, list(raw["ports"]), raw["pins"], raw["arcs"], dict(static),
               dict(opened))
