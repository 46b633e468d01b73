import klayout.db as db


def layer(layout, numbers):
    return layout.layer(*numbers)


def drawn_devices(gds_path, cell_name):
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(cell_name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    diff = l2n.make_polygon_layer(layer(layout, (65, 20)), "diff")
    poly = l2n.make_polygon_layer(layer(layout, (66, 20)), "poly")
    licon = l2n.make_polygon_layer(layer(layout, (66, 44)), "licon")
    li = l2n.make_polygon_layer(layer(layout, (67, 20)), "li")
    mcon = l2n.make_polygon_layer(layer(layout, (67, 44)), "mcon")
    metal = l2n.make_polygon_layer(layer(layout, (68, 20)), "metal")
    text = l2n.make_text_layer(layer(layout, (68, 5)), "text")
    tap = l2n.make_polygon_layer(layer(layout, (65, 44)), "tap")

    gate = diff & poly
    source_drain = diff - poly
    l2n.register(gate, "gate")
    l2n.register(source_drain, "source_drain")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": source_drain, "G": gate, "P": poly})

    for shapes in (poly, source_drain, licon, li, mcon, metal, tap):
        l2n.connect(shapes)
    l2n.connect(source_drain, licon)
    l2n.connect(poly, licon)
    l2n.connect(tap, licon)
    l2n.connect(licon, li)
    l2n.connect(li, mcon)
    l2n.connect(mcon, metal)
    l2n.connect(metal, text)
    l2n.extract_netlist()

    devices = []
    circuit = l2n.netlist().circuit_by_name(cell_name)
    for device in circuit.each_device():
        nets = {}
        for terminal in ("S", "G", "D"):
            net = device.net_for_terminal(terminal)
            nets[terminal] = net.name if net is not None and net.name else (net.expanded_name() if net else None)
        devices.append(
            {
                "w": device.parameter("W"),
                "l": device.parameter("L"),
                "s": nets["S"],
                "g": nets["G"],
                "d": nets["D"],
                "as": device.parameter("AS"),
                "ad": device.parameter("AD"),
                "ps": device.parameter("PS"),
                "pd": device.parameter("PD"),
            }
        )
    return devices


def width_on(devices, net):
    return sum(device["w"] for device in devices if net in (device["s"], device["d"]) and device["s"] != device["d"])
