"""Sizing of the unit cell in the order of the thesis's design strategy.

Each step of Section 3.1 either chooses its variable or, where the spec fixes it (segmentation, R_L,
I_LSB), checks the inequality that the step would have chosen it by. Device behaviour comes from the
kit's fitted table through the EKV interpolation, and every expression from beacon_weights.equations.
The invariants are asserted before anything is written.
"""

import json
import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize, stats

from beacon_weights import kits
from beacon_weights.equations import FORMS

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# confidence that a run of the yield row's samples meets its count
COUNT_CONFIDENCE = 0.99
# behavioural Monte Carlo of the array
MONTE_CARLO_SAMPLES = 4000
MONTE_CARLO_SEED = 7
# the node-2 pole must sit this far above the output pole
POLE_RATIO = 5.0


class SizingError(ValueError):
    """An inequality of the strategy that does not hold, by name."""

    def __init__(self, step, inequality, detail):
        super().__init__(f"{step}: {inequality} does not hold ({detail})")
        self.step, self.inequality = step, inequality


@dataclass
class Step:
    section: str
    name: str
    result: str
    iterations: int
    values: dict = field(default_factory=dict)

    def line(self):
        return f"{self.section:<6} {self.name:<32} {self.result}  [{self.iterations} iteration{'s' * (self.iterations != 1)}]"


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


class Device:
    """One kit device's fitted table, read through EKV and interpolated in log L."""

    def __init__(self, table, model):
        if model not in table:
            raise ValueError(f"kit table: no entry for {model}")
        self.model = model
        self.data = table[model]

    def _section(self, name):
        if name not in self.data:
            raise ValueError(f"kit table: {self.model} has no {name}")
        return self.data[name]

    @staticmethod
    def _interpolate(points, length):
        lengths = sorted(points)
        if not lengths:
            raise ValueError("kit table: an empty list of lengths")
        if length <= lengths[0]:
            return float(points[lengths[0]])
        if length >= lengths[-1]:
            return float(points[lengths[-1]])
        return float(np.interp(math.log(length), [math.log(each) for each in lengths], [points[each] for each in lengths]))

    def ekv(self, length, corner="tt"):
        """vt, n and i_spec at L; vt at another corner comes from the corner's own fit."""
        fits = self._section("ekv")
        fit = {key: self._interpolate({l: entry[key] for l, entry in fits.items()}, length) for key in ("vt", "n", "i_spec")}
        if corner != "tt":
            corners = self._section("vt_corners")
            if corner not in corners[min(corners)]:
                raise ValueError(f"kit table: {self.model} has no threshold at the {corner} corner")
            fit["vt"] = self._interpolate({l: entry[corner] for l, entry in corners.items()}, length)
        return fit

    def body_factor(self, length):
        return self._interpolate(self._section("body_effect"), length)

    def current(self, vgs, width, length, celsius=27.0, vsb=0.0, corner="tt"):
        fit = self.ekv(length, corner)
        vt = fit["vt"] + (self.body_factor(length) * vsb if vsb else 0.0)
        x = (vgs - vt) / (2 * fit["n"] * thermal_voltage(celsius))
        return fit["i_spec"] * width / length * math.log1p(math.exp(x)) ** 2

    def vgs_for(self, current, width, length, celsius=27.0, vsb=0.0, corner="tt"):
        """Gate-source voltage for the current, with the source vsb above the body."""
        return optimize.brentq(lambda v: self.current(v, width, length, celsius, vsb, corner) - current, -1.0, 3.0, xtol=1e-9)

    def inversion(self, current, width, length, corner="tt"):
        return current / (self.ekv(length, corner)["i_spec"] * width / length)

    def gm_over_id(self, current, width, length, celsius=27.0, corner="tt"):
        root = math.sqrt(self.inversion(current, width, length, corner))
        # ln(1 + e^x) = sqrt(IC), so gm/ID = (1 - e^-sqrt(IC)) / (n UT sqrt(IC))
        return (1 - math.exp(-root)) / (self.ekv(length, corner)["n"] * thermal_voltage(celsius) * root)

    def vdsat(self, current, width, length, celsius=27.0, corner="tt"):
        ic = self.inversion(current, width, length, corner)
        return thermal_voltage(celsius) * (2 * math.sqrt(ic + 0.25) + 3)

    def early_voltage(self, current_key, length, vds):
        points = self._section("early_voltage")
        if current_key not in points:
            raise ValueError(f"kit table: {self.model} has no Early voltage at {current_key} A")
        by_length = points[current_key]
        nearest = {l: entry["va"][min(entry["va"], key=lambda each: abs(float(each) - vds))] for l, entry in by_length.items()}
        return self._interpolate(nearest, length)

    def sigma_sqrt_wl(self, current_key, length):
        """sigma(ID)/ID x sqrt(WL) in um of each library, the worst corner, and the larger of the two."""
        typical = self._section("sigma_id_sqrt_wl")
        if current_key not in typical:
            raise ValueError(f"kit table: {self.model} has no mismatch point at {current_key} A")
        tables = [typical[current_key]] + [each[current_key] for each in self.data.get("sigma_id_sqrt_wl_corners", {}).values()]
        worst = {}
        for library in ("combined", "ngspice"):
            worst[library] = max(self._interpolate({l: entry[library] for l, entry in table.items()}, length) for table in tables)
        worst["design"] = max(worst["combined"], worst["ngspice"])
        return worst

    def pelgrom(self):
        design = self._section("pelgrom")["design"]
        return float(design["a_vt"]), float(design["a_k"])

    def cox(self):
        return float(self._section("cox"))

    def overlap(self):
        return float(self._section("cgdo")) + float(self.data.get("cf", 0.0))

    def off_current(self, width, length, skew, supply):
        """Off current at the hot corner with the gate skew volts below the supply, from the two tabulated gate levels.

        Subthreshold current is exponential in VSG, so the levels between are interpolated in log current."""
        table = self._section("off_current")
        gates = sorted(table, key=float)
        if len(gates) < 2:
            raise ValueError(f"kit table: {self.model} needs two gate levels of off current")
        skews = [supply - float(gate) for gate in gates]
        if not min(skews) - 1e-9 <= skew <= max(skews) + 1e-9:
            raise ValueError(f"kit table: off current tabulated for VSG {min(skews):.2f} to {max(skews):.2f} V, not {skew:.2f} V")
        logs = []
        for gate in gates:
            widths = table[gate]
            nearest = min(widths, key=lambda each: abs(float(each) - width))
            lengths = widths[nearest]
            if length not in lengths:
                raise ValueError(f"kit table: no off current at L = {length} um")
            logs.append(math.log(lengths[length] * width / float(nearest)))
        order = sorted(range(len(skews)), key=lambda index: skews[index])
        return math.exp(float(np.interp(skew, [skews[i] for i in order], [logs[i] for i in order])))

    def off_lengths(self):
        table = self._section("off_current")
        first = table[sorted(table, key=float)[0]]
        return sorted(first[sorted(first, key=float)[0]])


def _point(section, current, what):
    """The table's key for a bias current, which must lie within 5% of the one asked for."""
    for key in section:
        if abs(float(key) - current) <= 0.05 * current:
            return key
    raise ValueError(f"kit table: no {what} point at {current:.3g} A (has {', '.join(sorted(section, key=float)) or 'none'})")


def count_yield(samples, needed_fraction):
    """The smallest sample yield at which a run of this many samples meets its count with COUNT_CONFIDENCE."""
    needed = math.ceil(needed_fraction * samples - 1e-9)
    return optimize.brentq(lambda y: stats.binom.sf(needed - 1, samples, y) - COUNT_CONFIDENCE, needed_fraction, 1 - 1e-12)


def behavioural_yield(spec, sigma, samples=MONTE_CARLO_SAMPLES, seed=MONTE_CARLO_SEED):
    """Share of arrays with unit sigma that meet the DNL and INL limits, end-point, on the differential output."""
    generator = np.random.default_rng(seed)
    weights = np.array([2 ** bit for bit in range(spec.binary_bits)])
    units = 1 + sigma * generator.standard_normal((samples, spec.units))
    binary_units = units[:, : weights.sum()]
    binary = np.stack([binary_units[:, weights[:b].sum(): weights[: b + 1].sum()].sum(axis=1) for b in range(len(weights))], axis=1)
    unary = units[:, weights.sum():].reshape(samples, spec.unary_segments, spec.segment_units).sum(axis=2)
    codes = np.arange(spec.codes)
    bits = (codes[:, None] >> np.arange(spec.binary_bits)) & 1
    output = binary @ bits.T + np.cumsum(np.concatenate([np.zeros((samples, 1)), unary], axis=1), axis=1)[:, codes >> spec.binary_bits]
    lsb = (output[:, -1] - output[:, 0]) / (spec.codes - 1)
    ideal = output[:, :1] + lsb[:, None] * codes
    inl = np.abs(output - ideal).max(axis=1) / lsb
    dnl = np.abs(np.diff(output, axis=1) / lsb[:, None] - 1).max(axis=1)
    passed = (dnl <= spec.dnl_limit) & (inl <= spec.inl_limit)
    return float(passed.mean())


def size(spec, echo=print, table=None):
    """Run the strategy and return the result as a plain dict (sizing.json)."""
    kit = kits.load(spec.kit)
    table = table if table is not None else kit.table()
    nmos, pmos = Device(table, kit.NMOS), Device(table, kit.PMOS)
    unit_key = _point(nmos.data.get("sigma_id_sqrt_wl", {}), spec.i_lsb, "mismatch")
    cascode_key = _point(nmos.data.get("early_voltage", {}), spec.segment_units * spec.i_lsb, "Early voltage")
    off_supply = float(table["meta"]["off_current"]["body"])
    steps = []

    def record(step):
        steps.append(step)
        echo(step.line())

    n_bits, n_bin, n_seg = spec.resolution, spec.binary_bits, spec.unary_bits
    inl_share = spec.inl_limit / 2
    hot, cold = 125.0, -40.0

    # 3.1.1 segmentation, fixed by the spec
    sigma_inl_one = FORMS["sigma_inl"](sigma=1.0, N_bin=n_bin, N_seg=n_seg)
    sigma_dnl_one = FORMS["sigma_dnl"](sigma=1.0, N_bin=n_bin)
    target_inl, target_dnl = inl_share / sigma_inl_one, spec.dnl_limit / sigma_dnl_one
    sigma_target = min(target_inl, target_dnl)
    binding = "INL" if target_inl <= target_dnl else "DNL"
    record(Step("3.1.1", "segmentation", f"{n_seg} unary + {n_bin} binary bits; unit sigma <= {sigma_target:.2%} ({binding} binds)", 1,
                {"sigma_target": sigma_target, "sigma_inl_per_sigma": sigma_inl_one, "sigma_dnl_per_sigma": sigma_dnl_one}))

    # 3.1.2 unit area from the yield target
    sample_yield = count_yield(spec.yield_samples, spec.yield_target)
    guard = float(stats.norm.ppf((1 + sample_yield) / 2))
    width = kit.UNIT_WIDTH
    shortest, longest = kit.UNIT_LENGTHS
    # the shortest unit on the length grid whose own sigma gives (3.1) no more than its area
    length, iterations = shortest, 0
    while True:
        iterations += 1
        mismatch = nmos.sigma_sqrt_wl(unit_key, length)
        area = FORMS["area_from_table"](S=guard, sigma=sigma_target, sigma_sqrt_wl=mismatch["design"])
        sigma_unit = mismatch["design"] / math.sqrt(width * length)
        if area <= width * length + 1e-9:
            array_yield = behavioural_yield(spec, sigma_unit)
            if array_yield >= sample_yield:
                break
        if length + kit.UNIT_LENGTH_STEP > longest + 1e-9:
            raise SizingError("3.1.2", "(3.1) with the array yield at the unit sigma",
                              f"{area:.1f} um2 wanted, no unit up to L = {longest} um meets it")
        length += kit.UNIT_LENGTH_STEP
    a_vt, a_k = nmos.pelgrom()
    vgs_unit = nmos.vgs_for(spec.i_lsb, width, length)
    vov = vgs_unit - nmos.ekv(length)["vt"]
    area_square = FORMS["area_square_law"](S=guard, sigma=sigma_target, A_K=a_k, A_VT=a_vt, V_ov=max(vov, 1e-3))
    record(Step("3.1.2", "unit area", f"W = {width} um, L = {length:g} um ({width * length:.1f} um2, table needs {area:.1f}, square law {area_square:.1f}); "
                f"sigma {sigma_unit:.2%} at S = {guard:.2f}; array yield {array_yield:.1%} against {sample_yield:.1%}", iterations,
                {"w": width, "l": length, "area_needed": area, "area_square_law": area_square, "guard": guard, "sample_yield": sample_yield,
                 "array_yield": array_yield, "sigma_unit": sigma_unit, "sigma_sqrt_wl": mismatch,
                 "sigma_combined": mismatch["combined"] / math.sqrt(width * length), "sigma_ngspice": mismatch["ngspice"] / math.sqrt(width * length)}))

    # 3.1.3 R_L, fixed by the spec: the output pole settles a full-scale step to 0.5 LSB within one update
    pole_settling = math.log(2 * spec.units) * spec.r_load * spec.c_load
    if pole_settling >= 1 / spec.update_rate:
        raise SizingError("3.1.3", "ln(2(2^N-1)) RL CL < 1/Fs", f"{pole_settling * 1e9:.0f} ns against {1e9 / spec.update_rate:.0f} ns")
    record(Step("3.1.3", "load resistance", f"R_L = {spec.r_load / 1e3:g} kOhm; output pole settles in {pole_settling * 1e9:.0f} ns "
                f"of {1e9 / spec.update_rate:.0f} ns", 1, {"pole_settling": pole_settling}))

    # 3.1.4 I_LSB, fixed by the spec: quantisation noise over ten times the thermal noise
    gm_id_unit = nmos.gm_over_id(spec.i_lsb, width, length)
    noise = dict(I_LSB=spec.i_lsb, R_L=spec.r_load, F_s=spec.update_rate, k_B=BOLTZMANN, N=n_bits)
    quantisation = FORMS["noise_quantisation"](**{k: noise[k] for k in FORMS["noise_quantisation"].symbols})
    ratios = {}
    for celsius in (cold, 27.0, hot):
        gm_id = nmos.gm_over_id(spec.i_lsb, width, length, celsius)
        thermal = FORMS["noise_thermal"](T=celsius + KELVIN, gm_over_id=gm_id, **{k: noise[k] for k in ("I_LSB", "R_L", "k_B", "N")})
        ratios[celsius] = quantisation / thermal
    noise_ratio = min(ratios.values())
    if noise_ratio <= 10:
        raise SizingError("3.1.4", "Sq > 10 St (3.2)", f"ratio {noise_ratio:.1f}")
    record(Step("3.1.4", "LSB current", f"I_LSB = {spec.i_lsb * 1e9:g} nA; Sq/St = {noise_ratio:.0f} (> 10) at 125 C; gm/ID {gm_id_unit:.1f} /V", 1,
                {"noise_ratio": noise_ratio, "noise_ratio_by_temp": {str(k): v for k, v in ratios.items()},
                 "gm_over_id": gm_id_unit}))

    # 3.1.5 output resistance of the LSB source
    def inl_rout(conductance, supply):
        return abs(FORMS["inl_worst"](G_LSB=conductance, I_LSB=spec.i_lsb, N=n_bits, R_L=spec.r_load, V_DD=supply))

    g_max = optimize.brentq(lambda g: inl_rout(g, spec.supply_high) - inl_share, 1e-16, 1e-3, xtol=1e-22)
    r_lsb = 1 / g_max
    record(Step("3.1.5", "LSB output resistance", f"R_LSB >= {r_lsb / 1e9:.2f} GOhm for INL {inl_share} LSB at {spec.supply_high:.2f} V",
                1, {"r_lsb_min": r_lsb}))

    # 3.1.6 MCS
    vb1 = vgs_unit
    vdsat_cs = nmos.vdsat(spec.segment_units * spec.i_lsb, width * spec.segment_units, length)
    c_overlap = nmos.overlap()
    c2_estimate = FORMS["Cgd_cs"](C_overlap=c_overlap, W_CS=width * spec.segment_units)
    p_out = 1 / (spec.r_load * spec.c_load)
    gm_needed = POLE_RATIO * p_out * c2_estimate
    record(Step("3.1.6", "current source MCS", f"W/L = {width}/{length:g}, VB1 = {vb1:.3f} V, IC = {nmos.inversion(spec.i_lsb, width, length):.2f}, "
                f"VDSAT = {vdsat_cs * 1e3:.0f} mV; g'm(CAS) >= {gm_needed * 1e6:.1f} uS", 1,
                {"vb1": vb1, "vdsat": vdsat_cs, "inversion": nmos.inversion(spec.i_lsb, width, length), "gm_cas_needed": gm_needed,
                 "c2_overlap": c2_estimate}))

    # 3.1.7 MSW: length from the off leakage at the hot corner, width from the half-area dummies
    slices = spec.unary_segments + spec.binary_bits
    dummy_w = kit.MIN_W
    switch_w = 2 * dummy_w
    leak_budget = inl_share / 2
    switch_l, leak, leak_inl, tried = None, None, None, 0
    for candidate in pmos.off_lengths():
        if candidate < kit.SWITCH_MIN_L - 1e-9:
            continue
        tried += 1
        leak = pmos.off_current(switch_w, candidate, spec.supply_skew, off_supply)
        leak_inl = slices * leak / spec.i_lsb
        if leak_inl <= leak_budget:
            switch_l = candidate
            break
    if switch_l is None:
        raise SizingError("3.1.7", "off-switch leakage INL within its share",
                          f"{leak_inl:.2f} LSB at the longest switch with VDDA - VDDD = {spec.supply_skew} V")

    # 3.1.7 MCAS and VB2, for the MSB segment at the low supply
    segment_current = spec.segment_units * spec.i_lsb
    low = spec.supply_low
    v_out_low = low - spec.full_scale_drop
    sw_fit = pmos.ekv(switch_l, "ss")
    mu_cox_p = sw_fit["i_spec"] / (2 * sw_fit["n"] * thermal_voltage(cold) ** 2)
    cascode_lengths = kit.CASCODE_LENGTHS
    cas_w, cas_l_index, iterations = kit.CASCODE_START_W, 0, 0
    while True:
        iterations += 1
        cas_l = cascode_lengths[cas_l_index]
        on_resistance = 1 / (mu_cox_p * switch_w / switch_l * max(v_out_low - abs(sw_fit["vt"]), 1e-3))
        v3 = v_out_low - segment_current * on_resistance
        # lower edge with node 2 at VDSAT of MCS, upper edge with node 2 where MCAS leaves saturation
        vgs_cas = nmos.vgs_for(segment_current, cas_w, cas_l, vsb=vdsat_cs)
        v2_upper = v3 - nmos.vdsat(segment_current, cas_w, cas_l)
        vt_cas = nmos.ekv(cas_l)["vt"] + nmos.body_factor(cas_l) * v2_upper
        vov_cas = max(vgs_cas - nmos.ekv(cas_l)["vt"] - nmos.body_factor(cas_l) * vdsat_cs, 1e-3)
        beta_cas = 2 * segment_current / vov_cas ** 2
        d_vt_cas = guard * a_vt / math.sqrt(cas_w * cas_l)
        d_beta = guard * a_k / math.sqrt(cas_w * cas_l)
        d_vt_cs = guard * a_vt / math.sqrt(width * length * spec.segment_units)
        d_current = guard * sigma_unit
        upper = FORMS["vb2_max"](V_DD=v3 + spec.full_scale_drop, I_LSB=spec.i_lsb, N=n_bits, R_L=spec.r_load, Vt_CAS=vt_cas)
        d_upper = FORMS["dvb2_max"](I_LSB=spec.i_lsb, N=n_bits, R_L=spec.r_load, dI_rel=d_current, dRL_rel=0.0, dVt_CAS=d_vt_cas)
        lower = FORMS["vb2_min"](V_GS_CAS=vgs_cas, V_DSAT_CS=vdsat_cs)
        d_lower = FORMS["dvb2_min"](I_seg=segment_current, beta=beta_cas, dI_rel=d_current, dbeta_rel=d_beta, dVt_CAS=d_vt_cas, dVt_CS=d_vt_cs)
        window = (lower + abs(d_lower), min(upper - abs(d_upper), low - kit.BIAS_HEADROOM))
        gm_cas = segment_current * nmos.gm_over_id(segment_current, cas_w, cas_l)
        va_cas = nmos.early_voltage(cascode_key, cas_l, 1.0)
        va_cs = nmos.early_voltage(unit_key, length, 0.3)
        r_cs = va_cs / segment_current
        r_cas = va_cas / segment_current
        r_segment = r_cs + r_cas + gm_cas * r_cas * r_cs
        problems = []
        if r_segment * spec.segment_units < r_lsb:
            problems.append("rout")
        if window[0] >= window[1]:
            problems.append("window")
        if gm_cas < gm_needed:
            problems.append("gm")
        if not problems:
            break
        if iterations > 60:
            raise SizingError("3.1.7", "VB2min + |dVB2min| < VB2 < VB2max - |dVB2max| with rout and g'm met",
                              f"{', '.join(problems)} still fail at W/L = {cas_w:.2f}/{cas_l}")
        if "rout" in problems and cas_l_index + 1 < len(cascode_lengths):
            cas_l_index += 1
        else:
            cas_w = round(cas_w * 1.25 / kit.GRID) * kit.GRID
    vb2 = (window[0] + window[1]) / 2
    vb2_nominal = (lower + upper) / 2
    record(Step("3.1.7", "cascode MCAS, switch MSW, VB2", f"MCAS {cas_w:.2f}/{cas_l:g}, MSW {switch_w:.2f}/{switch_l:g}, dummies {dummy_w:.2f}/{switch_l:g}; "
                f"VB2 = {vb2:.3f} V in [{window[0]:.3f}, {window[1]:.3f}] V at {low:.2f} V", iterations,
                {"vb2": vb2, "vb2_without_mismatch": vb2_nominal, "window": window, "window_nominal": (lower, upper),
                 "d_lower": d_lower, "d_upper": d_upper, "gm_cas": gm_cas, "r_segment": r_segment, "switch_on_resistance": on_resistance,
                 "v3_low": v3, "leakage_a": leak, "leakage_inl": leak_inl, "switch_lengths_tried": tried}))

    # invariants
    c_ox = pmos.cox()
    c3 = switch_w * switch_l * c_ox + 2 * pmos.overlap() * switch_w
    p3 = 1 / ((spec.r_load + on_resistance) * c3)
    c2 = c2_estimate + 2 / 3 * cas_w * cas_l * nmos.cox()
    p2 = gm_cas / c2
    gamma2 = (vb2 - vgs_cas) * c2 / ((spec.full_scale_drop) * spec.c_load)
    tolerance = 0.5 / spec.units

    def error(t):
        return FORMS["settling_response"](t=t, P_out=p_out, P_3=p3, P_2=p2, gamma_2=gamma2) - 1

    grid = np.linspace(0, 20 / p_out, 4001)
    outside = [t for t in grid if abs(error(t)) > tolerance]
    settle = optimize.brentq(lambda t: abs(error(t)) - tolerance, outside[-1], outside[-1] + grid[1]) if outside else 0.0
    feed_overlap = FORMS["feedthrough_overlap"](C_ov=pmos.overlap(), W=switch_w, V_DD=spec.supply, C_L=spec.c_load)
    feed_channel = FORMS["feedthrough_channel"](W=switch_w, L=switch_l, C_ox=c_ox, V_eff=max(v_out_low - abs(sw_fit["vt"]), 0), C_L=spec.c_load)
    inl_total = inl_rout(1 / (r_segment * spec.segment_units), spec.supply_high) + leak_inl
    checks = [
        ("1 unit sigma meets the yield target", sigma_unit * guard <= sigma_target + 1e-12 and array_yield >= sample_yield,
         f"{sigma_unit:.2%} x {guard:.2f} against {sigma_target:.2%}, array yield {array_yield:.1%}"),
        ("2 VB2 inside its window with mismatch", window[0] < vb2 < window[1], f"{window[0]:.3f} < {vb2:.3f} < {window[1]:.3f} V"),
        ("3 quantisation noise over 10 x thermal", noise_ratio > 10, f"{noise_ratio:.0f}"),
        ("4 output-resistance plus leakage INL within its share", inl_total <= inl_share, f"{inl_total:.3f} of {inl_share} LSB"),
    ]
    for name, holds, detail in checks:
        if not holds:
            raise SizingError("invariant", name, detail)
        echo(f"check  {name}: {detail}")
    echo(f"model  three-pole settling {settle * 1e9:.1f} ns to 0.5 LSB; feedthrough {feed_overlap * 1e3:.3f} mV overlap, "
         f"{feed_channel * 1e3:.3f} mV channel per switch")

    return {
        "design": spec.name, "kit": spec.kit,
        "spec": {key: getattr(spec, key) for key in spec.__dataclass_fields__},
        "devices": {
            "unit": {"model": kit.NMOS, "w": width, "l": length},
            "cascode": {"model": kit.NMOS, "w": round(cas_w, 3), "l": cas_l},
            "switch": {"model": kit.PMOS, "w": switch_w, "l": switch_l},
            "dummy": {"model": kit.PMOS, "w": dummy_w, "l": switch_l},
        },
        "bias": {"vb1": vb1, "vb2": round(vb2, 3), "window": window},
        "model": {"settling_s": settle, "p_out": p_out, "p3": p3, "p2": p2, "gamma2": gamma2,
                  "feedthrough_overlap_v": feed_overlap, "feedthrough_channel_v": feed_channel, "inl_rout_leakage": inl_total},
        "segment": {"current": segment_current, "r_out_min": r_lsb / spec.segment_units},
        "steps": [{"section": s.section, "name": s.name, "result": s.result, "iterations": s.iterations, "values": s.values} for s in steps],
    }


def write(result, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizing.json"
    path.write_text(json.dumps(result, indent=1, default=float) + "\n")
    return path
