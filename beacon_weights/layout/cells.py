"""The unit current source, the switch slice and the bias, drawn from the sizing's devices on the kit's primitives.

The unit and the slice abut in x with their rails running edge to edge. Shapes that must not join a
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


def bias(kit, sizes, name):
    """Drawn bottom up: the p-tap, the NMOS row with every channel along y and its drains in one line, then the
    PMOS mirror in the well under the n-tap. Left to right the row holds the VB1 copies, the generator's bottom
    diode and its top diode; each gate is contacted to the right of its channel."""
    copy_w, copy_l = device_size(sizes, "bias_copy")
    copies = sizes["bias_copy"].get("count")
    if not isinstance(copies, int) or copies < 1:
        raise ValueError(f"layout: the 'bias_copy' device needs a whole count of 1 or more, not {copies!r}")
    mirror_w, mirror_l = device_size(sizes, "bias_mirror")
    top_w, top_l = device_size(sizes, "bias_generator_top")
    bottom_w, bottom_l = device_size(sizes, "bias_generator_bottom")
    canvas = Canvas(kit, name)
    draw = kit.draw
    measure = draw.measures(canvas)
    rail_half = measure.rail_width / 2
    track_half = measure.track_width / 2
    edge = measure.diffusion_space / 2

    # the NMOS row, aligned at the top of its diffusions
    longest = max(copy_l, top_l, bottom_l)
    row_y0 = edge + measure.tap_width + measure.diffusion_space
    row_y1 = canvas.snap(row_y0 + 2 * measure.end_terminal + longest)
    # next diffusion clear of a gate contact's pad, cut and wire, and of the metal over them
    pitch_gap = canvas.snap_up(measure.gate_pad / 2 + measure.metal_space + measure.track_width + measure.wire_space)
    column_x1 = edge + measure.tap_width
    x, row = column_x1 + measure.diffusion_space, []
    for role, width, length in [("copy", copy_w, copy_l)] * copies + [("bottom", bottom_w, bottom_l), ("top", top_w, top_l)]:
        x0 = canvas.snap_up(x)
        strip = draw.device(canvas, canvas.snap(row_y1 - 2 * measure.end_terminal - length), x0, width, [length], along="y")
        gate_x = canvas.snap(strip.diffusion.x1 + measure.gate_contact_from_n)
        row.append((role, strip, gate_x))
        x = gate_x + pitch_gap
    row_x1 = x - pitch_gap + measure.gate_pad / 2

    # the mirror: PG drain | PG gate | VDDA | PG gate | VB2 drain, its PG drain above the last copy's drain
    well_y0 = row_y1 + measure.well_to_n_diffusion
    mirror_y0 = canvas.snap_up(well_y0 + measure.well_enclosure)
    last_copy = [strip for role, strip, _ in row if role == "copy"][-1]
    pg_x = canvas.snap(last_copy.terminals[1].cx)
    contact_x0 = pg_x - measure.contact / 2
    pair_x0 = canvas.snap(contact_x0 - (measure.end_terminal - measure.contact_to_gate - measure.contact))
    pair = draw.device(canvas, pair_x0, mirror_y0, mirror_w, [mirror_l, mirror_l], along="x")
    mirror_y1 = pair.diffusion.y1
    pg_drain, vdda_source, vb2_drain = pair.terminals

    # substrate tap and VSS rail along the bottom; the cell's width is settled by the wider of the two rows
    cell_x1 = canvas.snap_up(max(row_x1, pair.diffusion.x1 + measure.well_enclosure) + edge)
    ptap = canvas.rect(edge, edge, cell_x1 - edge, edge + measure.tap_width)
    ptap_wire = draw.tap(canvas, ptap, "x")
    vss = _tied_rail(canvas, draw, ptap_wire, 0, cell_x1)
    # A tap column up the left side keeps the far ends of long channels within latch-up distance of a tap.
    column = draw.tap(canvas, canvas.rect(edge, ptap.y1, column_x1, row_y1), "y")
    draw.wire(canvas, 0, canvas.rect(column.x0, ptap_wire.y0, column.x1, column.cy))

    # gates of the row: the copies' on one VB1 rail, the two diodes tied by the local wire
    copy_gates = []
    for role, strip, gate_x in row:
        source, drain = strip.terminals
        gate_y = canvas.snap(strip.channels[0].cy)
        if role == "copy":
            copy_gates.append(draw.gate_stack(canvas, [gate_x], gate_y)[0])
            draw.wire(canvas, 0, canvas.rect(source.x0, ptap_wire.y0, source.x1, source.y1))
        elif role == "bottom":
            pad = draw.gate_stack(canvas, [gate_x], gate_y, metal=0)[0].wire
            draw.wire(canvas, 0, canvas.rect(pad.x0, pad.y0, pad.x1, drain.y1))
            draw.wire(canvas, 0, canvas.rect(source.x0, ptap_wire.y0, source.x1, source.y1))
            middle_low = drain
        else:
            contact = draw.gate_stack(canvas, [gate_x], gate_y)[0]
            draw.wire(canvas, 0, canvas.rect(contact.wire.x0, source.y0, contact.wire.x1, contact.wire.y1))
            draw.wire(canvas, 0, canvas.rect(source.x1, source.y0, contact.wire.x1, source.y1))
            vb2_via = draw.via(canvas, gate_x, gate_y, long_axis="y")
            middle_high = drain
    vb1 = draw.rail(canvas, 0, copy_gates[-1].landing.x1, copy_gates[-1].cut.cy)

    # drains in one line: PG across the copies, MID from the bottom diode's drain to the top diode's source
    copy_drains = [strip.terminals[1] for role, strip, _ in row if role == "copy"]
    draw.wire(canvas, 0, canvas.rect(copy_drains[0].x0, copy_drains[0].y0, copy_drains[-1].x1, copy_drains[-1].y1))
    draw.wire(canvas, 0, canvas.rect(middle_low.x0, middle_low.y0, middle_high.x1, middle_high.y1))
    pg_low = draw.stack(canvas, copy_drains[-1], 2)

    # mirror gates, contacted above the p-diffusion on one metal-1 line that also takes the PG drain
    terminals_top = max(wire.y1 for wire in pair.terminals) + measure.metal_enclosure
    gate_y = canvas.snap_up(max(mirror_y1 + measure.gate_contact_from_p, terminals_top + measure.metal_space + rail_half))
    contacts = draw.gate_stack(canvas, [canvas.snap(channel.cx) for channel in pair.channels], gate_y)
    for channel, contact in zip(pair.channels, contacts):
        draw.poly(canvas, canvas.rect(channel.x0, channel.y1, channel.x1, contact.pad.y1))
    pg_high = draw.stack(canvas, pg_drain, 2)
    draw.wire(canvas, 1, canvas.rect(pg_high.x0 - measure.metal_enclosure, pg_drain.cy, pg_high.x1 + measure.metal_enclosure,
                                     gate_y + rail_half))
    draw.wire(canvas, 1, canvas.rect(pg_high.x0 - measure.metal_enclosure, gate_y - rail_half, contacts[-1].landing.x1,
                                     gate_y + rail_half))
    draw.wire(canvas, 2, canvas.rect(pg_low.x0, pg_low.y0, pg_low.x1, pg_high.y1))

    # n-tap and VDDA rail, reached by the shared source through the gap between the gate contacts
    ntap_y0 = canvas.snap_up(max(gate_y + rail_half + measure.metal_space,
                                 gate_y + measure.gate_wire_half + measure.wire_space - (measure.tap_width - measure.contact) / 2))
    ntap = canvas.rect(measure.well_tap_enclosure, ntap_y0, cell_x1 - measure.well_tap_enclosure, ntap_y0 + measure.tap_width)
    ntap_wire = draw.tap(canvas, ntap, "x")
    vdda = _tied_rail(canvas, draw, ntap_wire, 0, cell_x1)
    draw.wire(canvas, 0, canvas.rect(vdda_source.x0, vdda_source.y0, vdda_source.x1, ntap_wire.y1))
    height = canvas.snap_up(ntap.y1 + measure.well_tap_enclosure)
    draw.well(canvas, canvas.rect(0, well_y0, cell_x1, height))

    # VB2 from the top diode's gate up to the mirror's output, with one jog above the row
    vb2_high = draw.stack(canvas, vb2_drain, 2)
    jog_y = canvas.snap(row_y1 + (mirror_y0 - row_y1) / 2)
    vb2_x0, vb2_x1 = vb2_high.x0, vb2_high.x1
    via_x0, via_x1 = canvas.snap(vb2_via.cx - (vb2_x1 - vb2_x0) / 2), canvas.snap(vb2_via.cx + (vb2_x1 - vb2_x0) / 2)
    jog = draw.wire(canvas, 2, canvas.rect(min(via_x0, vb2_x0), jog_y - track_half, max(via_x1, vb2_x1), jog_y + track_half))
    draw.wire(canvas, 2, canvas.rect(via_x0, vb2_via.cy, via_x1, jog.y1))
    draw.wire(canvas, 2, canvas.rect(vb2_x0, jog.y0, vb2_x1, vb2_high.y1))

    # implants in bands across the cell
    margin = measure.implant_enclosure
    draw.implant(canvas, "p", canvas.rect(0, 0, cell_x1, ptap.y1 + margin))
    draw.implant(canvas, "p", canvas.rect(0, ptap.y1 + margin, column_x1 + margin, mirror_y0 - margin))
    draw.implant(canvas, "n", canvas.rect(column_x1 + margin, ptap.y1 + margin, cell_x1, mirror_y0 - margin))
    draw.implant(canvas, "p", canvas.rect(0, mirror_y0 - margin, cell_x1, mirror_y1 + margin))
    draw.implant(canvas, "n", canvas.rect(0, mirror_y1 + margin, cell_x1, height))

    for metal, text, px, py in ((1, "VB1", vb1.cx, vb1.cy), (2, "VB2", jog.cx, jog.cy),
                                (1, "VDDA", cell_x1 / 2, vdda.cy), (1, "VSS", cell_x1 / 2, vss.cy)):
        draw.pin(canvas, metal, text, px, py)
    return canvas
