"""Small unit arrays for tests/test_dac_centroid.py, written at test time (GDS is never committed)."""
import klayout.db as db

# unit: two 1 um gates across a 4 um by 1 um active area, on an 8 um by 10 um pitch
PITCH_X, PITCH_Y = 8.0, 10.0
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0)}
# rails above each row for the gates, below it for the drains of the bits that the array holds
GATE_RAILS = {"vbp": 3.0, "avdd": 4.0}


def write_array(path, rows):
    """rows are strings of bit numbers and D (a dummy, gate on avdd), bottom row first."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dac")

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    bits = sorted({key for pattern in rows for key in pattern if key != "D"})
    drain_rails = {f"a{bit}": -1.0 - 0.8 * index for index, bit in enumerate(bits)}
    nets = list(GATE_RAILS) + list(drain_rails)
    trunks = {net: -2.0 - index for index, net in enumerate(nets)}
    right = len(rows[0]) * PITCH_X
    for row, pattern in enumerate(rows):
        y = row * PITCH_Y
        for slot, key in enumerate(pattern):
            x = slot * PITCH_X
            box("Activ", x, y, x + 4.0, y + 1.0)
            for gate in (x + 0.5, x + 2.5):
                box("GatPoly", gate, y - 0.3, gate + 1.0, y + 1.8)
            box("GatPoly", x + 0.5, y + 1.3, x + 3.5, y + 1.8)

            # gate up to its rail, drain down to its bit's rail
            rail = y + GATE_RAILS["avdd" if key == "D" else "vbp"]
            box("Cont", x + 1.9, y + 1.45, x + 2.1, y + 1.65)
            box("Metal1", x + 1.8, y + 1.35, x + 2.2, rail + 0.2)
            box("Via1", x + 1.9, rail - 0.1, x + 2.1, rail + 0.1)
            if key != "D":
                rail = y + drain_rails[f"a{key}"]
                box("Cont", x + 3.7, y + 0.4, x + 3.9, y + 0.6)
                box("Metal1", x + 3.6, rail - 0.2, x + 4.0, y + 0.7)
                box("Via1", x + 3.7, rail - 0.1, x + 3.9, rail + 0.1)
        rails = {**{net: y + height for net, height in GATE_RAILS.items()},
                 **{net: y + height for net, height in drain_rails.items()}}
        for net, rail in rails.items():
            box("Metal2", min(trunks.values()) - 0.3, rail - 0.2, right, rail + 0.2)
            box("Via2", trunks[net] - 0.1, rail - 0.1, trunks[net] + 0.1, rail + 0.1)
    for net, x in trunks.items():
        box("Metal3", x - 0.2, -5.0, x + 0.2, len(rows) * PITCH_Y)
        top.shapes(layout.layer(30, 25)).insert(db.DText(net, x, 0.0))
    layout.write(str(path))
    return path
