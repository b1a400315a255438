import math

import pytest

from beacon_weights.equations import FORMS, SECTIONS


def test_every_form_names_its_section():
    assert set(FORMS) == set(SECTIONS)
    assert all(SECTIONS[name][0].isdigit() for name in SECTIONS)


def test_inl_worst_against_hand_calculation():
    # (2.17) at X = 255: I X + VDD G X over 1 + G RL X, less I X, over 2 I
    current, conductance, load, supply = 100e-9, 1e-10, 10e3, 1.8
    output = (current * 255 + supply * conductance * 255) / (1 + conductance * load * 255)
    hand = (output - current * 255) / (2 * current)
    assert FORMS["inl_worst"](G_LSB=conductance, I_LSB=current, N=8, R_L=load, V_DD=supply) == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(255 * 1e-10 * (1.8 - 0.255) / 2e-7 / (1 + 2.55e-4), rel=1e-9)


def test_mismatch_sigmas_of_the_proof_segmentation():
    # 15 binary units and 15 segments of 16: sigma_INL = 0.5 sqrt(255) sigma, sigma_DNL = sqrt(31) sigma
    assert FORMS["sigma_inl"](sigma=0.02, N_bin=4, N_seg=4) == pytest.approx(0.5 * math.sqrt(255) * 0.02)
    assert FORMS["sigma_dnl"](sigma=0.02, N_bin=4) == pytest.approx(math.sqrt(31) * 0.02)


def test_quantisation_noise_is_the_differential_step():
    # a differential step of 2 I RL gives (2 I RL)^2 / 12 over Fs / 2
    step = 2 * 100e-9 * 10e3
    assert FORMS["noise_quantisation"](I_LSB=100e-9, R_L=10e3, F_s=1e6) == pytest.approx(step**2 / 12 / 0.5e6)


def test_thermal_noise_is_the_loads_alone_without_sources():
    kt = 1.380649e-23 * 300
    value = FORMS["noise_thermal"](k_B=1.380649e-23, T=300, gm_over_id=0.0, I_LSB=100e-9, N=8, R_L=10e3)
    assert value == pytest.approx(2 * 4 * kt * 10e3)


def test_settling_of_a_lone_output_pole():
    # with P3 and P2 far above Pout the step is 1 - exp(-t/RC); 0.5 LSB of 255 is reached at RC ln(510)
    tau = 10e-9
    settle = tau * math.log(510)
    values = dict(P_out=1 / tau, P_3=1e4 / tau, P_2=2e3 / tau, gamma_2=0.0)
    assert 1 - FORMS["settling_response"](t=settle, **values) == pytest.approx(1 / 510, rel=1e-3)
    assert FORMS["settling_response"](t=0.0, **values) == pytest.approx(0.0, abs=1e-12)


def test_charge_term_starts_and_ends_at_zero():
    values = dict(P_out=1e8, P_3=5e9, P_2=5e8, gamma_2=0.0)
    plain = [FORMS["settling_response"](t=t, **values) for t in (0.0, 1e-6)]
    values["gamma_2"] = 0.2
    charged = [FORMS["settling_response"](t=t, **values) for t in (0.0, 1e-6)]
    assert charged == pytest.approx(plain, abs=1e-12)
    assert FORMS["settling_response"](t=20e-9, **values) > FORMS["settling_response"](t=20e-9, **dict(values, gamma_2=0.0))


def test_feedthrough_against_hand_calculation():
    # 1 um of width with 0.25 fF/um overlap, 1.8 V into 1 pF: 0.45 mV
    assert FORMS["feedthrough_overlap"](C_ov=0.25e-15, W=1.0, V_DD=1.8, C_L=1e-12) == pytest.approx(0.45e-3)
    assert FORMS["feedthrough_channel"](W=1.0, L=0.5, C_ox=8e-15, V_eff=1.0, C_L=1e-12) == pytest.approx(2e-3)


def test_area_grows_with_the_square_of_the_guard():
    one = FORMS["area_from_table"](S=1.0, sigma=0.03, sigma_sqrt_wl=0.1)
    assert one == pytest.approx((0.1 / 0.03) ** 2)
    assert FORMS["area_from_table"](S=2.0, sigma=0.03, sigma_sqrt_wl=0.1) == pytest.approx(4 * one)


def test_missing_symbol_is_named():
    with pytest.raises(KeyError, match="sigma_dnl .* needs N_bin"):
        FORMS["sigma_dnl"](sigma=0.02)


def test_vb2_window_edges_against_hand_calculation():
    # (2.25): VDD - I (2^N - 1) RL + Vt; (2.28) with 2% current error and 5 mV of Vt
    assert FORMS["vb2_max"](V_DD=1.62, I_LSB=100e-9, N=8, R_L=10e3, Vt_CAS=0.5) == pytest.approx(1.62 - 0.255 + 0.5)
    shift = FORMS["dvb2_max"](I_LSB=100e-9, N=8, R_L=10e3, dI_rel=0.02, dRL_rel=0.0, dVt_CAS=0.005)
    assert shift == pytest.approx(0.255 * 0.02 + 0.005)
