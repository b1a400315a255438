import math
import os
import stat

import numpy as np
import pytest

from beacon_weights.kits import characterise, sky130a, sky130a_table
from beacon_weights.kits.characterise import CharacteriseError

NMOS, PMOS = sky130a.NMOS, sky130a.PMOS


def raw_text(names, rows, points=None):
    lines = ["Title: * test", "Date: today", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


# fits

@pytest.mark.parametrize("vt, n, i_spec, celsius", [(0.566, 1.44, 8.0e-7, 27.0), (0.94, 1.93, 4.0e-7, -40.0),
                                                    (0.50, 1.30, 1.1e-6, 125.0)])
def test_ekv_fit_recovers_a_known_curve(vt, n, i_spec, celsius):
    vgs = np.arange(0.0, 1.8001, 0.005)
    w, l = 1.5, 12.0
    current = characterise.ekv_current(vgs, vt, n, i_spec * w / l, characterise.thermal_voltage(celsius)) + 1e-14
    fit = characterise.fit_ekv(vgs, current, w, l, celsius)
    assert fit["vt"] == pytest.approx(vt, abs=5e-4)
    assert fit["n"] == pytest.approx(n, rel=2e-3)
    assert fit["i_spec"] == pytest.approx(i_spec, rel=5e-3)
    assert fit["fit_error"] < 1e-3


def test_ekv_fit_refuses_a_curve_that_falls():
    vgs = np.arange(0.0, 1.8001, 0.005)
    current = characterise.ekv_current(vgs, 0.5, 1.4, 1e-7, 0.0259)
    current[100:110] = current[100:110][::-1]
    with pytest.raises(CharacteriseError, match="does not rise"):
        characterise.fit_ekv(vgs, current, 1.5, 12.0, 27.0)


def test_gate_for_current_and_gm_over_id_of_an_exponential():
    ut, n = characterise.thermal_voltage(27.0), 1.4
    vgs = np.arange(0.0, 1.0, 0.005)
    current = 1e-12 * np.exp(vgs / (n * ut))
    gate, gm_id = characterise.gate_for_current(vgs, current, 1e-7)
    assert gate == pytest.approx(n * ut * math.log(1e5), abs=1e-6)
    assert gm_id == pytest.approx(1 / (n * ut), rel=1e-5)
    with pytest.raises(CharacteriseError, match="does not cross"):
        characterise.gate_for_current(vgs, current, 1.0)


def test_early_voltage_of_a_straight_output_line():
    vds = np.arange(0.15, 1.0501, 0.01)
    current = 1e-7 * (1 + vds / 20.0)
    found = characterise.early_voltages(vds, current, (0.3, 1.0))
    assert found[0.3] == pytest.approx(20.3, rel=1e-6)
    assert found[1.0] == pytest.approx(21.0, rel=1e-6)
    with pytest.raises(CharacteriseError, match="not positive"):
        characterise.early_voltages(vds, 1e-7 * (1 - vds / 20.0), (0.3,))


def test_pelgrom_fit_recovers_known_coefficients():
    a_vt, a_k = 0.0045, 0.006
    points = [(w * l, gm_id, math.sqrt(a_k ** 2 + (gm_id * a_vt) ** 2) / math.sqrt(w * l))
              for w, l in ((1.5, 4.0), (1.5, 12.0)) for gm_id in (22.0, 17.0, 2.8)]
    fit = characterise.fit_pelgrom(points)
    assert fit["a_vt"] == pytest.approx(a_vt, rel=1e-6)
    assert fit["a_k"] == pytest.approx(a_k, rel=1e-5)
    assert fit["fit_error"] < 1e-6


def test_sigma_of_samples_and_the_refusal_of_a_shared_draw():
    currents = 1e-7 * (1 + 0.03 * np.random.default_rng(5).standard_normal(4000))
    assert characterise.relative_sigma(currents, "test") == pytest.approx(0.03, rel=0.05)
    with pytest.raises(CharacteriseError, match="share a draw"):
        characterise.relative_sigma(np.full(300, 1e-7), "test")
    with pytest.raises(CharacteriseError, match="not all positive"):
        characterise.relative_sigma([1e-7, 0.0, 1.1e-7], "test")


# ngspice output

def test_raw_file_is_read():
    raw = characterise.read_raw(raw_text(["v(v-sweep)", "i(vi_a)"], [(0.0, 1e-9), (0.5, 2e-7)]))
    assert raw.plot == "DC transfer characteristic"
    assert list(raw["v(v-sweep)"]) == [0.0, 0.5]
    assert list(raw["I(VI_A)"]) == [1e-9, 2e-7]
    with pytest.raises(CharacteriseError, match="no vector"):
        raw["i(vi_b)"]


@pytest.mark.parametrize("spoil, message", [
    (lambda text: text.replace("\t2.000000000000000e-07", "\t2.0000000e-07x"), "garbled"),
    (lambda text: text.replace("\t2.000000000000000e-07\n", "\n"), "value lines"),
    (lambda text: text.replace("\t1\ti(vi_a)\tvoltage\n", ""), "variable 1"),
    (lambda text: text.replace("No. Points: 2\n", ""), "No. Points"),
    (lambda text: text.replace("Values:\n", ""), "Values"),
    (lambda text: text.replace(" 1\t5.0", " 7\t5.0"), "garbled"),
    (lambda text: text + "\t3.0e-07\n", "value lines"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "flags"),
])
def test_raw_file_that_is_garbled_or_short_raises(spoil, message):
    text = raw_text(["v(v-sweep)", "i(vi_a)"], [(0.0, 1e-9), (0.5, 2e-7)])
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_raw(spoil(text))


SHOWMOD = """card card_n_1p5_12
 BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model xcard_n_1p5_12:nshort

       toxe             4.148e-09
     epsrox                   3.9
       cgdo           2.44907e-10
"""


def test_model_cards_are_read_and_a_missing_or_garbled_value_raises():
    cards = characterise.read_cards(SHOWMOD, ["card_n_1p5_12"], ("toxe", "epsrox", "cgdo"))
    assert cards["card_n_1p5_12"] == {"toxe": 4.148e-09, "epsrox": 3.9, "cgdo": 2.44907e-10}
    with pytest.raises(CharacteriseError, match="lacks cf"):
        characterise.read_cards(SHOWMOD, ["card_n_1p5_12"], ("toxe", "cf"))
    with pytest.raises(CharacteriseError, match="not a number"):
        characterise.read_cards(SHOWMOD.replace("3.9", "3.9?"), ["card_n_1p5_12"], ("epsrox",))
    with pytest.raises(CharacteriseError, match="no model card"):
        characterise.read_cards(SHOWMOD, ["card_p_1_0p5"], ("toxe",))


def test_log_errors_are_found():
    log = "Circuit: * deck\nError: unknown subckt: x1 d g 0 0 nfet\nNote: done\n"
    assert characterise.log_errors(log) == ["Error: unknown subckt: x1 d g 0 0 nfet"]
    assert characterise.log_errors("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1\n") == []


def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(folder)


def test_a_failed_or_silent_run_raises(tmp_path, monkeypatch):
    deck = characterise.Deck("probe", "* probe\n.end\n", ("out.raw",))
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo 'Error: no such vector'\n"))
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        characterise.run_deck(deck, tmp_path / "run")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo done\n"))
    with pytest.raises(CharacteriseError, match="wrote no out.raw"):
        characterise.run_deck(deck, tmp_path / "run")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exit 3\n"))
    with pytest.raises(CharacteriseError, match="exit code 3"):
        characterise.run_deck(deck, tmp_path / "run")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CharacteriseError, match="not on PATH"):
        characterise.run_deck(deck, tmp_path / "run")


def test_a_run_writes_one_thread_start_up_and_reads_its_output(tmp_path, monkeypatch):
    text = raw_text(["i(vi_a)"], [(1e-7,)])
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, f"cat > out.raw <<'END'\n{text}END\n") + os.pathsep + os.environ["PATH"])
    run = characterise.run_deck(characterise.Deck("probe", "* probe\n.end\n", ("out.raw",)), tmp_path / "run")
    assert list(run.outputs["out.raw"]["i(vi_a)"]) == [1e-7]
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_mismatch_deck_draws_from_the_mm_section_with_its_seed(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    bias = {(device, key): 0.6 for device in characterise.UNIT_DEVICES for key in ("100e-9", "20e-9", "strong")}
    bias.update({(characterise.REFERENCE_DEVICE, "100e-9"): 0.6})
    bias.update({(characterise.PMOS_MISMATCH_DEVICE, key): 0.9 for key in ("100e-9", "1.6e-6", "strong")})
    deck = characterise.mismatch_deck("ngspice", "tt", bias)
    lines = deck.text.split("\n")
    assert "/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt_mm" in lines[1]
    assert f".option seed={characterise.SEEDS['ngspice', 'tt']}" in lines
    instances = [line for line in lines if line.startswith("X")]
    assert len(instances) == len(set(line.split()[0] for line in instances)) == 8 * characterise.SAMPLES
    assert characterise.SAMPLES >= 300


def test_table_renders_as_python_that_reads_back():
    table = {"meta": {"seeds": {"tt": 1301}, "note": "it's"}, NMOS: {"ekv": {12.0: {"vt": 0.5657, "i_spec": 7.98e-07}}}}
    assert eval(characterise.render(table)) == table
    with pytest.raises(CharacteriseError):
        characterise.render({"x": float("nan")})


# the committed table

def test_table_says_it_is_generated():
    first = open(sky130a_table.__file__).readline()
    assert first.startswith("# Generated by beacon_weights/kits/characterise.py (make kit-table KIT=sky130A)")
    assert "Do not edit by hand" in first


def positive(value):
    return isinstance(value, float) and math.isfinite(value) and value > 0


def test_table_has_every_figure_the_sizing_reads():
    table = sky130a_table.TABLE
    meta = table["meta"]
    assert meta["mismatch"]["samples"] >= 300
    assert set(meta["mismatch"]["seeds"]) == {"combined", "ngspice"}
    assert positive(meta["off_current"]["body"])

    for model, lengths in ((NMOS, characterise.UNIT_LENGTHS + characterise.SHORT_LENGTHS), (PMOS, characterise.SHORT_LENGTHS)):
        device = table[model]
        for l in lengths:
            fit = device["ekv"][l]
            assert positive(fit["vt"]) and fit["n"] > 1 and positive(fit["i_spec"])
            assert positive(device["vt_corners"][l]["ss"]) and positive(device["vt_corners"][l]["ff"])
            assert device["vt_corners"][l]["ss"] > fit["vt"] > device["vt_corners"][l]["ff"]
        assert positive(device["cox"]) and positive(device["cgdo"]) and device["cf"] >= 0
        for library in ("combined", "ngspice", "design"):
            assert positive(device["pelgrom"][library]["a_vt"]) and device["pelgrom"][library]["a_k"] >= 0

    nfet = table[NMOS]
    for l in characterise.UNIT_LENGTHS + characterise.SHORT_LENGTHS:
        assert positive(nfet["body_effect"][l])
    for key, lengths in (("100e-9", characterise.UNIT_LENGTHS), ("1.6e-6", characterise.SHORT_LENGTHS)):
        for l in lengths:
            assert all(positive(nfet["early_voltage"][key][l]["va"][vds]) for vds in (0.3, 1.0))
    mismatch = [nfet["sigma_id_sqrt_wl"]] + [nfet["sigma_id_sqrt_wl_corners"][corner] for corner in ("ss", "ff")]
    for by_current in mismatch:
        for key in ("100e-9", "20e-9"):
            for l in characterise.UNIT_LENGTHS:
                entry = by_current[key][l]
                assert positive(entry["combined"]) and positive(entry["ngspice"])
                assert entry["design"] == max(entry["combined"], entry["ngspice"])

    off = table[PMOS]["off_current"]
    for gate in (1.98, 1.62):
        for w in (0.42, 0.84):
            assert all(positive(off[gate][w][l]) for l in (0.15, 0.35, 0.5, 0.75, 1.0))
    for key in ("100e-9", "1.6e-6"):
        assert positive(table[PMOS]["sigma_id_sqrt_wl"][key][0.5]["design"])


# hand calculations against the generated table

def _gm_over_id(entry, current, width, length, celsius=27.0):
    ut = 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19
    root = math.sqrt(current / (entry["i_spec"] * width / length))
    return (1 - math.exp(-root)) / (entry["n"] * ut * root)


def test_combined_sigma_against_the_kit_constant():
    # the combined library draws only delvto, so sigma(ID)/ID = gm/ID x sigma(VT), with the kit's own W and L factors
    TABLE = sky130a_table.TABLE
    nfet = TABLE["sky130_fd_pr__nfet_01v8"]
    constant = TABLE["meta"]["mismatch"]["models"]["combined"]["sky130_fd_pr__nfet_01v8"]["constants"]["sw_mm_vth0_sky130_fd_pr__nfet_01v8"]
    w, l = 1.5, 12.0
    factors = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    sigma_vt = constant * factors / math.sqrt(w * l)
    hand = _gm_over_id(nfet["ekv"][l], 100e-9, w, l) * sigma_vt
    table = nfet["sigma_id_sqrt_wl"]["100e-9"][l]["combined"] / math.sqrt(w * l)
    assert table == pytest.approx(hand, rel=0.08)


def test_ngspice_sigma_lies_between_its_threshold_and_its_threshold_with_voff_draws():
    # vth0 alone gives the floor; vth0 and voff added in full give the ceiling
    TABLE = sky130a_table.TABLE
    nfet = TABLE["sky130_fd_pr__nfet_01v8"]
    constants = TABLE["meta"]["mismatch"]["models"]["ngspice"]["sky130_fd_pr__nfet_01v8"]["by_length"][12.0]
    w, l = 1.5, 12.0
    gm_id = _gm_over_id(nfet["ekv"][l], 100e-9, w, l)
    floor = gm_id * constants["vth0"] / math.sqrt(w * l)
    ceiling = gm_id * math.hypot(constants["vth0"], constants["voff"]) / math.sqrt(w * l)
    table = nfet["sigma_id_sqrt_wl"]["100e-9"][l]["ngspice"] / math.sqrt(w * l)
    assert floor < table < ceiling


def test_ekv_fit_gives_the_current_of_the_drain_sweep_bias():
    # the drain sweep's gate was set for 100 nA at VDS = 0.3 V; the fit, taken at VDS = 1 V, must read
    # that plus the Early rise between the two drain voltages
    TABLE = sky130a_table.TABLE
    nfet = TABLE["sky130_fd_pr__nfet_01v8"]
    entry, bias = nfet["ekv"][12.0], nfet["early_voltage"]["100e-9"][12.0]
    ut = 1.380649e-23 * 300.15 / 1.602176634e-19
    fitted = entry["i_spec"] * 1.5 / 12.0 * math.log1p(math.exp((bias["vgs"] - entry["vt"]) / (2 * entry["n"] * ut))) ** 2
    early_rise = 1 + (1.0 - 0.3) / bias["va"][0.3]
    assert fitted == pytest.approx(100e-9 * early_rise, rel=0.05)


def test_off_current_falls_with_a_subthreshold_slope_between_gate_levels():
    # 0.36 V of gate swing at 125 C must span ln(ratio) = 0.36 / (n UT) with n of a real device
    TABLE = sky130a_table.TABLE
    off = TABLE["sky130_fd_pr__pfet_01v8"]["off_current"]
    ut = 1.380649e-23 * 398.15 / 1.602176634e-19
    for length in (0.5, 0.75, 1.0):
        ratio = off[1.62][0.84][length] / off[1.98][0.84][length]
        slope = 0.36 / (ut * math.log(ratio))
        assert 1.1 < slope < 1.8, (length, slope)
