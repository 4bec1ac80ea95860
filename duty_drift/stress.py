"""NBTI threshold shift of a PMOS: the NBTI paper, Section III.2, Eqs. (3)-(5).

Reading of Eq. (3): the extracted "where ξ(ps) = p0.27p" with the lines "s +0.28" and "s"
is read as a fraction whose subscripts s drop to lines of their own and whose radical signs
over p_s leave no glyph of their own: numerator 'p' + 's' = sqrt(ps), denominator '0.27p' +
's +0.28' = 0.27*sqrt(ps) + 0.28; Eq. (4) repeats the same tokens. So xi(ps) = sqrt(ps)/(0.27*sqrt(ps)
+ 0.28): 0 at ps = 0, rising in ps, and 1.69 / 1.19 at ps = 0.76 / 0.24 as design review R2.

Candidate readings of the same tokens, and the paper's own statements (Sections III-V):
  (a) sqrt(ps) / (0.27*sqrt(ps) + 0.28)   radicals over each ps (the reading used)
  (b) ps / (0.27*ps + 0.28)               no radicals, both p letters
  (c) sqrt(ps / (0.27*ps + 0.28))         one radical over the whole fraction
The paper states only that the shift depends on ps (Section III.3), that the largest shift is
50 mV after ten years (Section III.2, read as ps = 1, where eta is calibrated, so only
xi(ps)/xi(1) reaches a device), and that ps comes from input probabilities by logic simulation;
all three readings are 0 at ps = 0 and rise in ps, so none of these statements tells them
apart. xi(ps)/xi(1) at ps = 0.3 is 0.704 (a), 0.457 (b), 0.676 (c); at ps = 0.5, 0.826, 0.663,
0.814. The tokens (two p, two subscripts s: one on the line of "+0.28", the denominator's, one
alone, the numerator's) place a p_s in the numerator and one in the denominator, as (a) and (b)
do; (c) has its radical outside the fraction. Between (a) and (b) they do not decide: a radical
sign may extract as a letter (Eq. (3)'s sqrt(kf*N0/kr) is the lone 'q' line above it) or not at
all. (a) is used, as in the plan's design review (R2's 1.69 and 1.19); (b) would make the
end-of-life shift at ps = 0.3 0.65 times (a)'s. The reading is a choice among these, stated here.

Model: dVth = eta * xi(ps) * t^(1/4) (Eq. (4)). Eq. (5), eta = A*Tox*sqrt(Cox*(Vgs - Vth))
* exp(Eox/E0) * exp(-Ea/(k*T)) with Eox = (Vgs - Vth)/Tox and Cox = eps_ox/Tox, carries A
from a stated reference device and temperature (EtaRef) to each device (review R6).
Vgs and Vth are magnitudes (PMOS: |Vgs| of the stress bias, |Vth0|); volts, nm, kelvin,
seconds. Vgs <= Vth is no stress: eta = 0.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Any, Mapping

# Boltzmann constant in eV/K (CODATA 2018, exact since the 2019 SI).
K_BOLTZMANN_EV_PER_K = 8.617333262e-5
# SiO2 permittivity: epsroxo = 3.9 in the kit's PSP cards, epsrox = 3.9 in the PTM 90 nm
# cards. It cancels in eta(dev)/eta(ref), since both devices use the same value.
EPS_OX_F_PER_M = 3.9 * 8.8541878128e-12


def _real(name: str, value: Any) -> float:
    """The value as a float; ValueError naming the input if it is not a finite number."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} = {value!r} is not a number")
    value = float(value)
    if math.isnan(value):
        raise ValueError(f"{name} is NaN")
    if math.isinf(value):
        raise ValueError(f"{name} = {value} is not finite")
    return value


def _probability(name: str, value: Any) -> float:
    value = _real(name, value)
    if not 0.0 <= value <= 1.0:
        raise ValueError(f"{name} = {value!r} is outside [0, 1]")
    return value


def _positive(name: str, value: Any) -> float:
    value = _real(name, value)
    if value <= 0.0:
        raise ValueError(f"{name} = {value!r} must be > 0")
    return value


def _non_negative(name: str, value: Any) -> float:
    value = _real(name, value)
    if value < 0.0:
        raise ValueError(f"{name} = {value!r} must be >= 0")
    return value


@dataclass(frozen=True)
class EtaRef:
    """eta at a stated reference device and stress temperature, with its source."""

    eta_v_per_s4: float  # V s^-1/4
    vgs_v: float  # |Vgs| of the stress bias
    vth_v: float  # |Vth0|
    tox_nm: float
    temp_k: float
    source: str

    def __post_init__(self) -> None:
        _positive("eta_v_per_s4", self.eta_v_per_s4)
        vgs = _non_negative("vgs_v", self.vgs_v)
        vth = _non_negative("vth_v", self.vth_v)
        _positive("tox_nm", self.tox_nm)
        _positive("temp_k", self.temp_k)
        if vgs <= vth:
            raise ValueError(
                f"vgs_v = {vgs} <= vth_v = {vth}: the reference device is not stressed"
            )
        if not isinstance(self.source, str) or not self.source.strip():
            raise ValueError("source is empty")


@dataclass(frozen=True)
class NbtiParams:
    """Field and activation constants of Eq. (5), with their source."""

    e0_v_per_nm: float
    ea_ev: float
    source: str

    def __post_init__(self) -> None:
        _positive("e0_v_per_nm", self.e0_v_per_nm)
        _non_negative("ea_ev", self.ea_ev)
        if not isinstance(self.source, str) or not self.source.strip():
            raise ValueError("source is empty")


def xi(ps: float) -> float:
    """Duty factor of Eq. (3): sqrt(ps) / (0.27*sqrt(ps) + 0.28), ps in [0, 1]."""
    ps = _probability("ps", ps)
    root = math.sqrt(ps)
    return root / (0.27 * root + 0.28)


def _log_f(vth_v: float, vgs_v: float, tox_nm: float, temp_k: float,
           params: NbtiParams) -> float:
    """log of Tox*sqrt(Cox*(Vgs - Vth))*exp(Eox/E0)*exp(-Ea/(k*T)), Vgs > Vth, SI inside."""
    overdrive_v = vgs_v - vth_v
    tox_m = tox_nm * 1e-9
    cox_f_per_m2 = EPS_OX_F_PER_M / tox_m
    eox_v_per_nm = overdrive_v / tox_nm
    return (math.log(tox_m)
            + 0.5 * math.log(cox_f_per_m2 * overdrive_v)
            + eox_v_per_nm / params.e0_v_per_nm
            - params.ea_ev / (K_BOLTZMANN_EV_PER_K * temp_k))


def eta(vth0_v: float, vgs_v: float, tox_nm: float, temp_k: float,
        ref: EtaRef, params: NbtiParams) -> float:
    """eta of Eq. (5) in V s^-1/4 at a device's |Vth0|, stress |Vgs|, Tox and temperature.

    eta = ref.eta_v_per_s4 * f(dev)/f(ref); 0 where vgs_v <= vth0_v (not stressed).
    """
    vth0_v = _non_negative("vth0_v", vth0_v)
    vgs_v = _non_negative("vgs_v", vgs_v)
    tox_nm = _positive("tox_nm", tox_nm)
    temp_k = _positive("temp_k", temp_k)
    if vgs_v <= vth0_v:
        return 0.0
    log_ratio = (_log_f(vth0_v, vgs_v, tox_nm, temp_k, params)
                 - _log_f(ref.vth_v, ref.vgs_v, ref.tox_nm, ref.temp_k, params))
    return ref.eta_v_per_s4 * math.exp(log_ratio)


def delta_vth(ps: float, lifetime_s: float, vth0_v: float, vgs_v: float, tox_nm: float,
              temp_k: float, ref: EtaRef, params: NbtiParams) -> float:
    """|Vth| shift in volts after lifetime_s at stress probability ps (Eq. (4))."""
    duty = xi(ps)
    lifetime_s = _non_negative("lifetime_s", lifetime_s)
    eta_v_per_s4 = eta(vth0_v, vgs_v, tox_nm, temp_k, ref, params)
    return eta_v_per_s4 * duty * lifetime_s ** 0.25


# TOML readers: each takes the document parsed by tomllib and reads one section.

def _section(doc: Mapping[str, Any], path: tuple[str, ...],
             numbers: tuple[str, ...]) -> dict[str, Any]:
    """The section at path with exactly the keys numbers + ('source',); ValueError else."""
    where = ".".join(path)
    node: Any = doc
    for depth, key in enumerate(path):
        if not isinstance(node, Mapping) or key not in node:
            raise ValueError(f"missing section [{'.'.join(path[:depth + 1])}]")
        node = node[key]
    if not isinstance(node, Mapping):
        raise ValueError(f"[{where}] is not a table")
    allowed = set(numbers) | {"source"}
    for key in node:
        if key not in allowed:
            raise ValueError(f"unknown key {key!r} in [{where}]")
    for key in (*numbers, "source"):
        if key not in node:
            raise ValueError(f"missing key {key!r} in [{where}]")
    out: dict[str, Any] = {}
    for key in numbers:
        out[key] = _real(f"[{where}] {key}", node[key])
    source = node["source"]
    if not isinstance(source, str) or not source.strip():
        raise ValueError(f"[{where}] source must be a non-empty string")
    out["source"] = source
    return out


def eta_ref_from_toml(doc: Mapping[str, Any]) -> EtaRef:
    """EtaRef from the [eta] section of an age-point file (agepoints/*.toml)."""
    sec = _section(doc, ("eta",),
                   ("eta_v_per_s4", "vgs_v", "vth_v", "tox_nm", "temp_k"))
    return EtaRef(**sec)


def nbti_params_from_toml(doc: Mapping[str, Any]) -> NbtiParams:
    """NbtiParams from the [nbti] section of a kit file (kits/*.toml)."""
    sec = _section(doc, ("nbti",), ("e0_v_per_nm", "ea_ev"))
    return NbtiParams(**sec)


def tox_nm_from_toml(kit_doc: Mapping[str, Any], oxide_class: str) -> float:
    """tox_nm of [oxide.<oxide_class>] in a kit file (kits/*.toml)."""
    sec = _section(kit_doc, ("oxide", oxide_class), ("tox_nm",))
    return _positive(f"[oxide.{oxide_class}] tox_nm", sec["tox_nm"])
