"""The thesis's expressions as sympy, each labelled with its section and equation.

Numbers come from the lambdified forms in FORMS; the sizing never re-types an expression. Where the
units of the 100 nA design sit in moderate inversion, the square-law factor 2/(VGS - Vt) becomes gm/ID
from the EKV interpolation, and the square-law form stays beside it for the report.
"""

import sympy as sp

# symbols
I, G, RL, X, VDD, N, Nbin, Nseg = sp.symbols("I_LSB G_LSB R_L X V_DD N N_bin N_seg", positive=True)
sigma, S, AK, AVT, Vov, gm_id, WL = sp.symbols("sigma S A_K A_VT V_ov gm_over_id WL", positive=True)
VB1, VB2, Vt_cas, Vt_cs, Vgs_cas, Vdsat_cs = sp.symbols("V_B1 V_B2 Vt_CAS Vt_CS V_GS_CAS V_DSAT_CS")
Iseg, beta, dI, dbeta, dRL, dVt_cas, dVt_cs = sp.symbols("I_seg beta dI_rel dbeta_rel dRL_rel dVt_CAS dVt_CS")
Fs, k, T, CL, Cov, Cox, W, L, Veff = sp.symbols("F_s k_B T C_L C_ov C_ox W L V_eff", positive=True)

# 2.8.0.1 finite output resistance
output_current = (I * X + VDD * G * X) / (1 + G * RL * X)  # (2.17)
inl_worst = (output_current.subs(X, 2**N - 1) - I * (2**N - 1)) / (2 * I)  # (3.4)

# 2.8.1 mismatch
sigma_id_square_law = AK / sp.sqrt(WL) + 2 * AVT / (Vov * sp.sqrt(WL))  # (2.20)
sigma_id_ekv = AK / sp.sqrt(WL) + gm_id * AVT / sp.sqrt(WL)  # (2.20) with gm/ID
binary_sum = 2**Nbin - 1
sigma_inl = sp.Rational(1, 2) * sp.sqrt(sigma**2 * binary_sum + sigma**2 * 2**Nbin * (2**Nseg - 1))  # (2.21)
sigma_dnl = sp.sqrt(sigma**2 * binary_sum + sigma**2 * 2**Nbin)  # (2.22)
sfdr_mismatch = 20 * sp.log(3 * sp.pi / 4, 10) + 3 * N - sp.log(sigma**2, 10)  # (2.23)

# 2.8.1 VB2 window for the segment that carries Iseg; VDD is the low supply
vb2_max = VDD - I * (2**N - 1) * RL + Vt_cas  # (2.25)
dvb2_max = I * (2**N - 1) * RL * (1 - (1 - dI) * (1 - dRL)) + dVt_cas  # (2.28)
vb2_min_square_law = VB1 + sp.sqrt(2 * Iseg / beta) + Vt_cas - Vt_cs  # (2.31)
dvb2_min = sp.sqrt(2 * Iseg / beta) * (1 - sp.sqrt((1 + dI) / (1 - dbeta))) + dVt_cas - dVt_cs  # (2.33)
vb2_min = Vgs_cas + Vdsat_cs  # (3.6) with the EKV saturation voltage of MCS in place of VB1 - Vt_CS

# 2.8.2 quantisation and thermal noise densities at the differential output
noise_quantisation = sp.Rational(2, 3) * (I * RL)**2 / Fs  # (2.35)
# (2.36) with RL squared, which its units need, and (8/3) kT gm per source in place of (16/3) kT I/Vov
noise_thermal = sp.Rational(8, 3) * k * T * gm_id * I * (2**N - 1) * RL**2 + 8 * k * T * RL

# 2.8.4 clock feedthrough into CL for a gate step of VDD
feedthrough_overlap = Cov * W * VDD / CL  # (2.38)
feedthrough_channel = W * L * Cox * Veff / (2 * CL)  # (2.39)

# 2.8.3 settling after a switched source, normalised to the final value
t, Pout, P3, P2, gamma2 = sp.symbols("t P_out P_3 P_2 gamma_2", positive=True)
_a, _b = P3 / Pout, P2 / Pout
step_three_pole = 1 - sum(
    others[0] * others[1] / ((others[0] - pole) * (others[1] - pole)) * sp.exp(-pole * t)
    for pole, others in ((Pout, (P3, P2)), (P3, (Pout, P2)), (P2, (Pout, P3))))
# (2.37) takes the third residue with a minus sign and P3 P2 / Pout^2, so that the charge term starts at zero
# and carries no unit
charge_return = gamma2 * P3 * P2 / Pout**2 * (
    sp.exp(-Pout * t) / ((_a - 1) * (_b - 1)) + sp.exp(-P3 * t) / ((_a - 1) * (_a - _b))
    - sp.exp(-P2 * t) / ((_b - 1) * (_a - _b)))
settling_response = step_three_pole + charge_return  # (2.37)

# 3.1.2 smallest unit area for a unit sigma at guard S
area_square_law = (S / sigma * (AK + 2 * AVT / Vov))**2  # (3.1)
area_from_table = (S * sp.Symbol("sigma_sqrt_wl", positive=True) / sigma)**2  # (3.1) with the kit table's sigma x sqrt(WL)

# 3.1.4 noise condition on I_LSB
noise_condition = noise_quantisation - 10 * noise_thermal  # (3.2), positive when met

# 3.1.7 upper edge with the supply tolerance already in VDD
vb2_max_design = vb2_max - dvb2_max  # (3.5)

# 3.1.4 and 3.1.6 pole at node 2
Cgd_cs = sp.Symbol("C_overlap") * sp.Symbol("W_CS")  # (3.3)

SECTIONS = {
    "output_current": "2.8.0.1 (2.17)", "inl_worst": "3.1.5 (3.4)",
    "sigma_id_square_law": "2.8.1 (2.20)", "sigma_id_ekv": "2.8.1 (2.20)", "sigma_inl": "2.8.1 (2.21)",
    "sigma_dnl": "2.8.1 (2.22)", "sfdr_mismatch": "2.8.1 (2.23)", "vb2_max": "2.8.1 (2.25)",
    "dvb2_max": "2.8.1 (2.28)", "vb2_min_square_law": "2.8.1 (2.31)", "dvb2_min": "2.8.1 (2.33)",
    "vb2_min": "3.1.7 (3.6)", "noise_quantisation": "2.8.2 (2.35)", "noise_thermal": "2.8.2 (2.36)",
    "feedthrough_overlap": "2.8.4 (2.38)", "feedthrough_channel": "2.8.4 (2.39)",
    "area_square_law": "3.1.2 (3.1)", "area_from_table": "3.1.2 (3.1)", "noise_condition": "3.1.4 (3.2)",
    "vb2_max_design": "3.1.7 (3.5)", "Cgd_cs": "3.1.4 (3.3)", "settling_response": "2.8.3 (2.37)",
}


def _lambdify(name):
    expression = globals()[name]
    symbols = sorted(expression.free_symbols, key=lambda symbol: symbol.name)
    function = sp.lambdify(symbols, expression, "math")

    def evaluate(**values):
        missing = [symbol.name for symbol in symbols if symbol.name not in values]
        if missing:
            raise KeyError(f"{name} ({SECTIONS[name]}) needs {', '.join(missing)}")
        return float(function(*(values[symbol.name] for symbol in symbols)))

    evaluate.__name__ = name
    evaluate.symbols = tuple(symbol.name for symbol in symbols)
    return evaluate


FORMS = {name: _lambdify(name) for name in SECTIONS}


