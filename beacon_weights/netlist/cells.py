"""SPICE subcircuits of the unit current source, the analog switch slice and the bias."""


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


def bias(kit, sizes, name):
    """The VB1 copies sink the PMOS mirror's current, and its output feeds the VB2 generator's two diodes.

    The copies are repeated instances at the unit's size. PG is the mirror's gate and MID the node between the
    generator's diodes."""
    copy, mirror = sizes["bias_copy"], sizes["bias_mirror"]
    top, bottom = sizes["bias_generator_top"], sizes["bias_generator_bottom"]
    return "\n".join([
        f".subckt {name} VB1 VB2 VDDA VSS",
        *[device(f"Mcopy{index}", "PG", "VB1", "VSS", "VSS", kit.NMOS, copy["w"], copy["l"]) for index in range(1, int(copy["count"]) + 1)],
        device("Mmirror_in", "PG", "PG", "VDDA", "VDDA", kit.PMOS, mirror["w"], mirror["l"]),
        device("Mmirror_out", "VB2", "PG", "VDDA", "VDDA", kit.PMOS, mirror["w"], mirror["l"]),
        device("Mtop", "VB2", "VB2", "MID", "VSS", kit.NMOS, top["w"], top["l"]),
        device("Mbottom", "MID", "MID", "VSS", "VSS", kit.NMOS, bottom["w"], bottom["l"]),
        ".ends",
    ])
