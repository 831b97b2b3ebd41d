from __future__ import annotations

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import pandas as pd  # noqa: E402

from ..project import git_commit, project_root, shown  # noqa: E402
from .playback import COLUMNS, FIGURES  # noqa: E402

BINS = 40


class SummaryError(ValueError):
    """Bench rows that are missing or garbled."""


def read_rows(spec: Path) -> pd.DataFrame:
    """Every playback row that signoff's last run left under spec/ (one playback.csv a bench)."""
    paths = sorted(spec.glob("playback_*/*/playback.csv"))
    if not paths:
        raise SummaryError(f"{spec} holds no playback_*/*/playback.csv; run `make signoff` first")
    frames = []
    for path in paths:
        try:
            frame = pd.read_csv(path, keep_default_na=False)
        except (OSError, pd.errors.ParserError, pd.errors.EmptyDataError) as e:
            raise SummaryError(f"{path} can't be read: {e}") from None
        if list(frame.columns) != list(COLUMNS) or frame.empty:
            raise SummaryError(f"{path} does not hold the playback columns")
        frames.append(frame)
    rows = pd.concat(frames, ignore_index=True)
    for name in FIGURES + ("delay_ns", "delay_model_ns"):
        rows[name] = pd.to_numeric(rows[name], errors="coerce")
    if rows[list(FIGURES)].isna().any().any():
        raise SummaryError("a playback row has a figure that is not a number")
    return rows


def table(rows: pd.DataFrame) -> pd.DataFrame:
    """The worst of each figure per cell, arc, group and edge."""
    rows = rows.assign(cell=rows["part"].str.split("/").str[0].str.replace("sky130_fd_sc_hd__", "", regex=False),
                       arc=rows["part"].str.split("/").str[1], group=rows["when"].replace("", "-"))
    worst = rows.groupby(["cell", "arc", "group", "edge"], sort=False)[list(FIGURES)].max().reset_index()
    misses = rows.groupby(["cell", "arc", "group", "edge"], sort=False)["miss"].apply(lambda m: int((m != "").sum()))
    return worst.assign(model_misses=misses.values)


def histogram(rows: pd.DataFrame, out: Path) -> None:
    error_ps = (rows["delay_model_ns"] - rows["delay_ns"]).dropna() * 1000.0
    fig, axis = plt.subplots(figsize=(6, 3.5))
    axis.hist(error_ps, bins=BINS, color="#4878a8")
    axis.set_xlabel("played-back delay minus transistor delay (ps)")
    axis.set_ylabel("points")
    axis.set_title(f"CCS playback, {len(error_ps)} points of the unseen samples")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=90)
    plt.close(fig)


def markdown(sections: list[tuple[str, pd.DataFrame, pd.DataFrame, Path]], out: Path, command: str,
             commit: str) -> str:
    lines = ["# CCS playback at tt", "",
             f"Written by `{command}` from the bench rows of `make signoff` at commit {commit}.", "",
             "Each written CCS driver is played back in ngspice as a table2d current source I(t, V_out) into the "
             "lumped loads of its group's unseen sample, against the transistors at the same slew, load and side "
             "state. Delay and slew are in units of the bound (5 % or 2 ps), and the charge is the delivered charge "
             "against C_load * Vdd. Each figure is the worst over the group's nine points.", ""]
    for name, worst, rows, plot in sections:
        lines += [f"## {name}", "",
                  "| cell | arc | group | edge | delay | slew | charge fC | charge % | model misses |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for r in worst.itertuples():
            lines.append(f"| {r.cell} | {r.arc} | {r.group} | {r.edge} | {r.delay_bound_used:.3f} | "
                         f"{r.slew_bound_used:.3f} | {r.charge_err_fc:.4f} | {r.charge_err_pct:.4f} | {r.model_misses} |")
        error_ps = (rows["delay_model_ns"] - rows["delay_ns"]).dropna() * 1000.0
        shown_plot = plot.relative_to(out.parent) if plot.is_relative_to(out.parent) else plot
        lines += ["", f"Delay error over {len(error_ps)} points: mean {error_ps.mean():+.2f} ps, "
                  f"from {error_ps.min():+.2f} to {error_ps.max():+.2f} ps.", "",
                  f"![delay error of {name}]({shown_plot})", ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m snapccs.bench.summary",
                                     description="the playback figures per cell, arc, group and edge, with a "
                                                 "histogram of delay error per configuration")
    parser.add_argument("--spec", type=Path, nargs="+", required=True,
                        help="build/signoff/NAME/spec of the last signoff run of each configuration")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--plots", type=Path, required=True, help="folder of the histograms")
    args = parser.parse_args(argv)
    root = project_root()
    sections = []
    try:
        for spec in args.spec:
            rows = read_rows(spec)
            name = spec.parent.name
            plot = args.plots / f"delay_error_{name}.png"
            histogram(rows, plot)
            sections.append((name, table(rows), rows, plot))
    except SummaryError as e:
        print(f"snapccs summary: {e}", file=sys.stderr)
        return 1
    command = (f"python -m snapccs.bench.summary --spec {' '.join(str(s) for s in args.spec)} --out {args.out} "
               f"--plots {args.plots}")
    args.out.write_text(markdown(sections, args.out, command, git_commit(root)))
    print(f"wrote {shown(args.out.resolve(), root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
