# ==============================================================================
#  devices.py  Kit PCell devices of the drawn core
# ==============================================================================
# Run with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout so that the
# SG13_dev library is registered.

import os

import klayout.db as db

OUTPUT = "build/layout/rigel_devices.gds"

# ------------------------------------------------------------------------------
#  Device table: one cell per size
# ------------------------------------------------------------------------------

DEVICES = [
    # cell                pcell       parameters
    ("npn13g2_nx5",       "npn13G2",  {"Nx": 5}),
    ("npn13g2_nx3",       "npn13G2",  {"Nx": 3}),
    ("npn13g2_nx1",       "npn13G2",  {"Nx": 1}),
    ("rppd_w36_l1",       "rppd",     {"w": "36u",  "l": "1u",    "b": "0"}),
    ("rppd_w1_l1p28",     "rppd",     {"w": "1u",   "l": "1.28u", "b": "0"}),
    ("rppd_w0p5_l7p51",   "rppd",     {"w": "0.5u", "l": "7.51u", "b": "0"}),
    ("rppd_w0p5_l48p4",   "rppd",     {"w": "0.5u", "l": "48.4u", "b": "0"}),
    ("rppd_w0p5_l58",     "rppd",     {"w": "0.5u", "l": "58u",   "b": "0"}),
    ("cmim_66p5",         "cmim",     {"w": "66.5u", "l": "66.5u"}),
    ("cmim_30",           "cmim",     {"w": "30u",  "l": "30u"}),
    ("cmim_20",           "cmim",     {"w": "20u",  "l": "20u"}),
    ("cmim_8",            "cmim",     {"w": "8u",   "l": "8u"}),

    # rigel_bias
    ("npn13g2_nx2",       "npn13G2",  {"Nx": 2}),
    ("rppd_w0p5_l1",      "rppd",     {"w": "0.5u", "l": "1u",    "b": "0"}),
    ("rppd_w0p5_l1p8",    "rppd",     {"w": "0.5u", "l": "1.8u",  "b": "0"}),
    ("rppd_w11p5_l0p5",   "rppd",     {"w": "11.5u", "l": "0.5u", "b": "0"}),
    ("rppd_w0p5_l19_s2",     "rppd",  {"w": "0.5u", "l": "19u",    "b": "0", "NumberOfSegments": 2}),
    ("rppd_w0p5_l20p65_s2",  "rppd",  {"w": "0.5u", "l": "20.65u", "b": "0", "NumberOfSegments": 2}),
    ("rppd_w0p5_l17_s6",     "rppd",  {"w": "0.5u", "l": "17u",    "b": "0", "NumberOfSegments": 6}),
    ("rppd_w0p5_l12p5_s4",   "rppd",  {"w": "0.5u", "l": "12.5u",  "b": "0", "NumberOfSegments": 4}),
    ("rppd_w0p5_l15p35_s20", "rppd",  {"w": "0.5u", "l": "15.35u", "b": "0", "NumberOfSegments": 20}),
    ("cmim_62",           "cmim",     {"w": "62u",  "l": "62u"}),
    ("cmim_58",           "cmim",     {"w": "58u",  "l": "58u"}),
    ("cmim_26",           "cmim",     {"w": "26u",  "l": "26u"}),
]

# ------------------------------------------------------------------------------
#  Build
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.technology_name = "sg13g2"
library = db.Library.library_by_name("SG13_dev")

for name, pcell, parameters in DEVICES:
    declaration = library.layout().pcell_declaration(pcell)
    values = {p.name: p.default for p in declaration.get_parameters()}
    values.update(parameters)
    variant = layout.add_pcell_variant(library, library.layout().pcell_id(pcell), values)
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(variant, db.Trans()))
    cell.flatten(True)

# Flattening leaves the PCell variants behind, so they are deleted
for cell in list(layout.each_cell()):
    if cell.name not in {name for name, _, _ in DEVICES}:
        layout.delete_cell(cell.cell_index())

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
