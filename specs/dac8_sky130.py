"""8-bit segmented DAC on SKY130, the proof block."""

from beacon_weights.spec import DacSpec

SPEC = DacSpec(
    name="dac8_sky130",
    kit="sky130A",
    resolution=8,
    unary_bits=4,
    i_lsb=100e-9,
    r_load=10e3,
    c_load=1e-12,
    supply=1.8,
    supply_tolerance=0.10,
    update_rate=1e6,
    yield_target=0.9,
    yield_samples=40,
    dnl_limit=0.5,
    inl_limit=1.0,
    supply_skew=0.36,
)
