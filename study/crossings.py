#!/usr/bin/env python3
"""lpf4's ac and op benches and gm_cell's gm bench at the crossings that the specification's ranges allow."""

import argparse
import concurrent.futures
import csv
import dataclasses
import datetime
import hashlib
import itertools
import math
import os
import pathlib
import re
import shlex
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from euclay import ngspice, tables                                        # noqa: E402
from euclay.measure.values import FigureError, lookup, printed_figures, read_text, read_values  # noqa: E402

# a kit resistor in a netlist: only these follow the res corner
KIT_RESISTOR = re.compile(r"\b(rsil|rppd|rhigh)\b", re.I)


@dataclasses.dataclass(frozen=True)
class Point:
    name: str
    group: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: int


def passives_against_transistors():
    for process, passives, vdd in (("ss", "bcs", 1.08), ("ff", "wcs", 1.32)):
        for temp, word in ((-40, "cold"), (27, "room"), (125, "hot")):
            yield Point(f"{process}_{passives}_{word}", "passives against transistors", process, passives, passives,
                        vdd, temp)


POINTS = (
    Point("slow_cold_high", "slow and cold at the high supply", "ss", "wcs", "wcs", 1.32, -40),
    Point("fast_hot_low_bcs", "fast and hot at the low supply", "ff", "bcs", "bcs", 1.08, 125),
    Point("fast_hot_low_wcs", "fast and hot at the low supply", "ff", "wcs", "wcs", 1.08, 125),
    *passives_against_transistors(),
    Point("typical_low", "typical at both supplies", "tt", "typ", "typ", 1.08, 27),
    Point("typical_high", "typical at both supplies", "tt", "typ", "typ", 1.32, 27),
)
# signoff's own tt corner, run beside the crossings to tie this composition to signoff's figures
NOMINAL = Point("nominal", "the tt corner of Table 1 (not a crossing)", "tt", "typ", "typ", 1.2, 27)


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    at: tuple     # the settings it is judged at besides temp: tuples of (parameter, value)


@dataclasses.dataclass(frozen=True)
class Block:
    name: str
    config: str
    benches: tuple
    rows: tuple
    others: tuple   # printed figures without a row of their own, shown beside the rows
    notes: tuple


BLOCKS = {
    "lpf4": Block("lpf4", "signoff/lpf4.toml", ("ac", "op"),
                  ("fc", "vtune", "butter_dev", "att_2fc", "att_4fc", "idd"),
                  ("ac.vtune_lock_v", "op.ivdd_ua", "op.vtvsl_rep_mv", "op.vtvsl_spread_mv", "op.vtvsl_rep_offset_mv"),
                  ("vtune_lock_v is the tuning loop's lock point searched past its clamps. Where it lies outside "
                   "the clamps, the loop rests at a clamp and fc is left to the corner.",)),
    "gm_cell": Block("gm_cell", "signoff/gm_cell.toml", ("gm",),
                     ("gm", "fu_at_1v0", "fu_at_1v3", "gres", "acm", "gq", "trip", "idd"),
                     ("gm.cside_pf",),
                     ("fu_mhz is judged by fu_at_1v0 at vtune 1.0 V and by fu_at_1v3 at 1.3 V, "
                      "and by no row at 1.15 V.",)),
}


def read_config(path):
    """The [[spec]] and [[bench]] tables of a signoff configuration and of the files it includes."""
    doc = tables.read(ROOT / path, "a signoff configuration", FigureError)
    specs, benches = list(doc.get("spec", [])), list(doc.get("bench", []))
    for include in [doc["include"]] if isinstance(doc.get("include"), str) else doc.get("include", []):
        more_specs, more_benches = read_config(include)
        specs += more_specs
        benches += more_benches
    return specs, benches


def settings(at):
    """Every combination of a row's 'at' values other than temp, as sorted tuples of (name, value)."""
    names = sorted(name for name in at if name != "temp")
    values = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return tuple(tuple(zip(names, combination)) for combination in itertools.product(*values))


def rows_of(block, specs):
    found = {spec.get("name"): spec for spec in specs}
    rows = []
    for name in block.rows:
        spec = found.get(name)
        if spec is None:
            raise FigureError(f"{block.config}: no row {name}")
        bench, _, figure = spec["figure"].partition(".")
        low, high = spec.get("min"), spec.get("max")
        if low is None and high is None:
            raise FigureError(f"{block.config}: row {name} has neither min nor max")
        rows.append(Row(name, bench, figure, low, high, spec.get("unit", ""), bool(spec.get("stretch")),
                        settings(spec.get("at", {}))))
    return tuple(rows)


def judge(value, row):
    """'met', 'missed' or 'failed' (no figure). A figure that meets a lone max only by being negative
    misses, as signoff judges it."""
    if value is None or not math.isfinite(value):
        return "failed"
    if row.low is not None and value < row.low or row.high is not None and value > row.high:
        return "missed"
    if row.low is None and value < 0:
        return "missed"
    return "met"


def margin(value, row):
    """How far inside its row a figure lies (negative outside), in the row's unit."""
    edges = [value - row.low] if row.low is not None else []
    edges += [row.high - value] if row.high is not None else []
    if row.low is None and value < 0:
        edges.append(value)
    return min(edges)


def worst(entries, row):
    """The (key, value) of entries nearest or furthest past the row's limits; the first of equals."""
    entries = [(key, value) for key, value in entries if value is not None]
    return min(entries, key=lambda entry: margin(entry[1], row)) if entries else None


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g} {row.unit}".strip()
    return (f"at least {row.low:g}" if row.low is not None else f"at most {row.high:g}") + f" {row.unit}".rstrip()


def run_post(command, folder, timeout=300):
    """The figures a bench's post prints from its run folder; a non-zero exit, a garbled line or no figure fails."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(shlex.split(command), cwd=ROOT, env=env, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FigureError(f"{folder}: post ran past {timeout} s") from None
    (pathlib.Path(folder) / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        said = [line for line in done.stdout.splitlines() if line.startswith("Error")] or [done.stderr.strip()[-200:]]
        raise FigureError(f"{folder}: post exited {done.returncode}: {said[0]}")
    figures = printed_figures(done.stdout, f"{folder}: post")
    if not figures and not figures.repeated:
        raise FigureError(f"{folder}: post printed no figure")
    return figures


def merge(deck, post):
    """A run's figures: the deck's and the post's; a name printed by both counts as printed twice."""
    merged = type(deck)({**deck, **post})
    both = set(deck) & set(post)
    for name in both:
        merged.pop(name)
    merged.repeated = frozenset(deck.repeated | post.repeated | both)
    return merged


@dataclasses.dataclass(frozen=True)
class Job:
    block: str
    point: Point
    bench: str
    params: tuple

    def folder(self, out):
        tail = "".join(f"_{name}_{value}" for name, value in self.params)
        return pathlib.Path(out) / self.block / self.point.name / f"{self.bench}{tail}"


def run_job(job, runner, cells, post, out):
    folder = job.folder(out)
    try:
        figures = runner.run(folder, job.bench, job.point.name, job.point.temp, cells, dict(job.params))
        if post:
            figures = merge(figures, run_post(post, folder))
        return figures
    except (FigureError, OSError, ValueError) as error:
        return FigureError(str(error))


def value_of(results, job, figure):
    """(value, None) of a figure of a run, or (None, the reason it has none)."""
    try:
        return ngspice.need(results[job], [figure], str(job.folder("")))[figure], None
    except FigureError as error:
        return None, str(error)


class Crossings(ngspice.Runner):
    """ngspice.Runner at the crossing points in place of the corners of the limits file."""

    def __init__(self, config, benches, points):
        self.limits = pathlib.Path(config)
        self.benches = pathlib.Path(benches)
        self.corners = {point.name: (point.process, point.res, point.cap, point.vdd) for point in points}


def plan(block, rows, points):
    """The runs of a block: each bench at each point, once for every setting one of its rows is judged at."""
    jobs = []
    for point in points:
        for bench in block.benches:
            wanted = sorted({setting for row in rows if row.bench == bench for setting in row.at}) or [()]
            jobs += [Job(block.name, point, bench, setting) for setting in wanted]
    return jobs


def lines_of(jobs):
    """The table lines of a block: (point, setting), in the order of the runs."""
    return list(dict.fromkeys((job.point, job.params) for job in jobs))


def find_job(jobs, point, params, bench):
    for job in jobs:
        if job.point == point and job.bench == bench and set(job.params) <= set(params):
            return job
    return None


def verdicts(block, rows, jobs, results):
    """[(point, setting, row, value, verdict, reason)] of every row at every line where it is judged."""
    out = []
    for point, params in lines_of(jobs):
        for row in rows:
            if params not in row.at:
                continue
            job = find_job(jobs, point, params, row.bench)
            value, reason = value_of(results, job, row.figure) if job else (None, f"no {row.bench} run")
            out.append((point, params, row, value, judge(value, row), reason))
    return out


def with_unit(value, row, digits=4):
    return "" if value is None else f"{fmt(value, digits)} {row.unit}".strip()


def where(point, params):
    return point.name + (f" ({setting_text(params)})" if params else "")


def fmt(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def setting_text(params):
    return ", ".join(f"{name} {value:g}" for name, value in params)


def block_table(block, rows, jobs, results, judged):
    figures = list(dict.fromkeys(f"{row.bench}.{row.figure}" for row in rows)) + list(block.others)
    by_line = {}
    for point, params, row, value, verdict, _ in judged:
        by_line.setdefault((point, params, f"{row.bench}.{row.figure}"), []).append((row, verdict))
    has_setting = any(params for _, params in lines_of(jobs))
    head = ["point", "MOS", "res", "cap", "vdd V", "temp C"] + ["setting"] * has_setting
    head += [figure.split(".", 1)[1] for figure in figures]
    text = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for point, params in lines_of(jobs):
        cells = [point.name, point.process, point.res, point.cap, f"{point.vdd:g}", f"{point.temp}"]
        cells += [setting_text(params)] * has_setting
        for figure in figures:
            bench, name = figure.split(".", 1)
            job = find_job(jobs, point, params, bench)
            value, _ = value_of(results, job, name) if job else (None, "")
            judged_here = by_line.get((point, params, figure), [])
            if value is None:
                cells.append("failed" if judged_here or job else "")
            elif judged_here:
                missed = [row for row, verdict in judged_here if verdict != "met"]
                if not missed:
                    cells.append(f"{fmt(value)} met")
                else:
                    stretch = all(row.stretch for row in missed)
                    cells.append(f"{fmt(value)} **missed**" + " (stretch)" * stretch)
            else:
                cells.append(fmt(value))
        text.append("| " + " | ".join(cells) + " |")
    return text


def worst_table(rows, judged):
    text = ["| row | limit | worst point | figure | verdict |", "|---|---|---|---|---|"]
    for row in rows:
        entries = [((point, params), value) for point, params, judged_row, value, _, _ in judged
                   if judged_row == row and point != NOMINAL]
        found = worst(entries, row)
        if found is None:
            run = any(judged_row == row and point != NOMINAL for point, _, judged_row, _, _, _ in judged)
            text.append(f"| {row.name} | {limit_text(row)} | none | | {'failed' if run else 'no crossing run'} |")
            continue
        (point, params), value = found
        verdict = judge(value, row) + " (stretch)" * (row.stretch and judge(value, row) != "met")
        failed = sum(value is None for _, value in entries)
        if failed:
            verdict = f"failed at {failed} of {len(entries)}"
        cells = [row.name, limit_text(row), where(point, params), with_unit(value, row), verdict]
        text.append("| " + " | ".join(cells) + " |")
    return text


def signoff_run(folder, bench):
    """The figures that signoff's run of a bench at its tt corner, 27 C, printed in its own folder (deck
    and post); None when that folder is absent."""
    runs = [path for path in (folder / "spec" / bench).glob(f"tt_temp_{NOMINAL.temp}*")
            if path.name in (f"tt_temp_{NOMINAL.temp}", f"tt_temp_{NOMINAL.temp}.0")]
    if len(runs) != 1:
        return None
    figures = printed_figures(read_text(runs[0] / "run.log"), str(runs[0]))
    post = runs[0] / "post.log"
    return merge(figures, printed_figures(read_text(post), str(post))) if post.exists() else figures


def reference_table(rows, jobs, results, folder, netlist, digest):
    """The nominal point against a signoff output folder: the figures of its own runs at tt 27 C and
    its values.csv, on the same kind of netlist."""
    folder = pathlib.Path(folder)
    text = read_text(folder / "spec" / "values.csv")
    present = {line[0] for line in csv.reader(text.splitlines()[1:]) if line}
    values = read_values(text, netlist=netlist, rows=[row.name for row in rows if row.name in present])
    runs = {bench: signoff_run(folder, bench) for bench in {row.bench for row in rows}}
    table = ["| row | this composition | signoff's run folder | signoff's values.csv |", "|---|---|---|---|"]
    for row in rows:
        if row.at != ((),):
            continue
        job = find_job(jobs, NOMINAL, (), row.bench)
        mine, _ = value_of(results, job, row.figure) if job else (None, "")
        ran = runs[row.bench].get(row.figure) if runs[row.bench] else None
        try:
            listed = lookup(values, row.name, "tt", temp=NOMINAL.temp)
        except FigureError:
            listed = None
        if ran is None and listed is None:
            continue
        table.append(f"| {row.name} | " + " | ".join(with_unit(value, row, 6) for value in (mine, ran, listed)) + " |")
    theirs = folder / "netlists" / "lpf4.spice"
    if netlist == "layout" and theirs.exists():
        same = hashlib.md5(theirs.read_text().encode()).hexdigest() == digest
        table += ["", f"The netlist {'is' if same else 'is not'} the one in `{theirs}`, which that run judged."]
    return table


def uses_vdd(runner, bench):
    return any(re.search(r"\{\s*vdd\s*\}", line) for line in ngspice.deck_lines(runner.deck(bench)))


def write_figures(path, jobs, results):
    """Every printed figure of every run as CSV; returns the runs that failed."""
    failures = []
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["block", "point", "bench", "setting", "figure", "value"])
        for name, job in jobs:
            found = results[job]
            if isinstance(found, Exception):
                failures.append(f"{name} {job.point.name} {job.bench} {setting_text(job.params)}: {found}")
                continue
            for figure, value in found.items():
                writer.writerow([name, job.point.name, job.bench, setting_text(job.params), figure, repr(value)])
    return failures


def block_section(block, rows, runner, jobs, results, cells, kind):
    """The document's section of a block, its misses and the rows that have no figure in a run that printed."""
    judged = verdicts(block, rows, jobs, results)
    section = [f"## {block.name} on the {kind} netlist", ""]
    described = [f"{row.name} ({row.bench}.{row.figure}) {limit_text(row)}" + " (stretch)" * row.stretch
                 for row in rows]
    section += ["Rows: " + "; ".join(described) + ".", ""]
    section += block_table(block, rows, jobs, results, judged)
    section += ["", "The worst crossing of each row:", ""] + worst_table(rows, judged)
    notes = list(block.notes)
    if not any(KIT_RESISTOR.search(line) for line in cells.splitlines() if not line.startswith("*")):
        notes.append(f"The {block.name} netlist holds no kit resistor, so the res corner leaves its figures "
                     "unchanged.")
    if not any(uses_vdd(runner, bench) for bench in block.benches):
        notes.append(f"The {block.name} benches do not use vdd, so points that differ in vdd alone give the same "
                     "figures.")
    section += ["", " ".join(notes)]
    failed = []
    for point, params, row, _, verdict, reason in judged:
        run = results.get(find_job(jobs, point, params, row.bench))
        if verdict == "failed" and not isinstance(run, Exception):
            failed.append(f"{block.name} {where(point, params)} row {row.name}: {reason}")
    missed = []
    for row in rows:
        crossed = [(point, params, value, verdict) for point, params, judged_row, value, verdict, _ in judged
                   if judged_row == row and point != NOMINAL]
        found = [(where(point, params), value) for point, params, value, verdict in crossed if verdict == "missed"]
        if not found:
            continue
        line = f"{block.name} {row.name}" + " (stretch row)" * row.stretch + f", against {limit_text(row)}: "
        if len(found) <= 4:
            line += ", ".join(f"{with_unit(value, row)} at {place}" for place, value in found)
        else:
            place, value = worst(found, row)
            line += f"missed at {len(found)} of {len(crossed)} runs, worst {with_unit(value, row)} at {place}"
        missed.append(line)
    return section, missed, failed


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout


def document(netlists, command, sections, failures, kind, crossings):
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--short", "benches", "signoff", "design", "euclay").split("\n")
               if line.strip()]
    text = [
        "# Crossings of the specification's ranges",
        "",
        "Table 1 of the specification pairs the slow MOS corner with the low supply and the high-resistance",
        "and high-capacitance corners, and the fast MOS corner with the opposite ends. The ranges themselves",
        f"allow other combinations. This study runs each block's shortest benches once, outside CI, at {crossings}",
        f"of those crossings on the {kind} netlist, through the benches' own posts, and judges every figure",
        "against its row of the block's signoff configuration. The tt corner of Table 1 (nominal) is run beside",
        "them to show that the composition gives signoff's figures.",
        "",
        "Each run is composed by `euclay.ngspice` as signoff composes a deck, with the point's MOS, resistor",
        "and capacitor libraries, temperature and vdd, and runs in a folder of its own with one ngspice thread.",
        "A run that ends in an ngspice error, whose post fails, or that prints no figure for a row is reported",
        "as failed, never as met. Note that the op bench's post checks the netlist against the sizes table of",
        "the tree it runs in, so the netlist must be an extraction of those sizes.",
        "",
        "## Points",
        "",
        "| point | group | MOS | res | cap | vdd V | temp C |",
        "|---|---|---|---|---|---|---|",
    ]
    for point in (NOMINAL,) + POINTS:
        text.append(f"| {point.name} | {point.group} | {point.process} | {point.res} | {point.cap} | {point.vdd:g} "
                    f"| {point.temp} |")
    text += ["", "## Source", "", f"This file was generated by `study/crossings.py` on {when} at commit {commit}:",
             "", "```", command, "```", ""]
    text += [f"The {name} netlist was `{path}` (MD5 {digest})." for name, path, digest in netlists]
    if changed:
        text += ["", "Files under benches/, signoff/, design/ or euclay/ differed from the commit: "
                 + ", ".join(f"`{name}`" for name in changed) + "."]
    for section in sections:
        text += [""] + section
    text += ["", "## Failures", ""]
    text += [f"- {line}" for line in failures] if failures else ["Every run printed the figures of its rows."]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    netlist = parser.add_mutually_exclusive_group(required=True)
    netlist.add_argument("--netlist", help="lpf4's extracted netlist (a copy of signoff's netlists/lpf4.spice)")
    netlist.add_argument("--schematic", help="lpf4's schematic netlist (build/netlist/lpf4.spice), as a cross-check")
    parser.add_argument("--gm-cell", help="gm_cell's extracted netlist (signoff extract); gm_cell is run only with it")
    parser.add_argument("--reference", help="a signoff output folder (build/signoff/lpf4) to hold nominal against")
    parser.add_argument("--points", help="only these points, with commas between them")
    parser.add_argument("--out", required=True, help="folder of the run folders, the figures and the document")
    parser.add_argument("--doc", help="a copy of the document")
    parser.add_argument("-j", type=int, default=3, dest="jobs", help="ngspice runs at once")
    args = parser.parse_args(argv)

    points = (NOMINAL,) + POINTS
    if args.points:
        names = args.points.split(",")
        unknown = [name for name in names if name not in {point.name for point in points}]
        if unknown:
            parser.error(f"unknown points {', '.join(unknown)}")
        points = tuple(point for point in points if point.name in names)
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # netlists read once, so that a rebuild cannot change them mid-run
    lpf4_path = pathlib.Path(args.netlist or args.schematic).resolve()
    netlists = {"lpf4": lpf4_path}
    if args.gm_cell:
        netlists["gm_cell"] = pathlib.Path(args.gm_cell).resolve()
    cells = {name: path.read_text() for name, path in netlists.items()}
    digests = {name: hashlib.md5(text.encode()).hexdigest() for name, text in cells.items()}

    # runs of every block
    plans = {}
    for name in netlists:
        block = BLOCKS[name]
        specs, benches = read_config(block.config)
        posts = {bench["name"]: bench.get("post") for bench in benches}
        rows = rows_of(block, specs)
        deck = ROOT / "benches" / name
        runner = Crossings(ROOT / block.config, deck, points)
        plans[name] = (block, rows, runner, posts, plan(block, rows, points))

    jobs = [(name, job) for name, (_, _, _, _, block_jobs) in plans.items() for job in block_jobs]
    print(f"{len(jobs)} runs, {args.jobs} at once, under {out}", flush=True)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
        futures = {pool.submit(run_job, job, plans[name][2], cells[name], plans[name][3].get(job.bench), out): job
                   for name, job in jobs}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            results[job] = future.result()
            state = "failed" if isinstance(results[job], Exception) else "done"
            print(f"{state}: {job.folder(out).relative_to(out)}", flush=True)

    # figures, verdicts and the document
    failures = write_figures(out / "crossings.csv", jobs, results)
    sections, missed = [], []
    for name, (block, rows, runner, _, block_jobs) in plans.items():
        kind = "extracted" if name == "gm_cell" or args.netlist else "schematic"
        section, block_missed, block_failed = block_section(block, rows, runner, block_jobs, results, cells[name], kind)
        missed += block_missed
        failures += block_failed
        if name == "lpf4" and args.reference and NOMINAL in points:
            netlist_kind = "layout" if args.netlist else "schematic"
            section += ["", f"The nominal point against signoff's output in `{args.reference}` "
                        f"({netlist_kind} figures):", ""]
            section += reference_table(rows, block_jobs, results, args.reference, netlist_kind, digests[name])
        sections.append(section)
    misses = ["Each row that a crossing missed, with its figures:", ""] + [f"- {line}" for line in missed]
    sections.append(["## Misses", ""] + (misses if missed else ["No crossing missed a row."]))

    command = "python3 study/crossings.py " + shlex.join(sys.argv[1:] if argv is None else argv)
    named = [(name, path, digests[name]) for name, path in netlists.items()]
    kind = "extracted" if args.netlist else "schematic (lpf4) and extracted (gm_cell)" if args.gm_cell else "schematic"
    text = document(named, command, sections, failures, kind, len([point for point in points if point != NOMINAL]))
    (out / "crossings.md").write_text(text)
    if args.doc:
        pathlib.Path(args.doc).write_text(text)
    for line in missed:
        print(f"missed: {line}")
    for line in failures:
        print(f"FAILED: {line}")
    print(f"{len(jobs) - len([f for f in results.values() if isinstance(f, Exception)])} of {len(jobs)} runs gave "
          f"figures; {len(missed)} misses; {len(failures)} failures; {out / 'crossings.md'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
