import numpy as np
import pytest

from beacon_weights import spec as specs
from beacon_weights.benches import compare, fft
from beacon_weights.results import CheckError
from beacon_weights.sizing import kit_devices

LSB = 2e-3


@pytest.fixture(scope="module")
def proof():
    return specs.load("specs/dac8_sky130.py")


def ideal(codes=256):
    return LSB * (np.arange(codes) - (codes - 1) / 2)


# slices that move

def test_mid_scale_carry_moves_one_unary_and_four_binary_slices(proof):
    assert compare.carry_slices(proof) == 5


def test_flips_counted_by_hand(proof):
    # 0 to 255 moves all 19 slices, and back again
    assert compare.slice_flips(proof, [0, 255]) == 19
    # 16 to 17 moves B0 only, 17 to 16 the same
    assert compare.slice_flips(proof, [16, 17]) == 1


# static SFDR of the fft record

def test_ideal_staircase_reads_the_held_record_by_hand(proof):
    # the ideal 8-bit staircase at bin 27 with each update held for 8 points
    assert compare.static_sfdr(proof, ideal()) == pytest.approx(58.2, abs=0.1)


def test_static_sfdr_of_a_reversed_curve_is_unchanged(proof):
    assert compare.static_sfdr(proof, -ideal()) == pytest.approx(compare.static_sfdr(proof, ideal()), abs=1e-9)


# supply

def test_flip_capacitance_is_a_few_femtofarads(proof):
    kit = kit_devices(proof)
    sizing = {"devices": {
        "latch_inverter_n": {"w": 0.42, "l": 0.35}, "latch_inverter_p": {"w": 1.055, "l": 0.35},
        "latch_keeper_n": {"w": 0.42, "l": 1.0}, "latch_keeper_p": {"w": 0.915, "l": 1.0},
        "latch_driver_n": {"w": 0.42, "l": 0.35}, "latch_driver_p": {"w": 0.42, "l": 0.35},
        "switch": {"w": 0.84, "l": 0.5}, "dummy": {"w": 0.42, "l": 0.5}}}
    assert 5e-15 < compare.flip_capacitance(kit, sizing["devices"]) < 30e-15


# noise

def test_thermal_density_needs_the_corner_temperature(proof):
    sizing = {"steps": [{"name": "LSB current", "values": {"noise_ratio_by_temp": {"27.0": 800.0}}}]}
    thermal, ratio = compare.thermal_density(proof, sizing, 27)
    assert ratio == 800.0
    assert thermal == pytest.approx(6.6667e-13 / 800, rel=1e-3)
    with pytest.raises(CheckError, match="no noise ratio at 125"):
        compare.thermal_density(proof, sizing, 125)


def test_missing_step_fails():
    with pytest.raises(CheckError, match="no step"):
        compare.step_values({"steps": []}, "segmentation")


# mismatch

def write_sample(path, difference):
    names = ["v(code)", "v(outp)", "v(outn)"]
    columns = [np.arange(difference.size), 1.6 - difference / 2, 1.6 + difference / 2]
    lines = ["Title: synthetic", "Date: x", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {difference.size}", "Variables:",
             *(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)), "Values:"]
    for point in range(difference.size):
        lines += [f"{point}\t{columns[0][point]:.12e}", *(f"\t{column[point]:.12e}" for column in columns[1:])]
    path.mkdir(parents=True)
    (path / "mc.raw").write_text("\n".join(lines) + "\n")


def test_unit_sigma_from_unary_segments(proof, tmp_path):
    generator = np.random.default_rng(3)
    sigma = 0.02
    folders = []
    for sample in range(40):
        units = 1 + sigma * generator.standard_normal(proof.units)
        binary = [units[:1].sum(), units[1:3].sum(), units[3:7].sum(), units[7:15].sum()]
        segments = units[15:].reshape(15, 16).sum(axis=1)
        codes = np.arange(proof.codes)
        level = sum(binary[bit] * ((codes >> bit) & 1) for bit in range(4))
        level = level + np.concatenate([[0], np.cumsum(segments)])[codes >> 4]
        folder = tmp_path / f"tt_sample_{sample}"
        write_sample(folder, LSB * level)
        folders.append(folder)
    unit, inl, dnl, held = compare.mc_spreads(proof, folders)
    assert unit == pytest.approx(sigma, rel=0.1)
    assert held == 1.0
    assert 0 < dnl < inl


def test_one_sample_is_not_a_spread(proof, tmp_path):
    folder = tmp_path / "tt_sample_1"
    write_sample(folder, ideal())
    with pytest.raises(CheckError, match="fewer than two"):
        compare.mc_spreads(proof, [folder])


def test_sample_without_its_raw_fails(proof, tmp_path):
    with pytest.raises(CheckError, match="missing"):
        compare.mc_spreads(proof, [tmp_path / "a", tmp_path / "b"])


def test_record_codes_are_the_fft_bench_codes(proof):
    assert len(fft.sine_codes(proof)) == fft.UPDATES
