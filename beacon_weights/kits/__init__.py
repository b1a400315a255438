"""Kit facts: device and cell names, layers, drawing rules and the fitted device table."""

import importlib

from beacon_weights.spec import KITS

_MODULES = {"sky130A": "sky130a"}


def load(name):
    if name not in KITS:
        raise ValueError(f"kit: {name!r} is not a kit on this machine; one of {', '.join(KITS)}")
    if name not in _MODULES:
        raise ValueError(f"kit: {name} has no kit module yet")
    return importlib.import_module(f"beacon_weights.kits.{_MODULES[name]}")
