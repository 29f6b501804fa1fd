#!/usr/bin/env python3
"""The datasheet's table of every row at each corner, typed out from one sign-off run's values.csv.

usage: corner_table.py VALUES_CSV LIMITS_TOML PROJECT_TOML LABEL > table.md
Each row of the specification and of the project (signoff/hauvra.limits.toml, signoff/hauvra.toml) gets its limit,
its figure at tt, ss_cold, ss_hot and ff_cold (the worst over the samples where the row has them, as signoff
judges it), and where the figure comes from: the extracted slice, the schematic, the model or the RTL and its flow.
A row with no figure in the run prints "not run". The output is pasted into docs/datasheet.md between its markers.
"""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
SOURCE = {"model": "model (parameters from the extracted slice)", "cal_rtl": "RTL (Icarus)",
          "cal_flow": "RTL through the flow (sky130hd)", "noise": "schematic estimate (.noise)"}


def rows(*tomls):
    out = []
    for path in tomls:
        out += tomllib.loads(Path(path).read_text()).get("spec", [])
    return out


def main():
    if len(sys.argv) != 5:
        raise SystemExit(__doc__.split("\n\n")[1])
    values_csv, limits, project, label = sys.argv[1:]
    found = defaultdict(dict)
    with open(values_csv, newline="") as f:
        for line in csv.DictReader(f):
            corner = line["where"].split()[0].split("/")[0]
            found[line["row"]].setdefault(corner, []).append(float(line["value"]))
    print(f"| row | limit | tt | ss_cold | ss_hot | ff_cold | unit | from ({label}) |")
    print("|---|---|---|---|---|---|---|---|")
    for spec in rows(limits, project):
        name = spec["name"]
        limit = (f"<= {spec['max']:g}" if "max" in spec else f">= {spec['min']:g}" if "min" in spec else "reported")
        if spec.get("stretch"):
            limit += " (stretch)"
        worst = max if "min" not in spec else min
        cells = []
        for corner in CORNERS:
            got = found[name].get(corner)
            cells.append(f"{worst(got):g}" if got else ("" if corner not in spec.get("corners", CORNERS) else "not run"))
        bench = spec["figure"].split(".")[0]
        source = SOURCE.get(bench, "extracted slice in the whole quantizer")
        print(f"| {name} | {limit} | " + " | ".join(cells) + f" | {spec.get('unit', '')} | {source} |")


if __name__ == "__main__":
    main()
