# agepoints/default.toml with the probability of sky130's OUT 0.31; tests/test_kit.py: the ihp-sg13g2 age-point hash must not follow it, the sky130 one must
# The signed-off age point of duty-drift's example run (architecture section 1 and section 9).
# An age point is (lifetime, stress temperature, pin probabilities, eta); its hash is written
# into every netlist and Liberty fragment made for it (second review of the plan, case 2).

[probabilities]   # per pin name: the probability that the pin is at its active level (pad file)
# ihp-sg13g2 pads
c2p = 0.3
c2p_en = 0.8      # the driver enabled
pad = 0.3
# sky130 gpiov2: OE_N is active low, so 0.8 is the probability of OE_N = 0, the driver enabled
OUT = 0.31
OE_N = 0.8
PAD = 0.3

# Corners of the characterisation. ref: the kit's shipped typical corner, fresh.
[[corners]]
name = "ref"
temp_k = 298.15
lifetime_s = 0.0

# fresh: no shift, at the stress temperature: the base of the surrogate's tables (architecture
# section 9). t1e5: 1e5 s of stress, its tables from the surrogate as eol's are.
[[corners]]
name = "fresh"
temp_k = 400.0
lifetime_s = 0.0

[[corners]]
name = "t1e5"
temp_k = 400.0
lifetime_s = 1.0e5

[[corners]]
name = "eol"
temp_k = 400.0
lifetime_s = 3.0e8

# eta of Eq. (4)-(5) of the NBTI paper at its own device, calibrated to its Section III.2:
# "largest dVth = 50 mV after ten years" at Vgs = 1.0 V, Vth = 200 mV, read as ps = 1, at the
# Section V temperature of 400 K; ten years = 3.1536e8 s (365 d).
# eta = 0.050 V / (xi(1) * (3.1536e8 s)^(1/4)) = 0.050 / (1.8181818 * 133.260565) = 2.0636262e-4 V s^-1/4,
# with xi(1) = 1/(0.27 + 0.28).
[eta]
eta_v_per_s4 = 2.063626242836e-4
vgs_v = 1.0
vth_v = 0.2
tox_nm = 2.15
temp_k = 400.0
source = "The NBTI paper ('NBTI-aware Dual Vth Assignment for Leakage Reduction and Lifetime Assurance', Chinese Journal of Electronics, 2009), Section III.2: 50 mV after ten years at Vgs = 1.0 V, Vth = 200 mV, largest read as ps = 1; Section V: 400 K, PTM 90 nm bulk models. tox_nm: toxe = 2.15e-9 of the PTM 90 nm bulk PMOS card (PTM90nmPMOS, Beta Version released on 2/22/06), read from a public copy of that model file, not from the PTM site; the paper does not state its Tox. toxe is PTM's electrical thickness (toxp = 1.4e-9 physical), while the kit's PSP toxo models poly depletion and quantum effects apart."
