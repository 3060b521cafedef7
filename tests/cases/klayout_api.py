import sys
sys.path.insert(0, root)
import modcellkit
cell = modcellkit.pair("klayout_pair", finger_width_um=1, length_um=0.5, fingers_per_device=8)
print(cell, cell.write_gds(out))
try:
    cell.netlist()
except RuntimeError as error:
    print("netlist:", error)
try:
    modcellkit.pair("bad", finger_width_um="1", length_um=0.5, fingers_per_device=8)
except modcellkit.DescriptionError as error:
    print(error)
