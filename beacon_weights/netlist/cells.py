"""SPICE subcircuits of the unit current source and the analog switch slice."""


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def device(name, drain, gate, source, body, model, w, l):
    return f"X{name} {drain} {gate} {source} {body} {model} W={_um(w)} L={_um(l)} nf=1"


def unit(kit, sizes, name):
    """One unit transistor. Its dummy poly carries no device."""
    u = sizes["unit"]
    return "\n".join([
        f".subckt {name} D VB1 VSS",
        device("M1", "D", "VB1", "VSS", "VSS", kit.NMOS, u["w"], u["l"]),
        ".ends",
    ])


def switch(kit, sizes, name):
    """Cascode, PMOS switch pair in triode and the half-area dummies of one segment."""
    cas, sw, dummy = sizes["cascode"], sizes["switch"], sizes["dummy"]
    return "\n".join([
        f".subckt {name} N2 VB2 Q QN OUTP OUTN VDDA VSS",
        device("Mcas", "N3", "VB2", "N2", "VSS", kit.NMOS, cas["w"], cas["l"]),
        device("Msw_p", "OUTP", "QN", "N3", "VDDA", kit.PMOS, sw["w"], sw["l"]),
        device("Msw_n", "OUTN", "Q", "N3", "VDDA", kit.PMOS, sw["w"], sw["l"]),
        device("Mdummy_p", "OUTP", "Q", "OUTP", "VDDA", kit.PMOS, dummy["w"], dummy["l"]),
        device("Mdummy_n", "OUTN", "QN", "OUTN", "VDDA", kit.PMOS, dummy["w"], dummy["l"]),
        ".ends",
    ])
