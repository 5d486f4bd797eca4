import pya

# sizes come from layout/core.tcl as -rd values, so the script stays the one place to change them
specs = {
    "npn13G2_core": ("npn13G2", {"Nx": int(core_nx)}),
    "rfcmim_bypass": ("rfcmim", {"w": f"{bypass_size}u", "l": f"{bypass_size}u", "wfeed": f"{bypass_feed}u"}),
    "rppd_unit": ("rppd", {"w": f"{unit_width}u", "l": f"{unit_length}u", "b": "0"}),
    "nmoshv_switch": ("nmosHV", {"w": f"{switch_width}u", "l": f"{switch_length}u", "ng": "1"}),
}

layout = pya.Layout()
layout.dbu = 0.001
for name, (pcell, parameters) in specs.items():
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    cell.flatten(True)
layout.delete_cells([cell.cell_index() for cell in layout.each_cell() if cell.name not in specs])
layout.write(output)
