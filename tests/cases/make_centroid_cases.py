"""Small two-row input-pair layouts for tests/test_centroid.py, written at test time (GDS is never committed)."""
import klayout.db as db

# unit gate: 1 um long, 2 um wide, on a 4 um pitch; rows 10 um apart
PITCH, LENGTH, WIDTH, ROW = 4.0, 1.0, 2.0, 10.0
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0)}
RAILS = {"A": 3.0, "B": 3.8}
TRUNKS = {"A": -3.0, "B": 4.0 * PITCH + 2.0}
PORTS = {"A": "inp", "B": "inn"}


def write_pair(path, rows, scale=1.0):
    """rows are strings of A, B and D (a dummy with its gate left open), bottom row first.
    scale stretches the B gates' width, which breaks the area match."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    for index, pattern in enumerate(rows):
        y = index * ROW
        for slot, key in enumerate(pattern):
            x = slot * PITCH
            width = WIDTH * (scale if key == "B" else 1.0)
            box("Activ", x - 0.5, y, x + LENGTH + 0.5, y + width)
            box("GatPoly", x, y - 0.2, x + LENGTH, y + width + 0.6)
            if key == "D":
                continue
            rail = y + width + RAILS[key]
            box("Cont", x + 0.4, y + width + 0.3, x + 0.6, y + width + 0.5)
            box("Metal1", x + 0.3, y + width + 0.2, x + 0.7, rail + 0.2)
            box("Via1", x + 0.4, rail - 0.1, x + 0.6, rail + 0.1)
        for key in "AB":
            rail = y + WIDTH * (scale if key == "B" else 1.0) + RAILS[key]
            box("Metal2", TRUNKS["A"] - 0.3, rail - 0.2, TRUNKS["B"] + 0.3, rail + 0.2)
            box("Via2", TRUNKS[key] - 0.1, rail - 0.1, TRUNKS[key] + 0.1, rail + 0.1)
    for key in "AB":
        box("Metal3", TRUNKS[key] - 0.2, -1.0, TRUNKS[key] + 0.2, len(rows) * ROW + 6.0)
        top.shapes(layout.layer(30, 25)).insert(db.DText(PORTS[key], TRUNKS[key], 0.0))
    layout.write(str(path))
    return path
