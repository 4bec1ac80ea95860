"""Duty cycle per PMOS (duty_drift.duty, architecture section 6) against a hand count read from
the kit's netlist, and dVth of one PMOS by hand (the NBTI paper, Section III.2, Eqs. (3)-(5)).

Hand reading of $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi (MOS nodes are
d g s b):

sg13g2_IOPadOut4mA: xgatelu is sg13g2_GateLevelUpInv, two sg13g2_LevelUpInv (xngate_levelup ->
ngate, xpgate_levelup -> pgate), both with i = c2p. In sg13g2_LevelUpInv:
  xp_i_inv  (i_n   i      vdd)    i_n = not c2p; on when c2p = 0
  xn_lvld_n (vss   i_n    lvld_n) pulls lvld_n low when i_n = 1, i.e. c2p = 0
  xn_lvld   (lvld  i      vss)    pulls lvld low when c2p = 1
  xp_lvld_n (iovdd lvld   lvld_n) on when lvld = 0, i.e. c2p = 1
  xp_lvld   (lvld  lvld_n iovdd)  on when lvld_n = 0, i.e. c2p = 0
  xp_lvld_n_inv (iovdd lvld_n o)  on when lvld_n = 0, i.e. c2p = 0; o = not lvld_n = not c2p
so ngate = pgate = not c2p; xpclamp (sg13g2_Clamp_P2N2D) PMOS gates are pgate: on when c2p = 1,
pulling pad to iovdd (pad follows c2p, design review R1).
sg13g2_IOPadIn: sg13g2_LevelDown xp_hvinv (vdd padres padres_n) on when pad = 0; xp_lvinv
(p2c padres_n vdd) on when padres_n = 0, i.e. pad = 1.
"""

import math
import tomllib
from pathlib import Path

import pytest

from duty_drift import characterise, duty, kit as kitmod, netlist
from duty_drift.agepoint import load_agepoint
from duty_drift.duty import DutyError
from duty_drift.kit import Pad

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
OUT4 = "sg13g2_IOPadOut4mA"
IN = "sg13g2_IOPadIn"
STRESS_K = 400.0

P_C2P = 0.3      # probability that c2p = 1 (its active level)
P_PAD = 0.3

# ps at c2p = 0.3: P(c2p = 1) = 0.3, P(c2p = 0) = 0.7
HAND_OUT4 = {
    # gate pgate = not c2p: low (on) when c2p = 1
    "xpclamp.xclamp_g0_r0": 0.3,
    "xpclamp.xclamp_g0_r1": 0.3,
    "xpclamp.xclamp_g1_r0": 0.3,
    "xpclamp.xclamp_g1_r1": 0.3,
}
for _ls in ("xgatelu.xngate_levelup", "xgatelu.xpgate_levelup"):
    HAND_OUT4.update({
        f"{_ls}.xp_i_inv": 0.7,        # gate c2p, source vdd: on when c2p = 0
        f"{_ls}.xp_lvld_n": 0.3,       # gate lvld, pulled low by xn_lvld when c2p = 1
        f"{_ls}.xp_lvld": 0.7,         # gate lvld_n, pulled low by xn_lvld_n when c2p = 0
        f"{_ls}.xp_lvld_n_inv": 0.7,   # gate lvld_n, low when c2p = 0
    })
HAND_IN = {
    "xleveldown.xp_hvinv": 0.7,        # gate padres, on when pad = 0
    "xleveldown.xp_lvinv": 0.3,        # gate padres_n = not pad, on when pad = 1
}


@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit(KIT)


def fresh_netlist(kit, cell, folder: Path):
    prep = netlist.prepare(kit, cell)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.sp"
    path.write_text(netlist.render(prep, {}, [f"{cell} fresh, test netlist"]))
    return prep, path


@pytest.fixture(scope="module")
def eol_shifts(kit, tmp_path_factory):
    """characterise.shifts_for at the eol corner of agepoints/default.toml (c2p = 0.3): one
    duty.compute at 400 K (its DeviceDuty list) and the shift per PMOS."""
    age = load_agepoint()
    assert age.probabilities["c2p"] == P_C2P
    corner = age.corner("eol")
    pad = kitmod.load_pad(KIT, OUT4)
    prep = netlist.prepare(kit, OUT4)
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(characterise, "BUILD", tmp_path_factory.mktemp("build"))
        shifted = characterise.shifts_for(kit, pad, prep, age, corner, "duty")
    return age, corner, {d.path: d for d in shifted.duties}, shifted.shifts_v


@pytest.mark.ngspice
def test_out4ma_duty_hand_count(eol_shifts):
    _, corner, duties, _ = eol_shifts
    assert corner.temp_k == STRESS_K
    assert set(duties) == set(HAND_OUT4)            # no PMOS missing, none extra
    for path, ps in HAND_OUT4.items():
        assert duties[path].ps == pytest.approx(ps, abs=1e-12), path


@pytest.mark.ngspice
def test_out4ma_duty_swaps_with_probability(kit, eol_shifts, tmp_path):
    """c2p = 0.7 after c2p = 0.3: every ps becomes 1 - ps (0.3 <-> 0.7), so a swap of ps and
    1 - ps in duty.compute shows in one order or the other."""
    _, _, duties_03, _ = eol_shifts
    pad = kitmod.load_pad(KIT, OUT4)
    prep, path = fresh_netlist(kit, OUT4, tmp_path)
    duties_07, _ = duty.compute(kit, pad, prep, path, {"c2p": 0.7}, STRESS_K, tmp_path / "op")
    by_path = {d.path: d for d in duties_07}
    for p, ps in HAND_OUT4.items():
        assert by_path[p].ps == pytest.approx(1.0 - ps, abs=1e-12), p
        assert by_path[p].ps != pytest.approx(duties_03[p].ps, abs=0.1), p


@pytest.mark.ngspice
def test_iopadin_duty_hand_count(kit, tmp_path):
    pad = kitmod.load_pad(KIT, IN)
    prep, path = fresh_netlist(kit, IN, tmp_path)
    duties, _ = duty.compute(kit, pad, prep, path, {"pad": P_PAD}, STRESS_K, tmp_path / "op")
    by_path = {d.path: d for d in duties}
    assert set(by_path) == set(HAND_IN)
    for p, ps in HAND_IN.items():
        assert by_path[p].ps == pytest.approx(ps, abs=1e-12), p
    # xp_hvinv is a thick-oxide PMOS on the 1.2 V supply: stressed at |Vgs| = vdd
    assert by_path["xleveldown.xp_hvinv"].stress_vgs_v == pytest.approx(1.2, abs=1e-3)


# legal patterns and refusals (no ngspice)

def test_legal_patterns_out4ma_hand_values():
    pad = kitmod.load_pad(KIT, OUT4)
    pats = duty.legal_patterns(pad, {"c2p": P_C2P})
    assert [(p.values, p.probability) for p in pats] == [
        ({"c2p": 0, "pad": 0}, pytest.approx(0.7, abs=1e-15)),
        ({"c2p": 1, "pad": 1}, pytest.approx(0.3, abs=1e-15))]
    assert math.fsum(p.probability for p in pats) == pytest.approx(1.0, abs=1e-15)


def test_legal_patterns_two_pins_active_low_sum_to_one():
    # a two-input pad of the made-up kit nokit: a active high P = 0.3, b active low P = 0.8
    # (P(b = 0) = 0.8). By hand: (0,0) 0.7*0.8 = 0.56, (0,1) 0.7*0.2 = 0.14,
    # (1,0) 0.3*0.8 = 0.24, (1,1) 0.3*0.2 = 0.06; sum 1.
    pins = {"a": {"direction": "input", "domain": "vdd", "active": "high"},
            "b": {"direction": "input", "domain": "vdd", "active": "low"}}
    pad = Pad("nokit", "two", ["a", "b"], pins, [])
    pats = {tuple(p.values.values()): p.probability
            for p in duty.legal_patterns(pad, {"a": 0.3, "b": 0.8})}
    hand = {(0, 0): 0.56, (0, 1): 0.14, (1, 0): 0.24, (1, 1): 0.06}
    assert set(pats) == set(hand)
    for k, v in hand.items():
        assert pats[k] == pytest.approx(v, abs=1e-15), k
    assert math.fsum(pats.values()) == pytest.approx(1.0, abs=1e-15)
    # both orders of unequal values: swapping the two probabilities changes the patterns
    swapped = {tuple(p.values.values()): p.probability
               for p in duty.legal_patterns(pad, {"a": 0.8, "b": 0.3})}
    assert swapped[(0, 0)] == pytest.approx(0.2 * 0.3, abs=1e-15)


@pytest.mark.parametrize("p", [1.0000001, -1e-7, float("nan")])
def test_probability_outside_0_1_refused(p):
    pad = kitmod.load_pad(KIT, OUT4)
    with pytest.raises(DutyError, match="probability of c2p"):
        duty.legal_patterns(pad, {"c2p": p})


@pytest.mark.parametrize("p", [0.0, 1.0])
def test_probability_at_limits_accepted(p):
    pad = kitmod.load_pad(KIT, OUT4)
    pats = duty.legal_patterns(pad, {"c2p": p})
    assert math.fsum(x.probability for x in pats) == pytest.approx(1.0, abs=1e-15)


def test_missing_pin_probability_refused(kit, tmp_path):
    pad = kitmod.load_pad(KIT, OUT4)
    with pytest.raises(DutyError, match="no probability given for pin c2p"):
        duty.legal_patterns(pad, {"pad": 0.3})
    # the same through compute, before any simulation
    with pytest.raises(DutyError, match="no probability"):
        duty.compute(kit, pad, None, tmp_path / "absent.sp", {}, STRESS_K, tmp_path / "op")


# dVth of one PMOS by hand, Eqs. (3)-(5)

DEVICE = "xpclamp.xclamp_g0_r0"
K_B_EV_PER_K = 8.617333262e-5          # Boltzmann constant, eV/K
EPS_OX = 3.9 * 8.8541878128e-12        # F/m; cancels in the ratio below


def _toml(rel):
    with open(ROOT / rel, "rb") as fh:
        return tomllib.load(fh)


def f_eq5(vth_v, vgs_v, tox_nm, temp_k, e0_v_per_nm, ea_ev):
    """Tox * sqrt(Cox * (Vgs - Vth)) * exp(Eox / E0) * exp(-Ea / kT), Eox = (Vgs - Vth) / Tox."""
    tox_m = tox_nm * 1e-9
    cox = EPS_OX / tox_m
    return (tox_m * math.sqrt(cox * (vgs_v - vth_v))
            * math.exp((vgs_v - vth_v) / tox_nm / e0_v_per_nm)
            * math.exp(-ea_ev / (K_B_EV_PER_K * temp_k)))


@pytest.mark.ngspice
def test_dvth_by_hand_xclamp_g0_r0(eol_shifts):
    age, corner, duties, shifts = eol_shifts
    d = duties[DEVICE]
    print(f"\n{OUT4} {DEVICE} at {corner.name} ({corner.temp_k:g} K): ps {d.ps}, "
          f"|Vgs| {d.stress_vgs_v:.6f} V, |Vth0| {d.vth0_v:.6f} V (duty.compute .op)")
    assert d.model == "sg13_hv_pmos"
    assert d.ps == pytest.approx(0.3, abs=1e-12)
    assert d.stress_vgs_v == pytest.approx(3.3, abs=1e-3)
    assert 0.2 < d.vth0_v < 1.0

    kit_doc = _toml("kits/ihp-sg13g2.toml")
    age_doc = _toml("agepoints/default.toml")
    tox_nm = kit_doc["oxide"]["thick"]["tox_nm"]
    e0, ea = kit_doc["nbti"]["e0_v_per_nm"], kit_doc["nbti"]["ea_ev"]
    ref = age_doc["eta"]
    # Eq. (3): xi(ps) = sqrt(ps) / (0.27 sqrt(ps) + 0.28)
    xi = math.sqrt(d.ps) / (0.27 * math.sqrt(d.ps) + 0.28)
    # Eq. (5) carries eta from the reference device and temperature to this device and 400 K
    eta = ref["eta_v_per_s4"] * (
        f_eq5(d.vth0_v, d.stress_vgs_v, tox_nm, corner.temp_k, e0, ea)
        / f_eq5(ref["vth_v"], ref["vgs_v"], ref["tox_nm"], ref["temp_k"], e0, ea))
    # Eq. (4): dVth = eta * xi * t^(1/4)
    hand = eta * xi * corner.lifetime_s ** 0.25
    print(f"  hand: xi {xi:.6f}, eta {eta:.6e} V s^-1/4, t^1/4 {corner.lifetime_s ** 0.25:.4f}, "
          f"dVth {hand * 1e3:.4f} mV; shifts_for {shifts[DEVICE] * 1e3:.4f} mV")
    assert shifts[DEVICE] == pytest.approx(hand, abs=1e-9)
    assert 0.0 < hand < 0.5
