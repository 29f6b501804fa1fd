#!/usr/bin/env python3
"""The datasheet's table of every row at each corner, typed out from one sign-off run's values.csv.

usage: corner_table.py VALUES_CSV LABEL TOML [TOML ...] > table.md
Each row of the configurations named (signoff/hauvra.limits.toml and signoff/hauvra.toml, or signoff/slice.toml)
gets its limit, its figure at tt, ss_cold, ss_hot and ff_cold (the worst over the samples where the row has them,
as signoff judges it), its margin (the limit less the worst figure, or the worst less the limit: negative where it
is missed), and where the figure comes from: the extracted slice, the schematic, the model or the RTL and its flow.
A row with no figure in the run prints "not run". The output is pasted into the datasheet's Characteristics.
"""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
SOURCE = {"model": "model (parameters from the extracted slice)",
          "cal_rtl": "RTL (Icarus), run once: no corner bears on it, its figure in the tt column",
          "cal_flow": "RTL through the flow (sky130hd), run once at the flow's own ss_100C_1v60 and ff_n40C_1v95",
          "noise": "schematic estimate (.noise) with the drawn slice's wiring on d and s",
          "slice": "extracted slice alone (slice.toml)"}


def rows(*tomls):
    out = []
    for path in tomls:
        out += tomllib.loads(Path(path).read_text()).get("spec", [])
    return out


def main():
    if len(sys.argv) < 4:
        raise SystemExit(__doc__.split("\n\n")[1])
    values_csv, label, *tomls = sys.argv[1:]
    found = defaultdict(dict)
    with open(values_csv, newline="") as f:
        for line in csv.DictReader(f):
            corner = line["where"].split()[0].split("/")[0]
            found[line["row"]].setdefault(corner, []).append(float(line["value"]))
    print(f"| row | limit | tt | ss_cold | ss_hot | ff_cold | unit | margin | from ({label}) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for spec in rows(*tomls):
        name = spec["name"]
        limit = (f"<= {spec['max']:g}" if "max" in spec else f">= {spec['min']:g}" if "min" in spec else "reported")
        if spec.get("stretch"):
            limit += " (stretch)"
        worst = max if "min" not in spec else min
        cells, every = [], []
        # a row with `at` runs at its corners with those settings changed (a crossing): say so beside its figure
        at = "".join(f" ({k} {v})" for k, v in spec.get("at", {}).items())
        for corner in CORNERS:
            got = found[name].get(corner)
            every += got or []
            cells.append(f"{worst(got):.4g}{at}" if got else ("" if corner not in spec.get("corners", CORNERS) else "not run"))
        margin = ""
        if every and "max" in spec:
            margin = f"{spec['max'] - worst(every):.3g}"
        elif every and "min" in spec:
            margin = f"{worst(every) - spec['min']:.3g}"
        bench = spec["figure"].split(".")[0]
        source = SOURCE.get(bench, "extracted slice in the whole quantizer")
        print(f"| {name} | {limit} | " + " | ".join(cells) + f" | {spec.get('unit', '')} | {margin} | {source} |")


if __name__ == "__main__":
    main()
