# ==============================================================================
# blocks.py  --  write the core's pair and injectors as their own GDS
# ==============================================================================
# Run as: klayout -zz -rd input=GDS -rd output=FOLDER -r layout/blocks.py
# The trim bank is not written: its D and X landings are joined only by the
# core's buses, so it does not match its schematic alone.

import os

import pya

BLOCKS = ("ilfd_pair", "ilfd_inj")

os.makedirs(output, exist_ok=True)  # noqa: F821 (set by klayout -rd)
for name in BLOCKS:
    layout = pya.Layout()
    layout.read(input)  # noqa: F821
    cell = layout.cell(name)
    if cell is None:
        raise RuntimeError(f"no cell {name} in {input}")  # noqa: F821
    cell.write(os.path.join(output, f"{name}.gds"))  # noqa: F821
