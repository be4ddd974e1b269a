"""LU.b point by point: every part of N+ Activ in PWell lies within 20 um of a
substrate tie (SG13G2 Layout Rules, section 7.2).

The kit's DRC deck, which signoff's drc check runs, marks an N+ Activ shape only
when no part of it comes within 20 um of a tie, so a long device with a tie at one
end passes it. This check grows the ties by 20 um and fails on any N+ left outside.
The growth cuts each corner at 45 degrees, so a point beyond a tie's corner passes
only if its distances across and along the tie add up to 20 um at most: this errs
only towards failing.

usage: latchup.py GDS   prints the largest distance and exits 1 on a violation
"""
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
LU_B = 20.0  # um


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def reach(n_active, ties, distance):
    """N+ Activ farther than distance (dbu) from every tie"""
    return n_active - ties.sized(distance, distance, 0)


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"latchup: {path} has {len(tops)} top cells")
    top = tops[0]
    name = top.name

    activ = region(layout, top, ACTIV)
    pwell = db.Region(top.bbox().enlarged(1, 1)) - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)
    psd = region(layout, top, PSD)
    n_active = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    if n_active.is_empty():
        sys.exit(f"latchup: {path} holds no N+ Activ in PWell, so there is nothing to check")

    limit = int(round(LU_B / layout.dbu))
    far = reach(n_active, ties, limit).merged()
    if not far.is_empty():
        for polygon in far.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            print(f"{name}: LU.b: N+ Activ over {LU_B} um from a substrate tie in "
                  f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})")
        sys.exit(1)

    # the largest distance, to 0.01 um
    low, high = 0, limit
    step = int(round(0.01 / layout.dbu))
    while high - low > step:
        middle = (low + high) // 2
        if reach(n_active, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    print(f"{name}: LU.b: every point of N+ Activ in PWell within {high * layout.dbu:.2f} um "
          f"of a substrate tie ({LU_B} um)")


if __name__ == "__main__":
    main()
