#!/usr/bin/env python3
# Compares the cut count that layout/tripler_core.tcl worked out for each via array (from
# Magic's own cut generation, in build/layout/tripler_core_cuts.txt) with the cuts of the
# written GDS. Run from the project's root with $PYTHON_EXE (KLayout's Python) after make layout.

import klayout.db as db
ly = db.Layout(); ly.read("build/layout/tripler_core.gds")
top = ly.top_cell()
layer = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
regions = {k: db.Region(top.begin_shapes_rec(ly.layer(*v))) for k, v in layer.items()}
for r in regions.values(): r.merged_semantics = False
bad = 0; total = 0; n = 0
for line in open("build/layout/tripler_core_cuts.txt"):
    if line.startswith("#"): continue
    vid, lev, x1, y1, x2, y2, cuts = line.split()
    box = db.Box(round(float(x1)*1000), round(float(y1)*1000), round(float(x2)*1000), round(float(y2)*1000))
    inside = regions[int(lev)].dup().interacting(db.Region(box)) & db.Region(box)
    got = sum(1 for p in inside.each())
    n += 1; total += int(cuts)
    if got != int(cuts):
        bad += 1
        if bad < 15: print("mismatch", vid, lev, x1, y1, x2, y2, "script", cuts, "gds", got)
print(f"{n} via arrays, {total} cuts by the script, {bad} arrays differ from the GDS")
