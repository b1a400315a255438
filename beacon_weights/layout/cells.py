"""The unit current source and the switch slice, drawn from the sizing's devices on the kit's primitives.

Both cells abut in x with their rails running edge to edge. Shapes that must not join a
neighbour keep half their spacing from the cell's edge; implants and the switch's well
cover the cell from edge to edge, so they merge with the neighbour's.
"""

from beacon_weights.layout.canvas import Canvas

# length of the metal-2 stubs at D, N2, OUTP and OUTN, um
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


def _tied_rail(canvas, draw, wire, x0, x1):
    """A metal-1 rail from x0 to x1 over a horizontal wire, joined to it along its length."""
    draw.stack(canvas, wire, 1)
    return draw.rail(canvas, x0, x1, wire.cy)


def _stub(canvas, draw, wire):
    """A horizontal terminal's wire brought up to a metal-2 stub that hangs below its via; returns the stub."""
    landing = draw.stack(canvas, wire, 2)
    return draw.wire(canvas, 2, canvas.rect(landing.x0, landing.y1 - STUB_LENGTH, landing.x1, landing.y1))


def unit(kit, sizes, name):
    width, length = device_size(sizes, "unit")
    canvas = Canvas(kit, name)
    draw = kit.draw
    measure = draw.measures(canvas)

    # columns in x
    tap_x0 = measure.diffusion_space / 2
    tap_x1 = tap_x0 + measure.tap_width
    p_implant_x1 = tap_x1 + measure.implant_enclosure
    diff_x0 = canvas.snap_up(max(tap_x1 + measure.diffusion_space, p_implant_x1 + measure.implant_enclosure))
    diff_x1 = canvas.snap(diff_x0 + width)
    gate_x = diff_x1 + measure.gate_contact_from_n

    # rows in y
    dummy_low = canvas.rect(diff_x0 - measure.gate_extension, measure.poly_space / 2,
                            diff_x1 + measure.gate_extension, measure.poly_space / 2 + measure.poly_width)
    device = draw.device(canvas, dummy_low.y1 + measure.poly_to_diffusion, diff_x0, width, [length], along="y")
    source, drain = device.terminals
    channel = device.channels[0]
    dummy_high = canvas.rect(dummy_low.x0, device.diffusion.y1 + measure.poly_to_diffusion, dummy_low.x1,
                             device.diffusion.y1 + measure.poly_to_diffusion + measure.poly_width)
    height = canvas.snap_up(dummy_high.y1 + measure.poly_space / 2)

    # gate contact, under a VB1 rail that must clear the VSS rail and the drain's metal
    needed = measure.rail_width + 2 * (measure.metal_space + measure.metal_enclosure)
    if drain.y0 - source.y1 < needed:
        shortest = needed - 2 * measure.contact_to_gate
        raise ValueError(f"layout: the unit's gate of {length} um leaves no room for the VB1 rail; it needs {shortest:.2f} um")
    gate = draw.gate_stack(canvas, [gate_x], canvas.snap(channel.cy))[0]

    # The next unit's p implant starts at this cell's right edge, so the gate contact keeps its clearance from it.
    cell_width = canvas.snap_up(gate.cut.x1 + measure.gate_contact_clearance)

    # dummy poly, left floating
    draw.poly(canvas, dummy_low)
    draw.poly(canvas, dummy_high)

    # substrate tap along the left side, tied to the source
    tap_wire = draw.tap(canvas, canvas.rect(tap_x0, measure.diffusion_space / 2, tap_x1, height - measure.diffusion_space / 2), "y")
    draw.wire(canvas, 0, canvas.rect(tap_wire.x0, source.y0, source.x0, source.y1))

    # implants
    draw.implant(canvas, "p", canvas.rect(0, 0, p_implant_x1, height))
    draw.implant(canvas, "n", canvas.rect(p_implant_x1, 0, cell_width, height))

    # rails
    vss = _tied_rail(canvas, draw, source, 0, cell_width)
    vb1 = draw.rail(canvas, 0, cell_width, gate.cut.cy)

    # drain up to a metal-2 stub
    stub = _stub(canvas, draw, drain)

    draw.pin(canvas, 2, "D", stub.cx, stub.cy)
    draw.pin(canvas, 1, "VB1", cell_width / 2, vb1.cy)
    draw.pin(canvas, 1, "VSS", cell_width / 2, vss.cy)
    return canvas


def switch(kit, sizes, name):
    """Drawn about x = 0 and moved to the origin at the end; the OUTP half is the mirror image of the OUTN half."""
    cascode_w, cascode_l = device_size(sizes, "cascode")
    switch_w, switch_l = device_size(sizes, "switch")
    dummy_w, dummy_l = device_size(sizes, "dummy")
    canvas = Canvas(kit, name)
    draw = kit.draw
    measure = draw.measures(canvas)
    track_half = measure.track_width / 2
    landing_long, landing_short = measure.landings[1]
    stub_long, stub_short = measure.landings[2]

    # switch pair in x: OUTP | QN | N3 | Q | OUTN, the dummies outside it
    half_inner = canvas.snap_up(max(measure.inner_terminal / 2,
                                    measure.gate_pad / 2 + measure.poly_space / 2 - switch_l / 2,
                                    measure.track_width + measure.metal_space - switch_l / 2))
    pair_x0 = -(half_inner + switch_l + measure.end_terminal)
    dummy_length = 2 * measure.end_terminal + dummy_l
    dummy_x1 = pair_x0 - measure.diffusion_space
    half = canvas.snap_up(-(dummy_x1 - dummy_length) + measure.well_enclosure)
    half = canvas.snap_up(max(half, cascode_w / 2 + measure.gate_contact_from_n + measure.contact / 2 + measure.gate_contact_clearance))

    # substrate tap and VSS rail
    edge = measure.diffusion_space / 2
    ptap = canvas.rect(-half + edge, edge, half - edge, edge + measure.tap_width)
    vss = _tied_rail(canvas, draw, draw.tap(canvas, ptap, "x"), -half, half)

    # cascode, current along y: N2 below, N3 above
    cascode = draw.device(canvas, ptap.y1 + measure.diffusion_space, canvas.snap(-cascode_w / 2), cascode_w, [cascode_l], along="y")
    n2, n3 = cascode.terminals
    n2_stub = _stub(canvas, draw, n2)

    # cascode gate, contacted on both sides under the VB2 rail
    channel = cascode.channels[0]
    vb2_y = canvas.snap(max(channel.cy, n2.y1 + measure.metal_enclosure + measure.metal_space + measure.rail_width / 2))
    gate_pads = []
    for diffusion_edge, side in ((cascode.diffusion.x1, 1), (cascode.diffusion.x0, -1)):
        pad = draw.gate_stack(canvas, [canvas.snap(diffusion_edge + side * measure.gate_contact_from_n)], vb2_y)[0].pad
        gate_pads.append(draw.poly(canvas, canvas.rect(pad.x0, min(channel.y0, pad.y0), pad.x1, max(channel.y1, pad.y1))))
    vb2 = draw.rail(canvas, -half, half, vb2_y)

    # well rows: p-diffusions top-aligned
    well_y0 = cascode.diffusion.y1 + measure.well_to_n_diffusion
    pmos_y0 = canvas.snap_up(max(well_y0 + measure.well_enclosure,
                                 max(pad.y1 for pad in gate_pads) + measure.poly_space + measure.gate_extension))
    pmos_y1 = canvas.snap(pmos_y0 + max(switch_w, dummy_w))
    pair = draw.device(canvas, pair_x0, pmos_y1 - switch_w, switch_w, [switch_l, switch_l], along="x", inner=2 * half_inner)
    dummy_p = draw.device(canvas, dummy_x1 - dummy_length, pmos_y1 - dummy_w, dummy_w, [dummy_l], along="x")
    dummy_n = draw.device(canvas, -dummy_x1, pmos_y1 - dummy_w, dummy_w, [dummy_l], along="x")
    outp, n3_top, outn = pair.terminals

    # N3 from the cascode's drain up the axis to the pair's shared terminal
    draw.wire(canvas, 0, canvas.rect(n3_top.x0, n3.y0, n3_top.x1, n3_top.y1))

    # outputs: each dummy's terminals joined to its switch's drain, up to a metal-2 stub
    for dummy, drain in ((dummy_p, outp), (dummy_n, outn)):
        row = dummy.contacts[0][0]
        draw.wire(canvas, 0, canvas.rect(min(dummy.terminals[0].x0, drain.x0), row.y0, max(dummy.terminals[-1].x1, drain.x1), row.y1))
    lowest = pair.contacts[0][0]
    out_stub = _stub(canvas, draw, lowest)
    _stub(canvas, draw, lowest.mirrored())

    # gates, contacted above the p-diffusions
    # A short gate brings its contact's wire pad diagonally close to the terminals' wire: raise the pads then.
    terminals_top = max(wire.y1 for row in (dummy_p, pair, dummy_n) for wire in row.terminals)
    beside = min(switch_l, dummy_l) / 2 + measure.contact_to_gate - measure.contact / 2
    above = (measure.wire_space ** 2 - beside ** 2) ** 0.5 if beside < measure.wire_space else 0.0
    gate_y = canvas.snap_up(max(pmos_y1 + measure.gate_contact_from_p, terminals_top + above + measure.gate_wire_half))
    gates = [dummy_p.channels[0], pair.channels[0], pair.channels[1], dummy_n.channels[0]]
    x_q_dummy, x_qn_switch, x_q_switch, x_qn_dummy = (canvas.snap(gate.cx) for gate in gates)
    contacts = draw.gate_stack(canvas, [x_q_dummy, x_qn_switch, x_q_switch, x_qn_dummy], gate_y)
    for gate, contact in zip(gates, contacts):
        draw.poly(canvas, canvas.rect(gate.x0, gate.y1, gate.x1, contact.pad.y1))

    # Q and QN cross on the axis; QN bridges over Q on metal 2
    low = canvas.rect(0, gate_y - measure.rail_width / 2, 0, gate_y + measure.rail_width / 2)
    high = canvas.rect(0, low.y1 + measure.metal_space, 0, low.y1 + measure.metal_space + landing_short)
    draw.wire(canvas, 1, canvas.rect(x_q_dummy - track_half, low.y0, x_q_dummy + track_half, high.y1))
    q_track = draw.wire(canvas, 1, canvas.rect(x_q_dummy - track_half, high.y0, track_half, high.y1))
    draw.wire(canvas, 1, canvas.rect(-track_half, low.y0, track_half, high.y1))
    draw.wire(canvas, 1, canvas.rect(-track_half, low.y0, x_q_switch + track_half, low.y1))
    bridge_x = -(track_half + measure.metal_space + landing_long / 2)
    draw.wire(canvas, 1, canvas.rect(bridge_x - landing_long / 2, low.y0, max(bridge_x + landing_long / 2, x_qn_switch + track_half), low.y1))
    qn_track = draw.wire(canvas, 1, canvas.rect(-bridge_x - landing_long / 2, high.y0, x_qn_dummy + track_half, high.y1))
    draw.wire(canvas, 1, canvas.rect(x_qn_dummy - track_half, low.y0, x_qn_dummy + track_half, high.y1))
    draw.via(canvas, bridge_x, gate_y, landings=())
    draw.via(canvas, -bridge_x, high.cy, landings=())
    draw.wire(canvas, 2, canvas.rect(bridge_x - stub_short / 2, gate_y - stub_long / 2, bridge_x + stub_short / 2, high.y1))
    draw.wire(canvas, 2, canvas.rect(bridge_x - stub_short / 2, high.y0, -bridge_x + stub_long / 2, high.y1))

    # n-tap and VDDA rail
    ntap_y0 = high.y1 + measure.metal_space
    ntap = canvas.rect(-half + measure.well_tap_enclosure, ntap_y0, half - measure.well_tap_enclosure, ntap_y0 + measure.tap_width)
    vdda = _tied_rail(canvas, draw, draw.tap(canvas, ntap, "x"), -half, half)
    height = canvas.snap_up(ntap.y1 + measure.well_tap_enclosure)
    draw.well(canvas, canvas.rect(-half, well_y0, half, height))

    # implants in bands across the cell
    margin = measure.implant_enclosure
    draw.implant(canvas, "p", canvas.rect(-half, 0, half, ptap.y1 + margin))
    draw.implant(canvas, "n", canvas.rect(-half, ptap.y1 + margin, half, pmos_y0 - margin))
    draw.implant(canvas, "p", canvas.rect(-half, pmos_y0 - margin, half, pmos_y1 + margin))
    draw.implant(canvas, "n", canvas.rect(-half, pmos_y1 + margin, half, height))

    for metal, text, x, y in ((1, "VSS", 0, vss.cy), (2, "N2", n2_stub.cx, n2_stub.cy), (1, "VB2", 0, vb2.cy),
                              (2, "OUTP", out_stub.cx, out_stub.cy), (2, "OUTN", -out_stub.cx, out_stub.cy),
                              (1, "Q", x_q_dummy, q_track.cy), (1, "QN", x_qn_dummy, qn_track.cy), (1, "VDDA", 0, vdda.cy)):
        draw.pin(canvas, metal, text, x, y)
    canvas.shift(half)
    return canvas
