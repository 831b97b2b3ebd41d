from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import pandas as pd  # noqa: E402

from .liberty import read_back, timing_groups, when_of  # noqa: E402
from .project import git_commit, project_root  # noqa: E402

COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
# signoff's gate is the median of |(own - kit) / kit| over every delay and slew entry of the corner. The
# CSV's rows reproduce it to 1e-4 percentage points (its numbers are rounded), so a larger difference
# means the rows are not the ones the gate saw.
AGREE_PCT = 0.01          # the report's median against the gate's, percentage points
MATCH_PS = 1e-3           # a CSV entry against the written Liberty, plus MATCH_REL of the value
MATCH_REL = 1e-5
BIN_PCT = 2.0             # histogram bin width
STATS = ["n", "median_abs_pct", "median_pct", "p10_pct", "p90_pct", "min_pct", "max_pct"]


def load(path: str | Path) -> pd.DataFrame:
    """The CSV as text, indexed by its line number (the header is line 1)."""
    df = pd.read_csv(path, dtype=str, keep_default_na=False)
    df.index = pd.RangeIndex(2, len(df) + 2, name="line")
    return df


def _row(df: pd.DataFrame, i) -> str:
    r = df.loc[i]
    where = " ".join(f"{c}={r[c]!r}" for c in ("cell", "arc", "table", "index") if c in df.columns)
    return f"row {i} ({where})"


def errors(df: pd.DataFrame) -> pd.DataFrame:
    """Per row, error_pct = (own - kit) / |kit| * 100, own_ps and kit_ps as numbers. A kit delay can be
    negative (a slow input into a small load), and signoff's median is reproduced with |kit| below.
    A missing column, a missing or garbled number, a kit value of 0 or a table other than the four
    delay and slew tables raise ValueError naming the row."""
    missing = [c for c in COLUMNS if c not in df.columns]
    if missing:
        raise ValueError(f"reference rows lack column(s) {', '.join(missing)}")
    if df.empty:
        raise ValueError("reference rows: none")
    out = df[COLUMNS].copy()
    for c in ("own_ps", "kit_ps"):
        out[c] = pd.to_numeric(df[c].astype(str).str.strip(), errors="coerce").astype(float)
        for i in out.index[~np.isfinite(out[c])]:
            raise ValueError(f"{_row(df, i)}: {c} {df.at[i, c]!r} is not a number")
    for i in out.index[out["kit_ps"] == 0]:
        raise ValueError(f"{_row(df, i)}: kit_ps {df.at[i, 'kit_ps']!r} is zero")
    for i in out.index[~out["table"].isin(TABLES) | (out["cell"] == "") | (out["arc"] == "")]:
        raise ValueError(f"{_row(df, i)}: not a delay or slew table of a named cell and arc "
                         f"({', '.join(TABLES)})")
    out["error_pct"] = (out["own_ps"] - out["kit_ps"]) / out["kit_ps"].abs() * 100.0
    return out


def _stats(values: np.ndarray) -> dict:
    return {"n": len(values), "median_abs_pct": float(np.median(np.abs(values))),
            "median_pct": float(np.median(values)), "p10_pct": float(np.percentile(values, 10)),
            "p90_pct": float(np.percentile(values, 90)), "min_pct": float(values.min()),
            "max_pct": float(values.max())}


# TIMING GROUPS

def written_groups(lib: str | Path) -> dict:
    """{(cell, arc): [(timing_sense, when, {(table, "i j"): ps})]} of a written Liberty, groups in file
    order. The arc is named as signoff's CSV names it: "A-X", or "A0-X@!A1&!S" for a group with a
    when; when is "" for a group with none."""
    try:
        library = read_back(lib)
    except Exception as e:  # liberty-parser raises several unrelated types
        raise ValueError(f"{lib}: Liberty does not parse: {e}") from None
    groups: dict = {}
    for cell, pin, related, sense, timing in timing_groups(library):
        when = when_of(timing) or ""
        arc = f"{related}-{pin}" + (f"@{when}" if when else "")
        values = {}
        for table in TABLES:
            found = timing.get_groups(table)
            if len(found) != 1:
                raise ValueError(f"{lib}: {cell} {arc} has {len(found)} {table} tables")
            for i, row in enumerate(found[0].get_array("values")):
                for j, v in enumerate(row):
                    values[(table, f"{i} {j}")] = float(v) * 1000.0
        groups.setdefault((cell, arc), []).append((sense, when, values))
    return groups


def label_groups(e: pd.DataFrame, groups: dict) -> pd.DataFrame:
    """timing_sense and when columns for the rows of errors(), and the arc without its when. signoff's
    CSV names the arc ("S-X", "A0-X@!A1&!S") but not the sense, so the rows of each cell and arc are
    cut into blocks where a (table, index) comes again, and block k is the k-th timing group of that
    arc in the written Liberty. Every entry must equal the written one, so a block in another order
    fails."""
    out = e.copy()
    out["timing_sense"] = ""
    out["when"] = ""
    for (cell, arc), g in out.groupby(["cell", "arc"], sort=False):
        written = groups.get((cell, arc))
        if not written:
            raise ValueError(f"{cell} {arc}: no timing group in the written Liberty")
        block, seen = 0, set()
        for i in g.index:
            key = (out.at[i, "table"], out.at[i, "index"])
            if key in seen:
                block, seen = block + 1, set()
            seen.add(key)
            if block >= len(written):
                raise ValueError(f"{_row(out, i)}: more blocks than the {len(written)} timing groups written")
            sense, when, values = written[block]
            want = values.get(key)
            got = out.at[i, "own_ps"]
            if want is None or abs(got - want) > MATCH_PS + MATCH_REL * abs(want):
                group = sense + (f" when {when}" if when else "")
                raise ValueError(f"{_row(out, i)}: own_ps {got:g} is not the written {group} entry "
                                 f"({'none' if want is None else f'{want:g}'})")
            out.at[i, "timing_sense"] = sense
            out.at[i, "when"] = when
        if block + 1 != len(written):
            raise ValueError(f"{cell} {arc}: {block + 1} blocks of rows for {len(written)} timing groups")
    out["arc"] = out["arc"].str.split("@").str[0]
    return out


# SUMMARY

GROUP = ["cell", "arc", "timing_sense", "when"]


def summary(e: pd.DataFrame) -> pd.DataFrame:
    """Rows per timing group (cell, arc, sense, when) and table; per group over all its tables (table
    'all'); and one overall row (all 'all'), whose median_abs_pct is signoff's gate figure. e holds the
    labelled errors."""
    rows = []
    for (cell, arc, sense, when), g in e.groupby(GROUP, sort=True):
        for table, t in g.groupby("table", sort=False):
            rows.append({"cell": cell, "arc": arc, "timing_sense": sense, "when": when, "table": table,
                         **_stats(t["error_pct"].to_numpy())})
        rows.append({"cell": cell, "arc": arc, "timing_sense": sense, "when": when, "table": "all",
                     **_stats(g["error_pct"].to_numpy())})
    rows.append({"cell": "all", "arc": "all", "timing_sense": "all", "when": "all", "table": "all",
                 **_stats(e["error_pct"].to_numpy())})
    frame = pd.DataFrame(rows, columns=[*GROUP, "table", *STATS])
    order = {t: k for k, t in enumerate(TABLES + ["all"])}
    frame["_o"] = frame["table"].map(order)
    frame["_c"] = frame["cell"] == "all"
    frame = frame.sort_values(["_c", *GROUP, "_o"], kind="stable")
    return frame.drop(columns=["_o", "_c"]).reset_index(drop=True)


def png_name(cell: str, arc: str, sense: str, when: str = "") -> str:
    """cell__A0-X__positive_unate__notA1_andnotS.png: a when's ! and & spelled out."""
    if "/" in cell + arc + sense + when:
        raise ValueError(f"cell {cell!r}, arc {arc!r}, sense {sense!r} or when {when!r} holds '/', no file name")
    condition = when.replace("!", "not").replace("&", "_and")
    if not re.fullmatch(r"[A-Za-z0-9_]*", condition):
        raise ValueError(f"when {when!r} holds more than pins, ! and &, no file name")
    return f"{cell}__{arc}__{sense}" + (f"__{condition}" if condition else "") + ".png"


def histograms(e: pd.DataFrame, outdir: str | Path) -> list[Path]:
    """One PNG per timing group: the signed error of its four tables stacked, 2 % bins, the median
    signed error marked. Returns the files written."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    written = []
    for (cell, arc, sense, when), g in e.groupby(GROUP, sort=True):
        v = g["error_pct"].to_numpy()
        low = math.floor(v.min() / BIN_PCT) * BIN_PCT
        high = (math.floor(v.max() / BIN_PCT) + 1) * BIN_PCT
        bins = np.arange(low, high + BIN_PCT / 2, BIN_PCT)
        parts = [(t, g.loc[g["table"] == t, "error_pct"].to_numpy()) for t in TABLES]
        parts = [(t, x) for t, x in parts if len(x)]
        fig, ax = plt.subplots(figsize=(4.8, 2.8), dpi=80)
        ax.hist([x for _, x in parts], bins=bins, stacked=True, label=[t for t, _ in parts])
        median = float(np.median(v))
        ax.axvline(median, color="k", lw=1, ls="--", label=f"median {median:+.1f} %")
        title = f"{cell} {arc} {sense}" + (f" when {when}" if when else "")
        ax.set_title(f"{title}: median |error| {np.median(np.abs(v)):.1f} %, n={len(v)}", fontsize=7)
        ax.set_xlabel("(own - kit) / |kit|, % (2 % bins)", fontsize=7)
        ax.set_ylabel("entries", fontsize=7)
        ax.tick_params(labelsize=6)
        ax.legend(fontsize=6, frameon=False)
        fig.tight_layout()
        path = outdir / png_name(cell, arc, sense, when)
        fig.savefig(path)
        plt.close(fig)
        written.append(path)
    return written


def gate_median(report: dict, corner: str) -> tuple[str, float]:
    """signoff's figure kit_median_error_CORNER_(plain|extracted)_pct from report.json."""
    pattern = re.compile(rf"kit_median_error_{re.escape(corner)}_(plain|extracted)_pct")
    keys = [k for k in report.get("figures", {}) if pattern.fullmatch(k)]
    if len(keys) != 1:
        raise KeyError(f"figures holds {len(keys)} of kit_median_error_{corner}_(plain|extracted)_pct")
    v = report["figures"][keys[0]]
    return keys[0], float(v["value"] if isinstance(v, dict) else v)


def _shown(p: Path) -> str:
    try:
        return str(p.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(p)


def markdown(table: pd.DataFrame, pngs: list[Path], out: Path, csv: Path, lib: Path, run: str, corner: str,
             commit: str, key: str, gate: float) -> str:
    overall = table.iloc[-1]
    lines = [
        f"Generated by `make report` (snapccs/report.py) at commit {commit}, from the signoff run "
        f"`{run}` ({_shown(csv)}, the report.json of that run and {_shown(lib)}).",
        "",
        f"# NLDM error against the kit's tables: {run}, {corner}",
        "",
        "Error of an entry: (own - kit) / |kit|, in %. signoff's gate is the median of its magnitude over "
        "every delay and slew entry (`signoff help models`, reference). A kit delay can be negative (a "
        "slow input into a small load), hence |kit|.",
        "",
        "| median \\|error\\| | % |",
        "| --- | --- |",
        f"| this report, {overall['n']} entries | {overall['median_abs_pct']:.3f} |",
        f"| signoff, figures.{key} | {gate:.3f} |",
        "",
        "Per timing group and table; p10 and p90 of the signed error. signoff's rows name the arc but "
        "neither its sense nor its `when`, so the groups of one arc (the two senses of mux2_1 S-X, and "
        "the conditional groups of mux2_1 A0-X, A1-X and a21oi_2 B1-Y) are told apart by matching "
        "every entry with the written Liberty. signoff compares every conditional group with the kit's "
        "one unconditional table, so an arc with three groups weighs three times in the median.",
        "",
        "| cell | arc | timing_sense | when | table | n | median \\|error\\| % | median error % | p10 % "
        "| p90 % | min % | max % |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for _, r in table.iterrows():
        lines.append(f"| {r['cell']} | {r['arc']} | {r['timing_sense']} | {r['when']} | {r['table']} | {r['n']} | "
                     f"{r['median_abs_pct']:.2f} | {r['median_pct']:+.2f} | {r['p10_pct']:+.2f} | "
                     f"{r['p90_pct']:+.2f} | {r['min_pct']:+.2f} | {r['max_pct']:+.2f} |")
    lines += ["", "Histograms of the signed error (2 % bins, four tables stacked, median dashed):", ""]
    for p in pngs:
        rel = Path(os.path.relpath(p.resolve(), out.resolve().parent)).as_posix()
        lines.append(f"- [{p.name}]({rel})")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m snapccs.report",
                                     description="NLDM error against the kit's tables, per timing group and table")
    parser.add_argument("--csv", type=Path, required=True, help="build/signoff/NAME/models/reference.CORNER.csv")
    parser.add_argument("--report-json", type=Path, required=True, help="build/signoff/NAME/report.json")
    parser.add_argument("--lib", type=Path, required=True, help="the written Liberty that signoff judged")
    parser.add_argument("--out", type=Path, required=True, help="Markdown report")
    parser.add_argument("--plots", type=Path, required=True, help="folder of the PNGs")
    args = parser.parse_args(argv)
    for path in (args.csv, args.report_json, args.lib):
        if not path.is_file():
            print(f"snapccs report: {path} does not exist", file=sys.stderr)
            return 2
    match = re.fullmatch(r"reference\.(.+)\.csv", args.csv.name)
    if not match or args.csv.parent.name != "models":
        print(f"snapccs report: {args.csv} is not NAME/models/reference.CORNER.csv", file=sys.stderr)
        return 2
    run, corner = args.csv.parent.parent.name, match.group(1)
    try:
        key, gate = gate_median(json.loads(args.report_json.read_text()), corner)
    except (ValueError, KeyError, TypeError, AttributeError) as e:
        print(f"snapccs report: {args.report_json}: {e.args[0]}", file=sys.stderr)
        return 2
    try:
        labelled = label_groups(errors(load(args.csv)), written_groups(args.lib))
        table = summary(labelled)
    except (ValueError, pd.errors.ParserError) as e:
        print(f"snapccs report: {args.csv}: {e}", file=sys.stderr)
        return 2
    own = float(table.iloc[-1]["median_abs_pct"])
    if abs(own - gate) > AGREE_PCT:
        print(f"snapccs report: median |error| {own:.4f} % from {args.csv} differs from signoff's {key} "
              f"{gate:.4f} % by more than {AGREE_PCT} points", file=sys.stderr)
        return 1
    for old in args.plots.glob("*.png") if args.plots.is_dir() else []:
        old.unlink()
    pngs = histograms(labelled, args.plots)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    commit = git_commit(project_root())
    args.out.write_text(markdown(table, pngs, args.out, args.csv, args.lib, run, corner, commit, key, gate))
    print(f"snapccs report: {args.out}, {len(pngs)} histograms in {args.plots}; median |error| {own:.3f} % "
          f"(signoff {gate:.3f} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
