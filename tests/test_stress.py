"""Stress model of the NBTI paper, Section III.2 (duty_drift.stress). No ngspice."""

import copy
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from duty_drift import stress

ROOT = Path(__file__).resolve().parents[1]
TEN_YEARS_S = 3.1536e8  # 365 d


def _load(rel):
    with open(ROOT / rel, "rb") as fh:
        return tomllib.load(fh)


@pytest.fixture(scope="module")
def kit():
    return _load("kits/ihp-sg13g2.toml")


@pytest.fixture(scope="module")
def agepoint():
    return _load("agepoints/default.toml")


@pytest.fixture(scope="module")
def ref(agepoint):
    return stress.eta_ref_from_toml(agepoint)


@pytest.fixture(scope="module")
def params(kit):
    return stress.nbti_params_from_toml(kit)


# xi(ps), Eq. (3)

def test_xi_zero_at_ps_zero():
    assert stress.xi(0.0) == 0.0


def test_xi_rises_monotonically():
    values = [stress.xi(p) for p in np.linspace(0.0, 1.0, 1001)]
    assert all(b > a for a, b in zip(values, values[1:]))


def test_xi_hand_value_at_ps_0p3():
    # sqrt(0.3) = 0.5477226; 0.5477226 / (0.27*0.5477226 + 0.28) = 0.5477226 / 0.4278851
    assert stress.xi(0.3) == pytest.approx(1.280069, abs=1e-6)


def test_xi_design_review_figures():
    # design review R2: xi 1.69 at ps = 0.76 and 1.19 at ps = 0.24
    assert round(stress.xi(0.76), 2) == 1.69
    assert round(stress.xi(0.24), 2) == 1.19


# eta, Eq. (5), and the calibration

def test_calibration_round_trip(ref, params):
    # The paper's device at ps = 1, ten years, 400 K: 50 mV (Section III.2).
    assert (ref.vgs_v, ref.vth_v, ref.temp_k) == (1.0, 0.2, 400.0)
    dv = stress.delta_vth(1.0, TEN_YEARS_S, 0.2, 1.0, ref.tox_nm, 400.0, ref, params)
    assert abs(dv - 0.050) < 1e-9


def test_eta_at_reference_is_eta_ref(ref, params):
    got = stress.eta(ref.vth_v, ref.vgs_v, ref.tox_nm, ref.temp_k, ref, params)
    assert got == pytest.approx(ref.eta_v_per_s4, rel=1e-12)


def test_arrhenius_ratio_at_one_device(kit, ref, params):
    # design review R6: dV(T1)/dV(T2) = exp(-Ea/k*(1/T1 - 1/T2)), thin-oxide PMOS at 1.2 V
    tox = stress.tox_nm_from_toml(kit, "thin")
    t1, t2 = 400.0, 358.0
    dv1 = stress.delta_vth(0.5, 3e8, 0.35, 1.2, tox, t1, ref, params)
    dv2 = stress.delta_vth(0.5, 3e8, 0.35, 1.2, tox, t2, ref, params)
    k = stress.K_BOLTZMANN_EV_PER_K
    assert dv1 / dv2 == pytest.approx(math.exp(-params.ea_ev / k * (1 / t1 - 1 / t2)), rel=1e-12)
    assert dv1 > dv2


def test_arrhenius_hand_ratio_350k_400k_named_device(kit, ref, params):
    # sg13g2_IOPadOut4mA xgatelu.xpgate_levelup.xp_lvld (sg13_hv_pmos, Tox 6.945 nm): |Vth0|
    # 0.5238 V, |Vgs| 3.3 V, ps 0.70 (reports/first-cells.md, PMOS inventory at eol).
    # Ea/k = 0.49 eV / 8.617333262e-5 eV/K = 5686.2139 K; 1/350 - 1/400 = 3.5714286e-4 /K;
    # ratio dV(350 K)/dV(400 K) = exp(-5686.2139 * 3.5714286e-4) = exp(-2.0307907) = 0.1312317.
    # dV(400 K): eta_ref 2.0636262e-4 * sqrt(6.945/2.15) 1.7972848 * sqrt(2.7762/0.8) 1.8628607
    #   * exp((2.7762/6.945 - 0.8/2.15)/0.335) 1.0860321 = 7.5036223e-4 V s^-1/4;
    #   * xi(0.7) 1.6538110 * (3e8)^(1/4) 131.607401 = 0.1633192 V; at 350 K 0.0214327 V.
    tox = stress.tox_nm_from_toml(kit, "thick")
    dv_400 = stress.delta_vth(0.7, 3e8, 0.5238, 3.3, tox, 400.0, ref, params)
    dv_350 = stress.delta_vth(0.7, 3e8, 0.5238, 3.3, tox, 350.0, ref, params)
    assert dv_400 == pytest.approx(0.1633192, abs=2e-7)
    assert dv_350 == pytest.approx(0.0214327, abs=2e-7)
    assert dv_350 / dv_400 == pytest.approx(0.1312317, abs=2e-7)


def test_paper_eta_over_life_full_eq5(ref, params):
    # Section III.2 check: eta(t = 10 y)/eta(0), Vgs = 1.0 V, |Vth| 200 mV -> 250 mV.
    # Full Eq. (5) at Tox 2.15 nm, E0 0.335 V/nm:
    # sqrt(0.75/0.80) * exp(-0.05/(2.15*0.335)) = 0.968246 * 0.932934 = 0.903310
    ratio = (stress.eta(0.25, 1.0, 2.15, 400.0, ref, params)
             / stress.eta(0.20, 1.0, 2.15, 400.0, ref, params))
    assert ratio == pytest.approx(0.903310, abs=1e-6)


def test_paper_eta_over_life_97pct_is_the_sqrt_factor(ref, params):
    # The paper's "about 97%" is the sqrt(Cox*(Vgs - Vth)) factor alone: 0.968246.
    # The full Eq. (5) ratio without its field factor exp(dEox/E0) gives that figure back.
    full = (stress.eta(0.25, 1.0, 2.15, 400.0, ref, params)
            / stress.eta(0.20, 1.0, 2.15, 400.0, ref, params))
    field = math.exp(((1.0 - 0.25) - (1.0 - 0.20)) / 2.15 / params.e0_v_per_nm)
    sqrt_only = full / field
    assert sqrt_only == pytest.approx(0.968246, abs=1e-6)
    assert round(sqrt_only, 2) == 0.97
    assert round(full, 2) == 0.90


@pytest.mark.parametrize("vth_a, vth_b", [(0.30, 0.50), (0.50, 0.30), (0.62, 0.71), (0.71, 0.62)])
def test_higher_vth_gives_smaller_shift(kit, ref, params, vth_a, vth_b):
    for oxide, vgs in (("thin", 1.2), ("thick", 3.3)):
        tox = stress.tox_nm_from_toml(kit, oxide)
        dv_a = stress.delta_vth(0.4, 3e8, vth_a, vgs, tox, 400.0, ref, params)
        dv_b = stress.delta_vth(0.4, 3e8, vth_b, vgs, tox, 400.0, ref, params)
        assert (dv_a < dv_b) == (vth_a > vth_b)


def test_hand_delta_vth_thick_pmos(kit, ref, params):
    # sg13_hv_pmos (Tox 6.945 nm), |Vth0| 0.65 V, |Vgs| 3.3 V, 400 K, ps 0.3, t 3e8 s;
    # reference 2.15 nm, 1.0 V, 0.2 V, 400 K, eta_ref 2.063626e-4 V s^-1/4.
    #   sqrt(6.945/2.15)               = 1.797285
    #   sqrt((3.3-0.65)/(1.0-0.2))     = 1.820027
    #   exp((2.65/6.945 - 0.8/2.15)/0.335) = exp(0.0282879) = 1.028692
    #   eta = 2.063626e-4 * 3.364962   = 6.944023e-4 V s^-1/4
    #   dV  = 6.944023e-4 * xi(0.3) 1.280069 * (3e8)^(1/4) 131.607401 = 0.1169836 V
    tox = stress.tox_nm_from_toml(kit, "thick")
    assert tox == 6.945
    dv = stress.delta_vth(0.3, 3e8, 0.65, 3.3, tox, 400.0, ref, params)
    assert dv == pytest.approx(0.1169836, abs=2e-7)


def test_zero_shift_at_zero_lifetime_or_ps(ref, params):
    assert stress.delta_vth(0.7, 0.0, 0.3, 1.2, 1.9704, 400.0, ref, params) == 0.0
    assert stress.delta_vth(0.0, 3e8, 0.3, 1.2, 1.9704, 400.0, ref, params) == 0.0


@pytest.mark.parametrize("vgs", [0.30, 0.25])
def test_not_stressed_gives_zero_not_nan(ref, params, vgs):
    assert stress.eta(0.30, vgs, 1.9704, 400.0, ref, params) == 0.0
    assert stress.delta_vth(1.0, 3e8, 0.30, vgs, 1.9704, 400.0, ref, params) == 0.0


# input limits

def test_ps_just_above_one_refused():
    with pytest.raises(ValueError, match=r"ps = 1\.0000001"):
        stress.xi(1.0000001)


def test_ps_below_zero_refused(ref, params):
    with pytest.raises(ValueError, match="ps"):
        stress.delta_vth(-1e-9, 3e8, 0.3, 1.2, 1.9704, 400.0, ref, params)


def test_negative_lifetime_refused(ref, params):
    with pytest.raises(ValueError, match="lifetime_s"):
        stress.delta_vth(0.5, -1e-9, 0.3, 1.2, 1.9704, 400.0, ref, params)


def test_zero_kelvin_refused(ref, params):
    with pytest.raises(ValueError, match="temp_k"):
        stress.delta_vth(0.5, 3e8, 0.3, 1.2, 1.9704, 0.0, ref, params)


def test_zero_tox_refused(ref, params):
    with pytest.raises(ValueError, match="tox_nm"):
        stress.eta(0.3, 1.2, 0.0, 400.0, ref, params)


@pytest.mark.parametrize("index, name", [(0, "ps"), (1, "lifetime_s"), (2, "vth0_v"),
                                         (3, "vgs_v"), (4, "tox_nm"), (5, "temp_k")])
def test_nan_refused(ref, params, index, name):
    args = [0.5, 3e8, 0.3, 1.2, 1.9704, 400.0]
    args[index] = float("nan")
    with pytest.raises(ValueError, match=f"{name} is NaN"):
        stress.delta_vth(*args, ref, params)


def test_nan_in_reference_refused():
    with pytest.raises(ValueError, match="eta_v_per_s4 is NaN"):
        stress.EtaRef(float("nan"), 1.0, 0.2, 2.15, 400.0, "test")
    with pytest.raises(ValueError, match="e0_v_per_nm is NaN"):
        stress.NbtiParams(float("nan"), 0.49, "test")


@pytest.mark.parametrize("source", ["", "   "])
def test_empty_or_blank_source_refused(source):
    with pytest.raises(ValueError, match="source is empty"):
        stress.NbtiParams(0.335, 0.49, source)
    with pytest.raises(ValueError, match="source is empty"):
        stress.EtaRef(2.063626e-4, 1.0, 0.2, 2.15, 400.0, source)


def test_source_not_a_string_refused():
    with pytest.raises(ValueError, match="source is empty"):
        stress.NbtiParams(0.335, 0.49, None)
    with pytest.raises(ValueError, match="source is empty"):
        stress.EtaRef(2.063626e-4, 1.0, 0.2, 2.15, 400.0, 7)


# TOML readers

@pytest.mark.parametrize("reader, section, key", [
    ("eta", ("eta",), "vth_v"),
    ("nbti", ("nbti",), "e0_v_per_nm"),
    ("oxide", ("oxide", "thick"), "tox_nm"),
])
def test_toml_missing_and_unknown_key_refused(kit, agepoint, reader, section, key):
    doc = copy.deepcopy(agepoint if reader == "eta" else kit)
    read = {
        "eta": stress.eta_ref_from_toml,
        "nbti": stress.nbti_params_from_toml,
        "oxide": lambda d: stress.tox_nm_from_toml(d, "thick"),
    }[reader]
    table = doc
    for part in section:
        table = table[part]

    missing = copy.deepcopy(doc)
    node = missing
    for part in section:
        node = node[part]
    del node[key]
    with pytest.raises(ValueError, match=f"missing key '{key}'"):
        read(missing)

    table["tox_um"] = 1.0
    with pytest.raises(ValueError, match="unknown key 'tox_um'"):
        read(doc)


def test_toml_missing_oxide_class_refused(kit):
    with pytest.raises(ValueError, match=r"\[oxide\.medium\]"):
        stress.tox_nm_from_toml(kit, "medium")


def test_toml_sections_carry_sources(kit, agepoint, ref, params):
    for text in (ref.source, params.source, kit["oxide"]["thin"]["source"],
                 kit["oxide"]["thick"]["source"]):
        assert text.strip()
        for machine_path in ("/work", "/tmp", "/root", "/opt"):
            assert machine_path not in text
    assert stress.tox_nm_from_toml(kit, "thin") == 1.9704
