"""Drawn pumping core: 13 stage tiles of two 5 pF cap_cmim and 14 bootstrapped switch cells."""

import argparse
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

from layout.spacing import HV_WELL_SPACING, Box, LayoutError, check_hv_spacing

HERE = Path(__file__).resolve().parent

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "NWell": 31,
    "Metal4": 50, "Metal5": 67, "MIM": 36, "TopMetal1": 126, "ThickGateOx": 44,
}
LABEL_TYPE = 25

STAGES = 13

STAGE_CAP = 57.74
BOOT_CAP = 5.77
PLATE_MARGIN = 0.6
TOP_PLATE_INSET = 0.52
CAP_GAP = 1.2
# the switch cell sits between two columns with its TopMetal1 1.64 um clear of both top plates
GAP = 15.4
CELL_OFFSET = 3.0
COLUMN = STAGE_CAP + 2 * PLATE_MARGIN
PITCH = COLUMN + GAP
BUS_SPACE = 2.0
BUS_WIDTH = 3.0
# narrow phase lines, because their wiring adds to what the phase drivers charge every period
PHASE_WIDTH = 0.5
PHASE_PITCH = 2.5

PCELLS = {
    "pmos_1u": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "pmoshv_1u": ("pmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}),
    "pmoshv_2u": ("pmosHV", {"w": "2u", "l": "0.45u", "ng": "2"}),
    "cmim_stage": ("cmim", {"w": f"{STAGE_CAP}u", "l": f"{STAGE_CAP}u"}),
    "cmim_boot": ("cmim", {"w": f"{BOOT_CAP}u", "l": f"{BOOT_CAP}u"}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
    "via_poly": ("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}),
    "via_m1m2": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1}),
    "via_m1m3": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 1}),
    "via_m2m3": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3", "vn_columns": 1, "vn_rows": 1}),
    "via_m3m4": ("via_stack", {"b_layer": "Metal3", "t_layer": "Metal4", "vn_columns": 2, "vn_rows": 2}),
    "via_m4m5": ("via_stack", {"b_layer": "Metal4", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}),
    "via_m2tm1": ("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}),
    "via_m3tm1": ("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}),
}


# kit cells

def make_pcells(folder, python):
    """Each PCell in its own KLayout process with a private TMPDIR, read back as a named cell."""
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    env.setdefault("KLAYOUT_PATH", os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout"))
    cells = {}
    for key, (device, params) in PCELLS.items():
        name = f"sg13_{key}"
        out = folder / f"{name}.gds"
        with tempfile.TemporaryDirectory() as private:
            env["TMPDIR"] = private
            run = subprocess.run([python, str(HERE / "pcell.py"), device, json.dumps(params), name, str(out)],
                                 env=env, capture_output=True, text=True, timeout=120)
        if run.returncode != 0 or "Error" in run.stderr:
            raise LayoutError(f"PCell {device} {params} failed: {run.stdout.strip()} {run.stderr.strip()}")
        library = gdstk.read_gds(str(out))
        found = [cell for cell in library.cells if cell.name == name]
        if not found or found[0].bounding_box() is None:
            raise LayoutError(f"PCell {device} {params} left no shapes in {out}")
        cells[key] = found[0]
    return cells


# drawing helpers

class Sheet:
    def __init__(self, cell, pcells):
        self.cell = cell
        self.pcells = pcells

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYERS[layer]))

    def hline(self, layer, x0, x1, y, width):
        self.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def place(self, key, x, y):
        self.cell.add(gdstk.Reference(self.pcells[key], (x, y)))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=LAYERS[layer], texttype=LABEL_TYPE))


# switch cell, origin at the lower left of the main switch's active area

# xp1 is two 1 um fingers, so the cell keeps the height of its 1 um devices
SWITCH_X, CLAMP1_X, CLAMP2_X, WELL_TAP_X = 0.0, 2.0, 5.4, 8.4
# xp1's g finger rises right of the device, xp2's x strip left of its own
G_RISER_X, X_RISER_X = 4.3, 4.9
GATE_PAD_Y = 1.6
X_TRACK_Y, G_TRACK_Y = 2.3, 3.0
OUT_TRACK_Y = -0.8
IN_VIA = (-1.5, 0.5)
OUT_VIA = (11.0, -0.8)
G_CAP_VIA = (-1.5, 7.9)
X_CAP_VIA = (9.5, 15.9)
G_CAP_AT = (0.6, 5.0)
X_CAP_AT = (0.6, 13.0)
B_VIA = (7.9, 7.5)
A_VIA = (-0.6, 16.0)
CELL_WELL = Box("well", -0.31, -0.62, WELL_TAP_X + 1.24, 1.62)


def draw_switch(pcells):
    cell = gdstk.Cell("mica_bootsw")
    sheet = Sheet(cell, pcells)

    # devices in one n-well on out: the main switch thin oxide for its threshold, the clamp pair
    # thick oxide, because x swings 0.9 VDD + VREG below out
    sheet.place("pmos_1u", SWITCH_X, 0)
    sheet.place("pmoshv_2u", CLAMP1_X, 0)
    sheet.place("pmoshv_1u", CLAMP2_X, 0)
    sheet.place("ntap", WELL_TAP_X, 0)
    # one thick-oxide region over both clamps, which lie closer than TGO.e's 0.86 um
    sheet.rect("ThickGateOx", CLAMP1_X + 2.0, -0.62, CLAMP2_X, 1.62)
    sheet.rect("NWell", CELL_WELL.x0, CELL_WELL.y0, CELL_WELL.x1, CELL_WELL.y1)

    # gate contacts and their tracks; xp1's two fingers join above the active area
    gates = [(SWITCH_X + 0.405, 1.18, 0.13, G_TRACK_Y), (CLAMP1_X + 0.565, 1.18, 0.45, X_TRACK_Y),
             (CLAMP2_X + 0.565, 1.18, 0.45, G_TRACK_Y)]
    for x, top, length, track in gates:
        sheet.rect("GatPoly", x - length / 2, top - 0.1, x + length / 2, GATE_PAD_Y)
        sheet.place("via_poly", x, GATE_PAD_Y)
        sheet.rect("Metal1", x - 0.13, GATE_PAD_Y - 0.08, x + 0.13, track + 0.105)
        sheet.place("via_m1m3", x, track)
        sheet.rect("Metal2", x - 0.145, track - 0.3, x + 0.145, track + 0.3)
    sheet.rect("GatPoly", CLAMP1_X + 0.34, 1.08, CLAMP1_X + 1.62, 1.5)

    # xp1's middle strip (g) and xp2's left strip (x) up to their tracks
    for strip_x, riser_x, track in [(CLAMP1_X + 0.98, G_RISER_X, G_TRACK_Y),
                                    (CLAMP2_X + 0.15, X_RISER_X, X_TRACK_Y)]:
        sheet.place("via_m1m2", strip_x, 0.5)
        sheet.rect("Metal1", strip_x - 0.145, 0.25, strip_x + 0.145, 0.75)
        sheet.hline("Metal2", riser_x, strip_x, 0.5, 0.2)
        sheet.vline("Metal2", riser_x, 0.5, track, 0.2)
        sheet.place("via_m2m3", riser_x, track)
    sheet.hline("Metal3", CLAMP1_X + 0.565, X_CAP_VIA[0], X_TRACK_Y, 0.3)
    sheet.hline("Metal3", G_CAP_VIA[0], CLAMP2_X + 0.565, G_TRACK_Y, 0.3)

    # drains and the well tap to out
    for strip_x in (SWITCH_X + 0.66, CLAMP1_X + 0.15, CLAMP1_X + 1.81, CLAMP2_X + 0.98):
        sheet.rect("Metal1", strip_x - 0.08, OUT_TRACK_Y - 0.2, strip_x + 0.08, 0.0)
        sheet.place("via_m1m2", strip_x, OUT_TRACK_Y)
    sheet.rect("Metal1", WELL_TAP_X + 0.08, OUT_TRACK_Y - 0.2, WELL_TAP_X + 0.92, 0.03)
    sheet.place("via_m1m2", WELL_TAP_X + 0.5, OUT_TRACK_Y)
    sheet.hline("Metal2", SWITCH_X + 0.66, OUT_VIA[0], OUT_TRACK_Y, 0.3)
    sheet.place("via_m2tm1", *OUT_VIA)

    # source to in
    sheet.place("via_m1m2", SWITCH_X + 0.15, IN_VIA[1])
    sheet.hline("Metal2", IN_VIA[0], SWITCH_X + 0.15, IN_VIA[1], 0.2)
    sheet.place("via_m2tm1", *IN_VIA)

    # bootstrap capacitors, top plates on g and x
    sheet.place("cmim_boot", *G_CAP_AT)
    sheet.place("cmim_boot", *X_CAP_AT)
    sheet.vline("Metal3", G_CAP_VIA[0], G_TRACK_Y, G_CAP_VIA[1], 0.3)
    sheet.place("via_m3tm1", *G_CAP_VIA)
    sheet.rect("TopMetal1", G_CAP_VIA[0], G_CAP_VIA[1] - 0.82, G_CAP_AT[0] + 1.5, G_CAP_VIA[1] + 0.82)
    sheet.vline("Metal3", X_CAP_VIA[0], X_TRACK_Y, X_CAP_VIA[1], 0.3)
    sheet.place("via_m3tm1", *X_CAP_VIA)
    sheet.rect("TopMetal1", X_CAP_AT[0] + BOOT_CAP - 1.5, X_CAP_VIA[1] - 0.82, X_CAP_VIA[0], X_CAP_VIA[1] + 0.82)

    # bottom plates out to the phase risers
    plate = BOOT_CAP + 2 * PLATE_MARGIN
    sheet.rect("Metal5", G_CAP_AT[0] - PLATE_MARGIN + plate, B_VIA[1] - 0.5, B_VIA[0] + 0.35, B_VIA[1] + 0.5)
    sheet.place("via_m4m5", *B_VIA)
    sheet.rect("Metal5", A_VIA[0] - 0.35, A_VIA[1] - 0.5, X_CAP_AT[0] - PLATE_MARGIN, A_VIA[1] + 0.5)
    sheet.place("via_m4m5", *A_VIA)
    return cell


# pumping core

def column_x(stage):
    return GAP + PLATE_MARGIN + (stage - 1) * PITCH


def gap_left_plate(position):
    """Right edge of the plate left of switch cell position (1 to 14); cell 1 has none."""
    return column_x(position - 1) + STAGE_CAP + PLATE_MARGIN if position > 1 else 0.0


def draw_pump(pcells):
    switch = draw_switch(pcells)
    top = gdstk.Cell("mica_pump")
    sheet = Sheet(top, pcells)

    upper_y = STAGE_CAP + CAP_GAP
    plate_low = -PLATE_MARGIN
    plate_high = upper_y + STAGE_CAP + PLATE_MARGIN
    pv_y0 = plate_high + BUS_SPACE
    nv_y1 = plate_low - BUS_SPACE
    phase_y = {name: nv_y1 - BUS_WIDTH - 2.5 - index * PHASE_PITCH
               for index, name in enumerate(("ao", "bo", "ae", "be"))}
    tap_y = phase_y["be"] - 3.0
    cells = STAGES + 1
    right = gap_left_plate(cells) + CELL_OFFSET + OUT_VIA[0] + 0.82

    # stage capacitors, pump node on the top plate and the pumping line on the bottom plate
    for stage in range(1, STAGES + 1):
        x = column_x(stage)
        sheet.place("cmim_stage", x, 0.0)
        sheet.place("cmim_stage", x, upper_y)
        sheet.rect("TopMetal1", x + TOP_PLATE_INSET, STAGE_CAP - TOP_PLATE_INSET,
                   x + STAGE_CAP - TOP_PLATE_INSET, upper_y + TOP_PLATE_INSET)
        sheet.rect("Metal5", x - PLATE_MARGIN, STAGE_CAP, x + STAGE_CAP + PLATE_MARGIN, upper_y)
        if stage % 2:
            sheet.rect("Metal5", x - PLATE_MARGIN, plate_high, x + STAGE_CAP + PLATE_MARGIN, pv_y0)
        else:
            sheet.rect("Metal5", x - PLATE_MARGIN, nv_y1, x + STAGE_CAP + PLATE_MARGIN, plate_low)

    # pumping lines and phases
    sheet.rect("Metal5", 0.0, pv_y0, right, pv_y0 + BUS_WIDTH)
    sheet.rect("Metal5", 0.0, nv_y1 - BUS_WIDTH, right, nv_y1)
    sheet.label("Metal5", "pv", 1.0, pv_y0 + BUS_WIDTH / 2)
    sheet.label("Metal5", "nv", 1.0, nv_y1 - BUS_WIDTH / 2)
    for name, y in phase_y.items():
        sheet.hline("Metal3", 0.5, right - 0.5, y, PHASE_WIDTH)
        sheet.label("Metal3", name, 1.0, y)

    # switch cells between the columns, odd ones on ao and bo
    wells, taps = [], []
    for position in range(1, cells + 1):
        x = gap_left_plate(position) + CELL_OFFSET
        y = CELL_OFFSET
        top.add(gdstk.Reference(switch, (x, y)))
        wells.append(CELL_WELL.moved(f"xsw{position} n-well", x, y))
        phase = "o" if position % 2 else "e"
        for riser, bus in ((A_VIA, "a" + phase), (B_VIA, "b" + phase)):
            sheet.vline("Metal4", x + riser[0], y + riser[1], phase_y[bus], 0.3)
            sheet.place("via_m3m4", x + riser[0], phase_y[bus])

        # pump nodes to the top plates on either side
        if position > 1:
            left_column = column_x(position - 1)
            sheet.rect("TopMetal1", left_column + STAGE_CAP - 1.0, y + IN_VIA[1] - 0.82,
                       x + IN_VIA[0], y + IN_VIA[1] + 0.82)
        if position <= STAGES:
            sheet.rect("TopMetal1", x + OUT_VIA[0], y + OUT_VIA[1] - 0.82,
                       column_x(position) + 1.0, y + OUT_VIA[1] + 0.82)

        # substrate tap, well clear of every high-voltage well
        tap_x = x + 4.0
        sheet.place("ptap", tap_x, tap_y)
        taps.append(Box(f"ptap under xsw{position}", tap_x, tap_y, tap_x + 1.0, tap_y + 1.0))

    first, last = CELL_OFFSET, gap_left_plate(cells) + CELL_OFFSET
    sheet.label("TopMetal1", "vreg", first + IN_VIA[0], CELL_OFFSET + IN_VIA[1])
    sheet.label("TopMetal1", "vpump", last + OUT_VIA[0], CELL_OFFSET + OUT_VIA[1])
    sheet.rect("Metal1", 0.5, tap_y + 0.03, right - 0.5, tap_y + 0.97)
    sheet.label("Metal1", "vss", 1.0, tap_y + 0.5)

    check_hv_spacing(wells, taps, HV_WELL_SPACING)
    return top, switch


def write_png(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1600, 240)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="GDS file")
    parser.add_argument("--png", help="picture of the layout")
    parser.add_argument("--pcells", default="build/layout/pcells")
    parser.add_argument("--klayout-python", default=sys.executable, help="Python with KLayout's module")
    args = parser.parse_args(argv)

    pcells = make_pcells(Path(args.pcells), args.klayout_python)
    top, switch = draw_pump(pcells)
    library = gdstk.Library("mica_pump", unit=1e-6, precision=1e-9)
    library.add(top, switch, *pcells.values())
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    box = top.bounding_box()
    print(f"mica_pump: {box[1][0] - box[0][0]:.2f} um x {box[1][1] - box[0][1]:.2f} um, written to {args.out}")
    if args.png:
        write_png(args.out, args.png)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LayoutError as error:
        sys.exit(f"mica_pump layout: {error}")
