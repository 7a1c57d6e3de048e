"""Counts diffusion contacts nearer than Cnt.f to a gate: the stand-in for the drop_cnt_f fault."""
import argparse
import json
import os
import sys

import klayout.db as db

ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def violations(path, spacing_nm):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cells()
    if len(top) != 1:
        raise SystemExit(f"{path}: expected one top cell, found {len(top)}")
    region = lambda layer: db.Region(top[0].begin_shapes_rec(layout.layer(*layer)))
    contacts = region(CONT) & region(ACTIV)
    poly = region(GATPOLY)
    if contacts.is_empty() or poly.is_empty():
        raise SystemExit(f"{path}: no diffusion contact or no poly to check")
    touching = contacts.interacting(poly).count()
    near = contacts.separation_check(poly, round(spacing_nm / (layout.dbu * 1000))).count()
    return touching + near


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--expect", choices=["clean", "violation"], required=True)
    args = parser.parse_args()
    with open(os.path.join(os.environ["PDK_ROOT"], RULES)) as handle:
        spacing = round(json.load(handle)["drc_rules"]["Cnt_f"] * 1000)
    found = violations(args.gds, spacing)
    print(f"{args.gds}: {found} findings of a diffusion contact nearer than Cnt.f ({spacing} nm) to poly")
    if (found == 0) != (args.expect == "clean"):
        print(f"{args.gds}: expected {args.expect}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
