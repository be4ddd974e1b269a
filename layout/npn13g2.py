import os
import sys

import klayout.db as db


def main():
    nx, output = sys.argv[1], sys.argv[2]

    # SG13_dev PCell library
    klayout_path = os.environ["KLAYOUT_PATH"]
    sys.path.append(os.path.join(klayout_path, "python"))
    sys.path.append(os.path.join(klayout_path, "python", "pycell4klayout-api", "source", "python"))
    import sg13g2_pycell_lib  # noqa: F401

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001

    # The PCell takes its parameters as strings, as the kit's own forms pass them
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    if variant is None:
        sys.exit("npn13g2: no npn13G2 PCell in SG13_dev")

    # one flat cell, so that Magic reads it as a fixed cell of its own name
    cell = layout.create_cell(f"npn13g2_nx{nx}")
    cell.copy_tree(variant)
    layout.delete_cell(variant.cell_index())
    layout.write(output)


if __name__ == "__main__":
    main()
