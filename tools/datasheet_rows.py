#!/usr/bin/env python3
"""datasheet_rows.py -- the datasheet's table of rows, from the last whole sign-off run.

Reads the rows' limits from the configurations (signoff/copal.toml, signoff/core.toml and
the locked limits files they include) and each row's figures from the run that `make
check` leaves (build/signoff/NAME/spec/values.csv, build/signoff/NAME/report.json), and
writes the table between the markers
    <!-- rows: begin ... -->  and  <!-- rows: end -->
of doc/datasheet.md. Each row: its limit, its least and greatest figure over the corners
(and samples, and code points), where the worst lies, its margin to the nearest limit, the
source of its figures and signoff's verdict. A row with no figure, a missing file or a
missing marker is an error (exit 1).

Usage: python3 tools/datasheet_rows.py [--root DIR] [DOC]
  DIR: the project's root (default: here); DOC: the datasheet, relative to it
  (default doc/datasheet.md).
"""
import csv
import json
import os
import sys
import tomllib

CONFIGS = [
    # name, configuration, source of the figures
    ("copal", "signoff/copal.toml",
     "extracted core + bias schematic"),
    ("core", "signoff/core.toml", "extracted core"),
]
MODEL_SOURCE = "model against extracted core + bias schematic"


def fail(msg):
    sys.stderr.write("datasheet_rows: " + msg + "\n")
    sys.exit(1)


def load(path, seen=None):
    """The [[spec]] rows of a configuration and of what it includes, in order."""
    seen = seen or set()
    if path in seen:
        fail(f"{path} includes itself")
    seen.add(path)
    if not os.path.isfile(path):
        fail(f"no {path}")
    with open(path, "rb") as fh:
        conf = tomllib.load(fh)
    rows = []
    inc = conf.get("include")
    for p in ([inc] if isinstance(inc, str) else inc or []):
        rows += load(p, seen)
    rows += conf.get("spec", [])
    return rows


def fmt(x):
    return f"{x:.4g}"


def table():
    out = ["| Row | What | Limit | Figures (least .. greatest) | Worst at | Margin | Source | Verdict |",
           "|---|---|---|---|---|---|---|---|"]
    for name, conf, source in CONFIGS:
        vals = f"build/signoff/{name}/spec/values.csv"
        rep = f"build/signoff/{name}/report.json"
        for f in (vals, rep):
            if not os.path.isfile(f):
                fail(f"no {f}: run 'make check' (signoff run {conf}) first")
        figures = {}
        with open(vals, newline="") as fh:
            for r in csv.DictReader(fh):
                try:
                    v = float(r["value"])
                except (KeyError, ValueError):
                    fail(f"{vals}: a figure that is not a number: {r}")
                figures.setdefault(r["row"], []).append((v, r["where"], r.get("netlist", "")))
        with open(rep) as fh:
            report = json.load(fh)
        verdict = {}
        for it in report.get("checks", {}).get("spec", {}).get("items", []):
            verdict[it["name"]] = it["status"]
        for row in load(conf):
            rname = row["name"]
            lo, hi, unit = row.get("min"), row.get("max"), row.get("unit", "")
            if lo is not None and hi is not None:
                lim = f"{lo:g} .. {hi:g}"
            elif lo is not None:
                lim = f">= {lo:g}"
            else:
                lim = f"<= {hi:g}"
            lim += f" {unit}" if unit else ""
            extra = []
            if row.get("stretch"):
                extra.append("stretch")
            if row.get("corners"):
                extra.append("at " + ", ".join(row["corners"]))
            if row.get("samples"):
                extra.append(f"{row['samples']} mismatch samples")
            if row.get("at"):
                extra.append("at " + ", ".join(f"{k} {v}" for k, v in row["at"].items()))
            what = row.get("about", "") + (f" ({'; '.join(extra)})" if extra else "")
            what = what.replace("|", "\\|")
            fig = figures.get(rname)
            if not fig:
                fail(f"row {rname} of {conf} has no figure in {vals}")
            least = min(v for v, _, _ in fig)
            great = max(v for v, _, _ in fig)
            margins = []
            if lo is not None:
                margins.append((least - lo, min(fig, key=lambda t: t[0])[1]))
            if hi is not None:
                margins.append((hi - great, max(fig, key=lambda t: t[0])[1]))
            margin, where = min(margins)
            src = MODEL_SOURCE if rname.startswith("model_") else source
            if row.get("stretch"):
                # a stretch row is printed, gates nothing and is no item of the verdict
                st = "stretch: " + ("met" if margin >= 0 else "missed")
            elif rname in verdict:
                st = verdict[rname]
            else:
                fail(f"row {rname} has no verdict in {rep}")
            out.append(f"| {rname} | {what} | {lim} | {fmt(least)} .. {fmt(great)} | {where} | "
                       f"{fmt(margin)} | {src}; `signoff run {conf}` | {st} |")
    return out


def main():
    args = sys.argv[1:]
    if args[:1] == ["--root"]:
        if len(args) < 2 or not os.path.isdir(args[1]):
            fail("--root needs a folder")
        os.chdir(args[1])
        args = args[2:]
    if len(args) > 1:
        fail("usage: datasheet_rows.py [--root DIR] [DOC]")
    doc = args[0] if args else "doc/datasheet.md"
    if not os.path.isfile(doc):
        fail(f"no {doc}")
    with open(doc) as fh:
        text = fh.read()
    b = text.find("<!-- rows: begin")
    e = text.find("<!-- rows: end -->")
    if b < 0 or e < 0 or e < b:
        fail(f"{doc} has no '<!-- rows: begin' ... '<!-- rows: end -->' markers")
    b_end = text.index("-->", b) + 3
    body = "\n" + "\n".join(table()) + "\n"
    with open(doc, "w") as fh:
        fh.write(text[:b_end] + body + text[e:])
    print(f"wrote the rows of {doc}")


if __name__ == "__main__":
    main()
