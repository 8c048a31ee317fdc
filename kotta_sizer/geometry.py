import json
from pathlib import Path

# sky130A drawing layers as Magic writes them
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "nwell": (64, 20),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}
STACK = ["poly", "licon", "li", "mcon", "m1", "via", "m2", "via2", "m3"]
PROBE = 0.05


class GeometryError(ValueError):
    pass


def extract(gds: Path, cell: str | None = None) -> dict:
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise GeometryError(f"{gds}: layout not found")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise GeometryError(f"{gds}: not readable as GDS ({error})") from None
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise GeometryError(f"{gds}: no cell {cell!r}")

    # flat, so that every terminal can be probed in the top cell's coordinates
    top.flatten(True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_polygon_layer(layout.layer(*number), name)
              for name, number in LAYERS.items()}
    texts = {name: extractor.make_text_layer(layout.layer(*number), f"{name}_text")
             for name, number in LABELS.items()}

    ndiff = (layers["diff"] & layers["nsdm"]) - layers["nwell"]
    pdiff = layers["diff"] & layers["psdm"] & layers["nwell"]
    channels = {}
    for kind, diffusion in (("nfet", ndiff), ("pfet", pdiff)):
        gate = diffusion & layers["poly"]
        source_drain = diffusion - gate
        extractor.register(gate, f"{kind}_gate")
        extractor.register(source_drain, f"{kind}_sd")
        extractor.extract_devices(db.DeviceExtractorMOS3Transistor(kind.upper()),
                                  {"SD": source_drain, "G": gate, "P": layers["poly"]})
        extractor.connect(source_drain)
        extractor.connect(source_drain, layers["licon"])
        channels[kind] = source_drain

    extractor.connect(layers["tap"])
    extractor.connect(layers["tap"], layers["licon"])
    for name in STACK:
        extractor.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])
    for name, text in texts.items():
        extractor.connect(layers[name], text)
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(top.name)
    devices = []
    for device in circuit.each_device() if circuit else []:
        kind = device.device_class().name.lower()
        nets = {terminal.name: device.net_for_terminal(terminal.id())
                for terminal in device.device_class().terminal_definitions()}
        x, y = device.trans.disp.x, device.trans.disp.y
        length = device.parameter("L")

        # the channel runs along whichever axis has diffusion on both sides of the gate; a flat
        # layout keeps no instance transform, so a mirror shows only as swapped source and drain
        rotation, sides = None, [None, None]
        for angle in (0, 90):
            found = []
            for sign in (-1, 1):
                offset = sign * (length / 2 + PROBE)
                point = db.DPoint(x + offset, y) if angle == 0 else db.DPoint(x, y + offset)
                net = extractor.probe_net(channels[kind], point)
                found.append(net.expanded_name() if net else None)
            if all(found):
                rotation, sides = angle, found
                break

        devices.append({
            "kind": kind,
            "gate": nets["G"].expanded_name() if nets["G"] else None,
            "source_drain": sides,
            "x": round(x, 4),
            "y": round(y, 4),
            "w": round(device.parameter("W"), 4),
            "l": round(length, 4),
            "rotation": rotation,
        })
    devices.sort(key=lambda item: (item["y"], item["x"]))
    return {"cell": top.name, "layout": gds.as_posix(), "devices": devices}


def write(gds: Path, path: Path, cell: str | None = None) -> dict:
    record = extract(gds, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return record
