#!/usr/bin/env python3
"""corners_extra.py - each block's shortest bench at the crossings of the specification's
ranges, in plain ngspice (scripts/sim.py runs each one), recorded in doc/corners-extra.md.

    python3 scripts/corners_extra.py        (make corners-extra)

The lock's five corners are signoff's; the specification's ranges allow more crossings:
ss and ff at 0 and 110 C with both supply ends and both passive corners (16 conditions, four
of which are lock corners), tt at 0 and 110 C at 1.62 V (2), sf and fs at 0 C / 1.62 V and at
110 C / 1.98 V with nominal passives (4). Each bench below runs once at each of them, at most
WORKERS ngspice runs at once, each single-threaded in its own folder build/sim/BENCH_CONDITION/
(no time limit: a run ends when ngspice does). Every figure, and every failed run with its
reason, goes into the record; figures beyond a [[spec]] row's limit are marked MISS. The
files that the runs read (INPUTS) are compared before and after; the record says so when
any changed meanwhile. Exit status 1 when any run failed (gave no figures) or an input
changed during the runs, else 0 (misses are results, listed in the record and on stdout).
"""

import concurrent.futures
import hashlib
import math
import os
import subprocess
import sys
import time
from pathlib import Path

sys.dont_write_bytecode = True  # no __pycache__ beside the scripts
sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

# ---- the benches, in the record's order (the long transient ones first, so that the short
# ones fill the workers at the end): name, whether it is optional (run once its [[bench]]
# exists), and the configuration that holds it ("": signoff/gainstage.toml, else the one
# other configuration in signoff/ that holds it) ----
BENCHES = [
    ("stage", False, ""),
    ("settle", False, ""),
    ("noise", False, ""),
    ("ota", False, ""),
    ("tgate_ron", False, ""),
    ("clkdrv", False, ""),
    ("cmfb", True, ""),
]

# ---- the conditions: (process, temp C, vdd V, passives) ----
CONDITIONS = (
    [(p, t, v, rc) for p in ("ss", "ff") for t in (0, 110) for v in (1.62, 1.98) for rc in ("low", "high")]
    + [("tt", t, 1.62, "nom") for t in (0, 110)]
    + [(p, t, v, "nom") for p in ("sf", "fs") for t, v in ((0, 1.62), (110, 1.98))]
)

WORKERS = 4
RECORD = "doc/corners-extra.md"
# what the runs read: compared before and after, so that a record never hides netlists or
# benches that changed while it ran
INPUTS = ["spice/*", "benches/*", "meas/*", "signoff/*.toml", "scripts/sim.py", "scripts/corners_extra.py"]


def inputs():
    """{path: sha256} of the files that the runs read."""
    found = {}
    for pattern in INPUTS:
        for path in sorted(sim.ROOT.glob(pattern)):
            if path.is_file():
                found[sim.show(path)] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


def changed(before, after):
    return sorted(path for path in before.keys() | after.keys() if before.get(path) != after.get(path))


def clean(text):
    """No path of this machine in the record: the project's root and the kit's become relative
    and $PDK_ROOT; a table cell holds no '|' or line break."""
    text = str(text).replace(str(sim.ROOT) + "/", "").replace(str(sim.ROOT), ".")
    if os.environ.get("PDK_ROOT"):
        text = text.replace(os.environ["PDK_ROOT"].rstrip("/"), "$PDK_ROOT")
    return text.replace("|", "/").replace("\n", " ")


def cond_text(result):
    c = result.cond
    text = f"{c.process} {c.temp:g} C {c.vdd:g} V RC {c.rc}"
    return text + (f" (= {result.lock})" if result.lock else "")


def fmt(value):
    return "nan" if math.isnan(value) else f"{value:.4g}"


def git_describe():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=sim.ROOT, capture_output=True, text=True)
    except OSError as error:
        raise sim.Failed(f"git: {error}") from None
    if done.returncode != 0 or not done.stdout.strip():
        raise sim.Failed(f"git describe --always --dirty failed: {done.stderr.strip()}")
    return done.stdout.strip()


def figure_order(config, bench, results):
    """The row-judged figures in row order, then the others in the order they were printed."""
    names = []
    for row in config.rows:
        head, _, tail = str(row.get("figure", "")).partition(".")
        if head.lower() == bench.lower() and tail.lower() not in names:
            names.append(tail.lower())
    for result in results:
        for name, _, _ in result.figures:
            if name not in names:
                names.append(name)
    return names


def cell(config, result, name, misses):
    """One table cell: the figure's values at this run, MISS where a judging row is missed."""
    if not result.ok:  # a failed run's figures, if any, are not shown: its reason is in the last column
        return "-"
    values = [value for fig, _, value in result.figures if fig == name]
    verdicts = sim.rows_of(config, result.bench, name, result.cond)
    judging = [v for v in verdicts if sim.judgeable(v)]
    if not values:
        if judging:
            misses.append(f"{result.bench} at {cond_text(result)}: {name} not printed "
                          f"(row {', '.join(v.name for v in judging)})")
        return "not printed"
    text = " / ".join(fmt(value) for value in values)
    missed = [v for v in judging if any(sim.beyond(v.row, value) for value in values)]
    if missed:
        hard = [v for v in missed if not v.row.get("stretch")]
        text = f"**{text} MISS**" if hard else f"{text} MISS (stretch)"
        for v in missed:
            misses.append(f"{result.bench} at {cond_text(result)}: {name} = {' / '.join(fmt(x) for x in values)}, "
                          f"row {v.name} {sim.limit_text(v.row)}" + (" (stretch, gates nothing)" if v.row.get("stretch") else ""))
    return text


def limits_lines(config, bench, names, results):
    """Under each table: each figure's rows and what they judge at these conditions."""
    lines, unjudged = [], []
    for name in names:
        rows = [row for row in config.rows if str(row.get("figure", "")).lower() == f"{bench}.{name}".lower()]
        if not rows:
            unjudged.append(name)
            continue
        parts = []
        for row in rows:
            scope = []
            if row.get("corners") is not None:
                at = [r.lock for r in results if r.lock and r.lock in row["corners"]]
                scope.append(f"judged only at the lock corners {', '.join(row['corners'])}"
                             + (f", here {', '.join(dict.fromkeys(at))}" if at else ", none of them here"))
            if row.get("at"):
                scope.append(f"judged at {', '.join(f'{k}={v}' for k, v in row['at'].items())}, not run here")
            if row.get("samples"):
                scope.append(f"{row.get('statistic', 'every sample')} of {row['samples']} mismatch samples; "
                             "these runs are the nominal device")
            parts.append(f"row {row['name']}: {sim.limit_text(row)}" + (f" ({'; '.join(scope)})" if scope else ""))
        lines.append(f"- {name}: " + "; ".join(parts))
    if unjudged:
        lines.append(f"- no row: {', '.join(unjudged)}")
    return lines


def worst_line(config, bench, names, results):
    """One line: the worst condition of each figure (least margin to its rows' limits; for a
    figure that no row judges, its range)."""
    parts = []
    for name in names:
        rows = [row for row in config.rows if str(row.get("figure", "")).lower() == f"{bench}.{name}".lower()
                and row.get("min", row.get("max")) is not None]
        hard = [row for row in rows if not row.get("stretch")] or rows
        points = [(value, result) for result in results if result.ok for fig, _, value in result.figures
                  if fig == name]
        if not points:
            parts.append(f"{name}: no value")
            continue
        if hard:
            value, result = min(points, key=lambda p: sim.margin(hard, p[0]))
            parts.append(f"{name} {fmt(value)} at {cond_text(result)}")
        else:
            low, high = min(points, key=lambda p: p[0]), max(points, key=lambda p: p[0])
            parts.append(f"{name} (no row) {fmt(low[0])} at {cond_text(low[1])} to {fmt(high[0])} at {cond_text(high[1])}")
    return "Worst: " + "; ".join(parts) + "."


def record(configs, results, skipped, commit, benches, moved):
    conds = len(CONDITIONS)
    locks = sorted({r.lock for r in results if r.lock})
    params = ", ".join(f"{k} = {v:g}" if isinstance(v, (int, float)) else f"{k} = {v}"
                       for k, v in configs[benches[0]].params(sim.condition("tt", "27", "1.8", "nom")).items())
    failed = [r for r in results if not r.ok]
    misses, sections = [], []
    for bench in benches:
        config = configs[bench]
        mine = [r for r in results if r.bench == bench]
        names = figure_order(config, bench, mine)
        head = ["condition", *names, "run"]
        rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        for result in mine:
            cells = [cell(config, result, name, misses) for name in names]
            status = "ok" if result.ok else f"FAILED: {clean(result.reason)}"
            if result.notes:
                status += f" (note: {clean('; '.join(result.notes))})"
            rows.append("| " + " | ".join([cond_text(result), *cells, status]) + " |")
        source = "" if config.path == sim.ROOT / sim.CONFIG else \
            f"The [[bench]] and its rows are those of {sim.show(config.path)}.\n"
        sections += [f"## {bench}", "", *([source] if source else []), *rows, "",
                     *limits_lines(config, bench, names, mine), "", worst_line(config, bench, names, mine), ""]
    lines = [
        "# Crossings of the specification's ranges",
        "",
        f"Generated by `make corners-extra` (scripts/corners_extra.py; each run by scripts/sim.py); "
        f"do not edit by hand, rerun it. Commit: `{commit}` (git describe --always --dirty).",
        "",
        "Every figure comes from the schematic: the hand-written netlists in spice/ (no extracted "
        "layout), simulated in plain ngspice with the kit's corner files from "
        "$PDK_ROOT (sky130A, libs.tech/combined), one run per bench and condition, seed 1, nominal "
        "devices (no mismatch sample). This is not a sign-off: `signoff run signoff/gainstage.toml` "
        f"judges the lock's five corners.",
        "",
        f"Conditions ({conds}): ss and ff at 0 and 110 C with 1.62 and 1.98 V and R and MIM C low and "
        "high; tt at 0 and 110 C at 1.62 V; sf and fs at 0 C / 1.62 V and at 110 C / 1.98 V with "
        f"nominal passives (RC: the corner of R and MIM C). {len(locks)} of them are lock corners ({', '.join(locks)}), marked. "
        f"Corner parameters as in the lock: {params}.",
        "",
        "Limits come from the [[spec]] rows of signoff/gainstage.toml and the file it includes (of a "
        "drawn block's own configuration for its bench) that judge the figure at that condition; **MISS** marks a figure beyond one (MISS (stretch): a "
        "stretch row, which gates nothing). A row limited to named lock corners judges only where the "
        "condition is one of them. A run that failed is a row that says so and why.",
        "",
        f"Runs: {len(results)}; failed: {len(failed)}; figures beyond a limit or not printed: {len(misses)}.",
        "",
    ]
    if moved:
        lines += [f"**These files changed while the runs went on, so the runs mix their states: "
                  f"{', '.join(moved)}. Rerun `make corners-extra`.**", ""]
    if skipped:
        lines += ["Not run:", "", *[f"- {text}" for text in skipped], ""]
    lines += ["## Misses and failed runs", ""]
    lines += [f"- {clean(text)}" for text in misses] or ["- none"]
    lines += [f"- {r.bench} at {cond_text(r)}: run FAILED: {clean(r.reason)}" for r in failed]
    lines += ["", *sections]
    return "\n".join(lines).rstrip() + "\n", misses, failed


def main():
    started = time.monotonic()
    try:
        commit = git_describe()
        sim.kit_root()
        conditions = [sim.condition(p, f"{t:g}", f"{v:g}", rc) for p, t, v, rc in CONDITIONS]
    except (sim.Refused, sim.Failed) as error:
        print(f"make corners-extra: {error}", file=sys.stderr)
        return 1
    benches, skipped, configs = [], [], {}
    for name, optional, where in BENCHES:
        try:
            configs[name] = sim.find_bench(name, where)
        except (sim.Refused, sim.Failed) as error:
            if not optional:
                print(f"make corners-extra: {error}", file=sys.stderr)
                return 1
            deck = sim.ROOT / "benches" / f"{name}.sp"
            skipped.append(f"{name}: no configuration in signoff/ has a [[bench]] {name} yet"
                           + (f" (benches/{name}.sp exists)" if deck.exists() else f" (nor benches/{name}.sp)"))
            continue
        benches.append(name)
    jobs = [(bench, cond) for bench in benches for cond in conditions]
    before = inputs()
    print(f"corners-extra: {len(jobs)} runs ({len(benches)} benches x {len(conditions)} conditions), "
          f"{WORKERS} at once, from the schematic, at {commit}")
    for text in skipped:
        print(f"not run: {text}")
    results, done = {}, 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(sim.run, configs[bench], bench, cond): (bench, cond) for bench, cond in jobs}
        for future in concurrent.futures.as_completed(futures):
            bench, cond = futures[future]
            try:
                result = future.result()
            except sim.Refused as error:  # an unknown bench: a failed run, recorded as such
                result = sim.Result(bench, cond, sim.ROOT / "build/sim" / f"{bench}_{cond.tag}", reason=str(error))
            results[(bench, cond)] = result
            done += 1
            state = "ok" if result.ok else f"FAILED: {clean(result.reason)}"
            print(f"[{done}/{len(jobs)}] {bench} at {cond}: {state} ({result.seconds:.0f} s)", flush=True)
    ordered = [results[job] for job in jobs]
    moved = changed(before, inputs())
    text, misses, failed = record(configs, ordered, skipped, commit, benches, moved)
    (sim.ROOT / RECORD).write_text(text)
    minutes = (time.monotonic() - started) / 60
    print(f"wrote {RECORD}: {len(ordered)} runs, {len(failed)} failed, {len(misses)} figures beyond a limit "
          f"or not printed; {minutes:.1f} min with {WORKERS} workers")
    for bench in benches:
        total = sum(r.seconds for r in ordered if r.bench == bench)
        print(f"  {bench}: {total / 60:.1f} min of ngspice in all, {total / len(conditions):.0f} s a run")
    for line in misses:
        print(f"MISS {clean(line)}")
    if moved:
        print(f"make corners-extra: these files changed during the runs: {', '.join(moved)}; rerun", file=sys.stderr)
    return 1 if failed or moved else 0


if __name__ == "__main__":
    sys.exit(main())
