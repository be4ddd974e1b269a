import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main():
    source, output, top_name = sys.argv[1:4]
    layout = db.Layout()
    layout.read(source)
    if layout.cell(top_name) is None:
        sys.exit(f"extblock: no cell {top_name} in {source}")

    # Magic writes rppd without EXTBlock (Rppd.d), and a resistor read back from
    # the GDS is a device only with EXTBlock in its own cell. Magic draws the body
    # on PolyRes alone and the heads on GatPoly, so both are enclosed.
    enclosure = int(round(0.18 / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        marker = db.Region(cell.shapes(layout.layer(*POLYRES)))
        if marker.is_empty():
            continue
        poly = db.Region(cell.shapes(layout.layer(*GATPOLY))) + marker
        resistors = poly.merged().interacting(marker)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(resistors.sized(enclosure))
        count += 1
    if count == 0:
        sys.exit("extblock: no rppd found")
    layout.write(output)


if __name__ == "__main__":
    main()
