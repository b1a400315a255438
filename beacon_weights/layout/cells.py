"""The unit current source and the switch slice, drawn from the sizing's devices.

Both cells abut in x with their rails running edge to edge. Shapes that must not join a
neighbour keep half their spacing from the cell's edge; implants and the switch's nwell
cover the cell from edge to edge, so they merge with the neighbour's.
"""

from beacon_weights.layout.devices import Canvas, contact_li_half, cuts, li_cover, mcon_landing, mcons_on, poly_contact, strip, terminal_lengths, via

# length of the met2 stubs at D, N2, OUTP and OUTN, um
STUB_LENGTH = 0.6


def device_size(sizes, role):
    """(w, l) in um of one device of the sizing."""
    if role not in sizes:
        raise ValueError(f"layout: the sizing has no {role!r} device; it holds {', '.join(sorted(sizes)) or 'none'}")
    device = sizes[role]
    missing = [key for key in ("w", "l") if key not in device]
    if missing:
        raise ValueError(f"layout: the {role!r} device has no {' or '.join(missing)}")
    return float(device["w"]), float(device["l"])


def _tap(canvas, area, axis):
    """Tap diffusion with a line of licons and li along axis; returns the li."""
    rule = canvas.rules
    canvas.draw("tap", area)
    margins = (rule["licon.7"], rule["licon.5c"]) if axis == "x" else (rule["licon.5c"], rule["licon.7"])
    return li_cover(canvas, cuts(canvas, "licon", area, rule["licon.1"], rule["licon.2"], *margins), axis)


def _rail(canvas, li, x0, x1):
    """A met1 rail across the cell over a strip of li, joined to it by mcons."""
    rule = canvas.rules
    for mcon in mcons_on(canvas, li):
        canvas.draw("mcon", mcon)
    return canvas.draw("met1", canvas.rect(x0, li.y0 - rule["m1.5"], x1, li.y1 + rule["m1.5"]))


def _up_to_met2(canvas, li):
    """A horizontal terminal's li brought up to a met2 stub that hangs below its via; returns the stub."""
    rule = canvas.rules
    mcons = mcons_on(canvas, li)
    for mcon in mcons:
        canvas.draw("mcon", mcon)
    x, y = canvas.snap(li.cx), canvas.snap(li.cy)
    landing = rule["via.1a"] / 2 + rule["via.5a"]
    canvas.draw("met1", canvas.rect(min(mcons[0].x0 - rule["m1.4"], x - landing), li.y0 - rule["m1.5"],
                                    max(mcons[-1].x1 + rule["m1.4"], x + landing), li.y1 + rule["m1.5"]))
    cut = via(canvas, x, y, long_axis="y", landings=("met2",))
    return canvas.draw("met2", canvas.rect(cut.x0 - rule["m2.4"], cut.y1 + rule["m2.5"] - STUB_LENGTH, cut.x1 + rule["m2.4"], cut.y1 + rule["m2.5"]))


def unit(kit, sizes, name):
    width, length = device_size(sizes, "unit")
    canvas = Canvas(kit, name)
    rule = kit.RULES
    licon = rule["licon.1"]

    # columns in x
    tap_x0 = rule["difftap.3"] / 2
    tap_x1 = tap_x0 + licon + 2 * rule["licon.5c"]
    psdm_x1 = tap_x1 + rule["nsd.5a"]
    diff_x0 = canvas.snap_up(max(tap_x1 + rule["difftap.3"], psdm_x1 + rule["nsd.5a"]))
    diff_x1 = canvas.snap(diff_x0 + width)
    gate_x = diff_x1 + rule["licon.14"] + licon / 2

    # rows in y
    dummy_low = canvas.rect(diff_x0 - rule["poly.8"], rule["poly.2"] / 2, diff_x1 + rule["poly.8"], rule["poly.2"] / 2 + rule["poly.1a"])
    device = strip(canvas, dummy_low.y1 + rule["poly.4"], diff_x0, width, [length], along="y")
    source, drain = device.terminals
    channel = device.channels[0]
    dummy_high = canvas.rect(dummy_low.x0, device.diffusion.y1 + rule["poly.4"], dummy_low.x1,
                             device.diffusion.y1 + rule["poly.4"] + rule["poly.1a"])
    height = canvas.snap_up(dummy_high.y1 + rule["poly.2"] / 2)

    # gate and its contact, under a VB1 rail that must clear the VSS rail and the drain's met1
    rail = licon + 2 * rule["m1.5"]
    if drain.y0 - source.y1 < rail + 2 * (rule["m1.2"] + rule["m1.5"]):
        shortest = rail + 2 * (rule["m1.2"] + rule["m1.5"]) - 2 * rule["licon.11"]
        raise ValueError(f"layout: the unit's gate of {length} um leaves no room for the VB1 rail; it needs {shortest:.2f} um")
    canvas.draw("poly", channel.grown(rule["poly.8"], 0))
    gate_contact, _ = poly_contact(canvas, gate_x, canvas.snap(channel.cy))

    # The next unit's psdm starts at this cell's right edge, so the gate contact keeps licon.9 from it.
    cell_width = canvas.snap_up(max(gate_contact.x1 + rule["licon.8a"] + rule["poly.2"] / 2,
                                    gate_contact.x1 + rule["licon.15"] + rule["npc.2"] / 2,
                                    gate_contact.x1 + rule["licon.9"]))

    # dummy poly, left floating
    canvas.draw("poly", dummy_low)
    canvas.draw("poly", dummy_high)

    # substrate tap along the left side, tied to the source
    tap_li = _tap(canvas, canvas.rect(tap_x0, rule["difftap.3"] / 2, tap_x1, height - rule["difftap.3"] / 2), "y")
    canvas.draw("li", canvas.rect(tap_li.x0, source.y0, source.x0, source.y1))

    # implants
    canvas.draw("psdm", canvas.rect(0, 0, psdm_x1, height))
    canvas.draw("nsdm", canvas.rect(psdm_x1, 0, cell_width, height))

    # rails
    vss = _rail(canvas, source, 0, cell_width)
    canvas.draw("mcon", gate_contact)
    vb1 = canvas.draw("met1", canvas.rect(0, gate_contact.y0 - rule["m1.5"], cell_width, gate_contact.y1 + rule["m1.5"]))

    # drain up to a met2 stub
    stub = _up_to_met2(canvas, drain)

    canvas.label("met2", "D", stub.cx, stub.cy)
    canvas.label("met1", "VB1", cell_width / 2, vb1.cy)
    canvas.label("met1", "VSS", cell_width / 2, vss.cy)
    return canvas


def switch(kit, sizes, name):
    """Drawn about x = 0 and moved to the origin at the end; the OUTP half is the mirror image of the OUTN half."""
    cascode_w, cascode_l = device_size(sizes, "cascode")
    switch_w, switch_l = device_size(sizes, "switch")
    dummy_w, dummy_l = device_size(sizes, "dummy")
    canvas = Canvas(kit, name)
    rule = kit.RULES
    licon, tap_height = rule["licon.1"], rule["licon.1"] + 2 * rule["licon.5c"]
    pad_half = licon / 2 + rule["licon.8a"]
    m1_half = rule["ct.1"] / 2 + rule["m1.4"]
    landing_long, landing_short = rule["via.1a"] / 2 + rule["via.5a"], rule["via.1a"] / 2 + rule["via.4a"]
    stub_half = rule["via.1a"] / 2 + rule["m2.4"]
    outer, inner = terminal_lengths(rule)

    # switch pair in x: OUTP | QN | N3 | Q | OUTN, the dummies outside it
    half_inner = canvas.snap_up(max(inner / 2, pad_half + rule["poly.2"] / 2 - switch_l / 2,
                                    2 * m1_half + rule["m1.2"] - switch_l / 2))
    pair_x0 = -(half_inner + switch_l + outer)
    dummy_length = 2 * outer + dummy_l
    dummy_x1 = pair_x0 - rule["difftap.3"]
    half = canvas.snap_up(-(dummy_x1 - dummy_length) + rule["difftap.8"])
    half = canvas.snap_up(max(half, cascode_w / 2 + rule["licon.14"] + licon + rule["licon.15"] + rule["npc.2"] / 2))

    # substrate tap and VSS rail
    ptap = canvas.rect(-half + rule["difftap.3"] / 2, rule["difftap.3"] / 2, half - rule["difftap.3"] / 2, rule["difftap.3"] / 2 + tap_height)
    vss = _rail(canvas, _tap(canvas, ptap, "x"), -half, half)

    # cascode, current along y: N2 below, N3 above
    cascode = strip(canvas, ptap.y1 + rule["difftap.3"], canvas.snap(-cascode_w / 2), cascode_w, [cascode_l], along="y")
    n2, n3 = cascode.terminals
    n2_stub = _up_to_met2(canvas, n2)

    # cascode gate, contacted on both sides under the VB2 rail
    channel = cascode.channels[0]
    canvas.draw("poly", channel.grown(rule["poly.8"], 0))
    vb2_y = canvas.snap(max(channel.cy, n2.y1 + rule["m1.5"] + rule["m1.2"] + licon / 2 + rule["m1.5"]))
    gate_pads = []
    for edge, side in ((cascode.diffusion.x1, 1), (cascode.diffusion.x0, -1)):
        contact, _ = poly_contact(canvas, canvas.snap(edge + side * (rule["licon.14"] + licon / 2)), vb2_y)
        pad = contact.grown(rule["licon.8a"])
        gate_pads.append(canvas.draw("poly", canvas.rect(pad.x0, min(channel.y0, pad.y0), pad.x1, max(channel.y1, pad.y1))))
        canvas.draw("mcon", contact)
    vb2 = canvas.draw("met1", canvas.rect(-half, vb2_y - licon / 2 - rule["m1.5"], half, vb2_y + licon / 2 + rule["m1.5"]))

    # nwell rows: p-diffusions top-aligned
    nwell_y0 = cascode.diffusion.y1 + rule["difftap.9"]
    pmos_y0 = canvas.snap_up(max(nwell_y0 + rule["difftap.8"], max(p.y1 for p in gate_pads) + rule["poly.2"] + rule["poly.8"]))
    pmos_y1 = canvas.snap(pmos_y0 + max(switch_w, dummy_w))
    pair = strip(canvas, pair_x0, pmos_y1 - switch_w, switch_w, [switch_l, switch_l], along="x", inner=2 * half_inner)
    dummy_p = strip(canvas, dummy_x1 - dummy_length, pmos_y1 - dummy_w, dummy_w, [dummy_l], along="x")
    dummy_n = strip(canvas, -dummy_x1, pmos_y1 - dummy_w, dummy_w, [dummy_l], along="x")
    outp, n3_top, outn = pair.terminals

    # N3 on li, from the cascode's drain up the axis to the pair's shared terminal
    canvas.draw("li", canvas.rect(n3_top.x0, n3.y0, n3_top.x1, n3_top.y1))

    # outputs: each dummy's terminals joined to its switch's drain, up to a met2 stub
    for dummy, drain in ((dummy_p, outp), (dummy_n, outn)):
        row = dummy.contacts[0][0]
        canvas.draw("li", canvas.rect(min(dummy.terminals[0].x0, drain.x0), row.y0, max(dummy.terminals[-1].x1, drain.x1), row.y1))
    lowest = pair.contacts[0][0]
    canvas.pair("mcon", lowest)
    canvas.pair("met1", canvas.rect(lowest.cx - landing_long, lowest.y0 - rule["m1.5"], lowest.cx + landing_long, lowest.y1 + rule["m1.5"]))
    cut = canvas.pair("via", canvas.square(lowest.cx, lowest.cy, rule["via.1a"]))
    out_stub = canvas.pair("met2", canvas.rect(cut.x0 - rule["m2.4"], cut.y1 + rule["m2.5"] - STUB_LENGTH, cut.x1 + rule["m2.4"], cut.y1 + rule["m2.5"]))

    # gates, contacted above the p-diffusions
    # A short gate brings its contact's li pad diagonally close to the terminals' li: raise the pads then.
    terminals_top = max(li.y1 for row in (dummy_p, pair, dummy_n) for li in row.terminals)
    beside = min(switch_l, dummy_l) / 2 + rule["licon.11"] - licon / 2
    above = (rule["li.3"] ** 2 - beside ** 2) ** 0.5 if beside < rule["li.3"] else 0.0
    gate_y = canvas.snap_up(max(pmos_y1 + max(rule["licon.14"], rule["licon.9"] + rule["nsd.5a"]) + licon / 2,
                                terminals_top + above + contact_li_half(canvas)))
    gates = [dummy_p.channels[0], pair.channels[0], pair.channels[1], dummy_n.channels[0]]
    x_q_dummy, x_qn_switch, x_q_switch, x_qn_dummy = (canvas.snap(gate.cx) for gate in gates)
    for gate in gates:
        canvas.draw("poly", canvas.rect(gate.x0, gate.y0 - rule["poly.8"], gate.x1, gate_y + pad_half))
        contact, _ = poly_contact(canvas, canvas.snap(gate.cx), gate_y, npc=False)
        canvas.draw("mcon", contact)
        mcon_landing(canvas, contact)
    npc = licon / 2 + rule["licon.15"]
    canvas.draw("npc", canvas.rect(x_q_dummy - npc, gate_y - npc, x_qn_dummy + npc, gate_y + npc))

    # Q and QN cross on the axis; QN bridges over Q on met2
    low = canvas.rect(0, gate_y - licon / 2 - rule["m1.5"], 0, gate_y + licon / 2 + rule["m1.5"])
    high = canvas.rect(0, low.y1 + rule["m1.2"], 0, low.y1 + rule["m1.2"] + 2 * landing_short)
    canvas.draw("met1", canvas.rect(x_q_dummy - m1_half, low.y0, x_q_dummy + m1_half, high.y1))
    q_track = canvas.draw("met1", canvas.rect(x_q_dummy - m1_half, high.y0, m1_half, high.y1))
    canvas.draw("met1", canvas.rect(-m1_half, low.y0, m1_half, high.y1))
    canvas.draw("met1", canvas.rect(-m1_half, low.y0, x_q_switch + m1_half, low.y1))
    bridge_x = -(m1_half + rule["m1.2"] + landing_long)
    canvas.draw("met1", canvas.rect(bridge_x - landing_long, low.y0, max(bridge_x + landing_long, x_qn_switch + m1_half), low.y1))
    qn_track = canvas.draw("met1", canvas.rect(-bridge_x - landing_long, high.y0, x_qn_dummy + m1_half, high.y1))
    canvas.draw("met1", canvas.rect(x_qn_dummy - m1_half, low.y0, x_qn_dummy + m1_half, high.y1))
    via(canvas, bridge_x, gate_y, landings=())
    via(canvas, -bridge_x, high.cy, landings=())
    canvas.draw("met2", canvas.rect(bridge_x - stub_half, gate_y - landing_long, bridge_x + stub_half, high.y1))
    canvas.draw("met2", canvas.rect(bridge_x - stub_half, high.y0, -bridge_x + landing_long, high.y1))

    # n-tap and VDDA rail
    ntap = canvas.rect(-half + rule["difftap.10"], high.y1 + rule["m1.2"], half - rule["difftap.10"], high.y1 + rule["m1.2"] + tap_height)
    vdda = _rail(canvas, _tap(canvas, ntap, "x"), -half, half)
    height = canvas.snap_up(ntap.y1 + rule["difftap.10"])
    canvas.draw("nwell", canvas.rect(-half, nwell_y0, half, height))

    # implants in bands across the cell
    implant = rule["nsd.5a"]
    canvas.draw("psdm", canvas.rect(-half, 0, half, ptap.y1 + implant))
    canvas.draw("nsdm", canvas.rect(-half, ptap.y1 + implant, half, pmos_y0 - implant))
    canvas.draw("psdm", canvas.rect(-half, pmos_y0 - implant, half, pmos_y1 + implant))
    canvas.draw("nsdm", canvas.rect(-half, pmos_y1 + implant, half, height))

    for metal, text, x, y in (("met1", "VSS", 0, vss.cy), ("met2", "N2", n2_stub.cx, n2_stub.cy), ("met1", "VB2", 0, vb2.cy),
                              ("met2", "OUTP", out_stub.cx, out_stub.cy), ("met2", "OUTN", -out_stub.cx, out_stub.cy),
                              ("met1", "Q", x_q_dummy, q_track.cy), ("met1", "QN", x_qn_dummy, qn_track.cy), ("met1", "VDDA", 0, vdda.cy)):
        canvas.label(metal, text, x, y)
    canvas.shift(half)
    return canvas
