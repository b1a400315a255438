from beacon_weights.spec import DacSpec

SPEC = DacSpec(name="garbled", kit="sky130A", resolution=8 unary_bits=4)
