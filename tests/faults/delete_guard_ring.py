# Deliberate test bug: deletes the guard ring of an array from a built GDS, so that the
# layout check must report the missing ring. Run only on a copy, as signoff's faults do.
import sys

import klayout.db as db

RING_LAYERS = [(1, 0), (14, 0), (6, 0), (8, 0), (8, 2)]
BOUNDARY = (189, 0)


def main(path, cell_name):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        sys.exit(f"{path} has no cell {cell_name}")
    boundary_layer = layout.find_layer(*BOUNDARY)
    if boundary_layer is None:
        sys.exit(f"{path}: {cell_name} has no prBoundary")
    outline = cell.bbox_per_layer(boundary_layer)

    # The ring with its pSD fills the outermost 0.46 um of the boundary; shapes that reach
    # further in (tie rows, their pSD and Metal1) stay.
    inner = outline.enlarged(-460, -460)
    deleted = 0
    for number, datatype in RING_LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        doomed = [shape for shape in cell.shapes(index).each() if (shape.bbox() & inner).area() == 0]
        for shape in doomed:
            cell.shapes(index).erase(shape)
        deleted += len(doomed)
    if deleted == 0:
        sys.exit(f"{path}: no guard ring shape found to delete")
    layout.write(path)
    print(f"deleted {deleted} guard ring shapes from {cell_name} in {path}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
