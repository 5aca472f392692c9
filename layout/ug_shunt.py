import os
import sys

import klayout.db as db

KLAYOUT = os.environ["KLAYOUT_PATH"]
sys.path += [os.path.join(KLAYOUT, "python"),
             os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUTPUT = "build/gds/ug_shunt.gds"

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ug_shunt")

LAYERS = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "pSD": 14, "NWell": 31,
          "TopMetal1": 126, "TopMetal2": 134}


def device(name, x, y, rotation=db.DTrans.R0, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, db.DVector(x, y))))


def via(bottom, upper, x, y, columns=1, rows=1, **tops):
    device("via_stack", x, y, b_layer=bottom, t_layer=upper,
           vn_columns=columns, vn_rows=rows, **tops)


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(LAYERS[layer], 0)).insert(db.DBox(x1, y1, x2, y2))


def port(name, layer, x1, y1, x2, y2):
    pin = layout.layer(LAYERS[layer], 2)
    top.shapes(pin).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(pin).insert(db.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


# SHUNT HBT
# Mirrored so that the collector faces the line edge and the base faces the drivers.
hx, hy = 3.35, 4.16
device("npn13G2", hx, hy, db.DTrans.M0, Nx=10)

# EMITTER ON THE LINE METAL
# One short stack in the middle of the emitter bar and a narrow strap to the south edge.
# Every micron of stack along the bar adds emitter capacitance to the collector, which
# costs insertion loss, while the bar itself carries the current to the middle.
ex = hx + 8.325
via("Metal2", "TopMetal2", ex, hy + 0.005, columns=8, rows=3,
    vt1_columns=4, vt1_rows=1, vt2_columns=2, vt2_rows=1)
box("TopMetal2", ex - 2.0, 0, ex + 2.0, hy + 1.0)
port("e", "TopMetal2", ex - 2.0, 0, ex + 2.0, 2.0)

# GROUND
# Substrate taps on three sides of the HBT ring, the collector bar strapped along its
# whole length, and one Metal1 sheet from the line edge to the MIM guard ring.
# The taps merge with the HBT's own ring, so its pSD must enclose them by 0.2 um.
device("ptap1", hx - 3.15, hy - 3.86, w="22.9u", l="0.78u")
device("ptap1", hx - 3.15, hy + 2.63, w="22.9u", l="0.78u")
device("ptap1", hx + 19.3, hy - 2.7, w="0.78u", l="5u")
box("pSD", hx - 3.35, hy - 4.06, hx + 20.0, hy - 3.08)
box("pSD", hx - 3.35, hy + 2.63, hx + 20.0, hy + 3.61)
box("pSD", hx + 19.3, hy - 3.08, hx + 20.28, hy + 2.63)
box("Metal1", hx - 3.15, 0, hx + 19.75, hy - 1.02)
box("Metal1", hx + 19.3, 0, hx + 20.08, hy + 3.41)
port("gnd", "Metal1", 0.3, 0.2, 1.3, 1.0)

# BASE BYPASS
# Turned so that its bottom-plate feed meets the HBT's north tap row, which keeps the
# return of the bypass beside the device.
mx, my = 7.23, 21.63
device("rfcmim", mx, my, db.DTrans.R270, w="8u", l="8u")
box("Metal1", mx + 2.5, my - 13.6, mx + 5.5, my - 11.6)
via("Metal1", "Metal5", mx + 4.0, my - 12.6, columns=6, rows=4)
box("Metal1", mx - 5.6, hy + 3.2, mx + 13.6, my - 13.3)
box("pSD", mx - 5.63, hy + 3.5, mx + 13.63, my - 13.5)

# BASE PORT
# Taken straight out of the west end of the base bar, because capacitance on the base
# detunes the base stub.
box("Metal1", 0.2, hy + 1.02, hx - 0.6, hy + 1.5)
port("b", "Metal1", 0.2, hy + 1.02, 1.2, hy + 1.5)

# DAMPING RESISTOR
rx, ry = 21.5, 17.5
device("rsil", rx, ry, w="2u", l="7.2u")
via("Metal1", "TopMetal1", rx + 1.0, ry + 8.6, columns=3, rows=3, vt1_columns=2, vt1_rows=2)
box("Metal1", rx + 0.02, ry + 7.27, rx + 1.98, ry + 8.6)
box("TopMetal1", mx + 2.5, ry + 7.6, rx + 2.05, ry + 9.65)
box("TopMetal1", mx + 2.5, my + 5.0, mx + 5.5, 31.6)
port("byp", "TopMetal1", mx + 2.5, 29.6, mx + 5.5, 31.6)

# BASE SWITCH AND PULL-DOWN
px, py = 24.8, 1.0
device("pmosHV", px, py, w="30u", l="0.45u")
device("ntap1", px + 2.2, py, w="1u", l="30u")
box("NWell", px - 0.62, py - 0.62, px + 3.44, py + 30.62)
box("Metal1", px + 0.9, py, px + 3.1, py + 30)
port("vbase", "Metal1", px + 2.28, py + 14, px + 3.1, py + 16)

nx, ny = 21.6, 28.8
device("nmosHV", nx, ny, w="1u", l="0.45u")

# drv
box("Metal1", rx + 0.02, ry - 0.33, px + 0.23, ry - 0.07)
box("Metal1", nx + 0.9, ny + 0.2, px + 0.23, ny + 0.8)

# pull-down source to the guard ring
box("Metal1", mx + 11.8, ny + 0.2, nx + 0.23, ny + 0.8)
box("Metal1", mx + 11.8, my + 5.0, mx + 12.8, ny + 0.8)

# onb
box("GatPoly", px + 0.34, py + 30.0, px + 0.79, py + 30.65)
via("GatPoly", "Metal1", px + 0.565, py + 30.5)
box("GatPoly", nx + 0.34, ny + 1.0, nx + 0.79, ny + 1.65)
via("GatPoly", "Metal1", nx + 0.565, ny + 1.5)
box("Metal1", nx + 0.4, py + 30.35, px + 0.73, py + 30.65)
box("Metal1", nx + 0.4, ny + 1.35, nx + 0.73, py + 30.65)
port("onb", "Metal1", nx + 0.4, py + 30.35, nx + 1.4, py + 30.65)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
