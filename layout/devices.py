# ---------------------------------------------------------------------------
# devices.py : kit device cells for the Magic layouts
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r layout/devices.py -rd out=build/layout/devices.gds
# with KLAYOUT_PATH at the kit's klayout folder. Each device is the kit's own
# PCell, made static under the name that the layout scripts place.
import pya

# ---------------------------------------------------------------------------
# Device cells: name, PCell, parameters
# ---------------------------------------------------------------------------
DEVICES = [
    ("npn13G2_nx1",       "npn13G2", {"Nx": 1}),
    ("npn13G2_nx2",       "npn13G2", {"Nx": 2}),
    ("npn13G2_nx4",       "npn13G2", {"Nx": 4}),
    ("rppd_w1_l1p68",     "rppd",    {"w": "1u", "l": "1.68u",  "b": 0}),
    ("rppd_w1_l5p54",     "rppd",    {"w": "1u", "l": "5.54u",  "b": 0}),
    ("rppd_w1_l42p4",     "rppd",    {"w": "1u", "l": "42.4u",  "b": 0}),
    ("rppd_w4_l1p68",     "rppd",    {"w": "4u", "l": "1.68u",  "b": 0}),
    ("rppd_w4_l1p935",    "rppd",    {"w": "4u", "l": "1.935u", "b": 0}),
    ("rppd_w4_l3p6",      "rppd",    {"w": "4u", "l": "3.6u",   "b": 0}),
    ("rppd_w8_l3p6",      "rppd",    {"w": "8u", "l": "3.6u",   "b": 0}),
    ("cmim_w1p5_l1p5",    "cmim",    {"w": "1.5u", "l": "1.5u"}),
    ("nmos_w10_l0p3_ng2", "nmos",    {"w": "10u", "l": "0.3u", "ng": 2}),
    ("ptap1_w0p78",       "ptap1",   {"w": "0.78u", "l": "0.78u"}),
    ("ptap1_w4",          "ptap1",   {"w": "4u", "l": "0.78u"}),
]

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("devices.py: the kit's PCell library SG13_dev is not loaded (KLAYOUT_PATH)")

layout = pya.Layout()
for name, pcell, parameters in DEVICES:
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"devices.py: no PCell {pcell}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = name
    layout.delete_cell(variant.cell_index())

layout.write(out)
