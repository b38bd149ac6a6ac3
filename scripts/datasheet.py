#!/usr/bin/env python3
"""datasheet.py - make datasheet: doc/datasheet.md and its plots from a whole sign-off run.

    python3 scripts/datasheet.py [--run build/signoff/gainstage] [--doc doc]

Reads what `signoff run signoff/gainstage.toml` leaves in the run folder: spec/values.csv
(every figure of every row, with its corner or sample), spec/table.md (signoff's status of
each row), report.json where the run was whole (verdict, the hashes of its inputs), and the
run folders spec/BENCH/POINT/ (their raw files for the plots; the lines "name = number" a
run printed, for figures that a row holds only as a statistic, such as each sample's
offset). Beside it, the runs of the other configurations, where they exist
(build/signoff/ota_schematic and each drawn cell's), give the schematic and layout rows.
The rows, their limits and units come from signoff/gainstage.toml and the lock it includes;
the pins from the ports of spice/gainstage.spice; the load limit from doc/sweep-load.md
(make sweep-load). Nothing is judged here: each status is signoff's, and a figure that is
not found is printed as missing.

Writes doc/datasheet.md and doc/datasheet_*.png (settling, the model at 2.5 pF, loop, noise,
mismatch). Needs Python 3.11 (tomllib) with numpy and matplotlib.
"""

import argparse
import csv
import datetime
import hashlib
import io
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gainstage.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
COLOURS = {"tt": "#2e7d32", "ss_hot": "#c62828", "ss_cold": "#1565c0", "ff_cold": "#6a1b9a", "ff_hot": "#ef6c00"}
MISSING = "missing"
# the drawn cells, each with its own configuration signoff/CELL.toml and picture doc/CELL_layout.png
DRAWN = ("ncff_ota", "sc_cmfb", "caparray", "stage_switches", "top_switches", "clkdrv")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Pins of the stage, beside each port of spice/gainstage.spice: description, type, direction
# and range. Inputs at vcm +- 0.25 V (+-0.5 V differential into a gain of two), outputs at
# 0.8 V +- 0.5 V (+-1 V differential full scale), clocks and supply over the lock's range.
PINS = {
    "vinp": ("input, p side (common mode vcm)", "analog", "input", "0.55", "1.05"),
    "vinn": ("input, n side", "analog", "input", "0.55", "1.05"),
    "voutp": ("output, p side; drives the next stage's sampler", "analog", "output", "0.3", "1.3"),
    "voutn": ("output, n side", "analog", "output", "0.3", "1.3"),
    "vcm": ("output common mode and Cs bottom-plate level in p2", "analog reference", "input", "0.8", "0.8"),
    "iref": ("bias current, 20 uA into the pin", "bias current", "input", "", ""),
    "phi1": ("sampling clock (non-overlapping with phi2)", "clock", "input", "0", "vdd"),
    "phi2": ("amplify clock", "clock", "input", "0", "vdd"),
    "vdd": ("supply", "power", "inout", "1.62", "1.98"),
    "vss": ("ground", "ground", "inout", "0", "0"),
}


class Missing(list):
    """What the datasheet could not find, in the order met; printed at the end."""

    def add(self, what):
        self.append(what)
        return MISSING


missing = Missing()


# ---- reading what signoff left ----

def load_rows():
    """The [[spec]] rows of the configuration and of the files it includes, in order."""
    rows, corners, benches = [], [], []

    def read(path):
        data = tomllib.loads((ROOT / path).read_text())
        for inc in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
            read(inc)
        rows.extend(data.get("spec", []))
        corners.extend(data.get("corner", []))
        benches.extend(data.get("bench", []))
        return data

    read(CONFIG)
    return rows, corners, benches


def read_values(run):
    """{row: [(value, where)]} from spec/values.csv, or None when the file is not there."""
    path = run / "spec" / "values.csv"
    if not path.exists():
        return None
    found = {}
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            found.setdefault(line["row"], []).append((float(line["value"]), line["where"]))
    return found


def read_table(run, rows):
    """{row: {worst, where, least, greatest, status}} from spec/table.md, keyed through each row's about."""
    path = run / "spec" / "table.md"
    if not path.exists():
        return {}
    by_text = {(row.get("about") or row["name"]).replace("|", r"\|"): row["name"] for row in rows}
    found = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            continue
        text, limit, worst, unit, where, least, greatest, status = cells
        if text in by_text:
            found[by_text[text]] = dict(limit=limit, worst=worst, where=where, least=least, greatest=greatest, status=status)
    return found


def read_pending():
    rows = {}
    path = ROOT / "signoff" / "pending"
    for line in path.read_text().splitlines() if path.exists() else []:
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key.strip()] = reason.strip()
    return rows


def printed(folder, name):
    """The values of 'name = number' that a run printed (its deck's log, post or command output)."""
    values = []
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.exists():
            values += [float(v) for v in re.findall(rf"(?m)^{re.escape(name)} = ({NUMBER})\s*$", path.read_text(errors="replace"))]
    return values


def read_raw(path):
    """An ngspice raw file (ASCII or binary): [{name: numpy array}] for each plot in it."""
    data = path.read_bytes()
    plots, at = [], 0
    while at < len(data):
        header = {}
        names = []
        while True:
            end = data.index(b"\n", at)
            line = data[at:end].decode("latin-1")
            at = end + 1
            if line.startswith("Variables:"):
                count = int(header["No. Variables"])
                for _ in range(count):
                    end = data.index(b"\n", at)
                    names.append(data[at:end].decode("latin-1").split()[1])
                    at = end + 1
                continue
            if line.startswith(("Binary:", "Values:")):
                kind = line[:-1]
                break
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
        points, width = int(header["No. Points"]), len(names)
        complex_ = "complex" in header.get("Flags", "")
        if kind == "Binary":
            step = 16 if complex_ else 8
            block = np.frombuffer(data, dtype="<f8", count=points * width * step // 8, offset=at)
            at += points * width * step
            if complex_:
                block = block[0::2] + 1j * block[1::2]
            block = block.reshape(points, width)
        else:
            words = data[at:].decode("latin-1").split()
            block, used = np.zeros((points, width), complex if complex_ else float), 0
            for p in range(points):
                used += 1  # the point's index
                for v in range(width):
                    word = words[used]
                    used += 1
                    if complex_:
                        re_, im = word.split(",")
                        block[p, v] = complex(float(re_), float(im))
                    else:
                        block[p, v] = float(word)
            at = len(data)
        plots.append({name.lower(): block[:, i] for i, name in enumerate(names)})
        while at < len(data) and data[at:at + 1] in b"\r\n":
            at += 1
    return plots


def run_revision(run):
    """Words on the run: its verdict, and whether its inputs are the files of this tree."""
    report = run / "report.json"
    if not report.exists():
        return f"no report.json in {rel(run)} (not a whole `signoff run`: single-bench runs)", None
    data = json.loads(report.read_text())
    changed = [path for path, digest in data.get("inputs", {}).items()
               if not (ROOT / path).is_file() or hashlib.sha256((ROOT / path).read_bytes()).hexdigest() != digest]
    words = f"verdict SIGNOFF {data.get('verdict', '?')}, {len(data.get('inputs', {}))} input files"
    words += f", of which {len(changed)} differ from this tree ({', '.join(changed[:6])}{' ...' * (len(changed) > 6)})" if changed \
        else ", each the same as in this tree"
    return words, data


def rel(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def git_head():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "layout", "meas", "model", "signoff"],
                               cwd=ROOT, capture_output=True, text=True).stdout.split("\n")
        dirty = [line[3:] for line in dirty if line.strip()]
        return f"commit {head}" + (f", with uncommitted changes in {', '.join(dirty)}" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"


# ---- the tables ----

def fmt(value):
    if value is None:
        return MISSING
    if value == 0:
        return "0"
    return f"{value:.4g}"


def corner_of(where):
    return re.split(r"[ ,]", where)[0]


def electrical(rows, values, table, pending, config_name, source_words):
    """The electrical table of one run: parameter, limits, least, tt, greatest, status."""
    lines = [
        "| parameter | unit | min limit | min value | typical (tt) | max limit | max value | status | run |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        name = row["name"]
        figure = row.get("figure", "")
        bench = figure.rpartition(".")[0]
        found = values.get(name, [])
        about = (row.get("about") or name).replace("|", r"\|")
        words = f"**{name}**" + " (stretch)" * bool(row.get("stretch")) + f": {about}"
        if row.get("samples"):
            words += f" ({row['samples']} mismatch samples, {row.get('statistic', 'worst')})"
        if row.get("at"):
            words += " (at " + ", ".join(f"{k} = {v}" for k, v in row["at"].items()) + ")"
        lo, hi = row.get("min"), row.get("max")
        if found:
            least = min(found, key=lambda pair: pair[0])
            most = max(found, key=lambda pair: pair[0])
            typical = [value for value, where in found if corner_of(where) == "tt"]
            typ = (fmt(typical[0]) if len(set(typical)) == 1 else f"{fmt(min(typical))} .. {fmt(max(typical))}") if typical else "not run at tt"
            least_text, most_text = f"{fmt(least[0])} ({least[1]})", f"{fmt(most[0])} ({most[1]})"
        else:
            missing.add(f"{config_name}: row {name} has no value in values.csv")
            least_text = most_text = typ = MISSING
        status = table.get(name, {}).get("status") or missing.add(f"{config_name}: row {name} has no status in table.md")
        key = next((key for key in pending if key in (f"{config_name}:spec:{name}", f"{config_name}:spec:{name}/schematic")), None)
        if key:
            status += " (on signoff/pending)"
        run = f"spec/{bench}/" if bench else ""
        lines.append(f"| {words} | {row.get('unit', '')} | {fmt(lo) if lo is not None else ''} | {least_text} | {typ} | "
                     f"{fmt(hi) if hi is not None else ''} | {most_text} | {status} | {run} |")
    return "\n".join(lines) + "\n\n" + source_words + "\n"


# ---- the plots ----

def figure(width=6.4, height=3.4):
    fig, axes = plt.subplots(1, 2, figsize=(width, height), dpi=100)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png")
    # a 256-colour palette keeps each plot to a few tens of kB
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)
    plt.close(fig)
    return path


def edges(t, clock, rising=True):
    half = 0.5 * (np.max(clock) + np.min(clock))
    above = clock > half
    change = np.nonzero(above[1:] != above[:-1])[0]
    return [t[i] + (half - clock[i]) * (t[i + 1] - t[i]) / (clock[i + 1] - clock[i]) for i in change if above[i + 1] == rising]


def long_phases(t, clock):
    """(rise, fall) of each clock phase longer than 150 ns: the settle steps' 200 ns amplify phases."""
    ups, downs = edges(t, clock, True), edges(t, clock, False)
    pairs = [(up, min([d for d in downs if d > up], default=t[-1])) for up in ups]
    return [(up, down) for up, down in pairs if down - up > 150e-9]


def draw_steps(ax, err, raw, colour, label, style):
    plot = next((p for p in read_raw(raw) if "v(phi2)" in p), None)
    if plot is None:
        return False
    t, vod = np.real(plot["time"]), np.real(plot["v(voutp)"] - plot["v(voutn)"])
    for n, (edge, fall) in enumerate(long_phases(t, np.real(plot["v(phi2)"]))[:2]):
        final = np.interp(fall - 1e-9, t, vod)
        span = (t >= edge - 2e-9) & (t <= edge + 60e-9)
        ax.plot((t[span] - edge) * 1e9, vod[span], color=colour, linewidth=1, linestyle=style, label=label if n == 0 else None)
        err.semilogy((t[span] - edge) * 1e9, np.maximum(np.abs(vod[span] - final) * 1e3, 1e-3), color=colour,
                     linewidth=0.8, linestyle=style)
    return True


def plot_settling(run, doc):
    """Both 1 V steps at each corner: the model bench's transistor run with the model overlaid, else the settle bench's run."""
    fig, (ax, err) = figure()
    drawn, models = [], []
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        if (folder / "model_tr.raw").exists():
            drawn += [corner] * draw_steps(ax, err, folder / "model_tr.raw", COLOURS[corner], corner, "-")
            if (folder / "model.raw").exists() and draw_steps(ax, err, folder / "model.raw", COLOURS[corner], None, ":"):
                models.append(corner)
            else:
                missing.add(f"settling plot: {rel(folder / 'model.raw')} (the model's waveform)")
            continue
        raw = run / "spec" / "settle" / corner / "settle.raw"
        if raw.exists() and draw_steps(ax, err, raw, COLOURS[corner], corner, "-"):
            drawn.append(corner)
            missing.add(f"settling plot: no model bench run at {corner} (spec/model/{corner}/): transistors only")
        else:
            missing.add(f"settling plot: neither spec/model/{corner}/model_tr.raw nor spec/settle/{corner}/settle.raw")
    if not drawn:
        plt.close(fig)
        return None
    ax.set_xlabel("time from the phi2 edge (ns)")
    ax.set_ylabel("voutp - voutn (V)")
    ax.set_title("1 V steps: transistors" + (", model dotted" if models else ""), fontsize=8)
    ax.legend(fontsize=6)
    err.axhline(1.0, color="black", linestyle="--", linewidth=0.8)
    err.axvline(40.0, color="black", linestyle="--", linewidth=0.8)
    err.set_xlabel("time from the phi2 edge (ns)")
    err.set_ylabel("|error to the final value| (mV)")
    err.set_title("both steps; 1 mV and 40 ns dashed", fontsize=8)
    err.set_ylim(1e-2, 2e3)
    for a in (ax, err):
        a.grid(True, linewidth=0.3)
    return save(fig, doc / "datasheet_settling.png")


def plot_model_load(run, doc, load="2.5e-12"):
    """The model over the transistors at the corner where it is worst at a same-size next stage's load."""
    runs = []
    for corner in CORNERS:
        folder = run / "spec" / "model" / f"{corner}_cload_{load}"
        found = printed(folder, "settle_err_pct")
        if len(found) == 1 and (folder / "model_tr.raw").exists() and (folder / "model.raw").exists():
            runs.append((found[0], corner, folder))
        else:
            missing.add(f"model plot at {load} F: {rel(folder)} (settle_err_pct, model_tr.raw and model.raw)")
    if not runs:
        return None
    worst, corner, folder = max(runs)
    fig, (ax, err) = figure()
    drawn = draw_steps(ax, err, folder / "model_tr.raw", "black", "transistors", "-")
    drawn = draw_steps(ax, err, folder / "model.raw", COLOURS[corner], "model", ":") and drawn
    if not drawn:
        plt.close(fig)
        missing.add(f"model plot at {load} F: no amplify phases in {rel(folder)}")
        return None
    pf = float(load) * 1e12
    ax.set_xlabel("time from the phi2 edge (ns)")
    ax.set_ylabel("voutp - voutn (V)")
    ax.set_title(f"model against the transistors on the extracted core,\n{pf:g} pF, {corner} (worst: {worst:.1f} %)", fontsize=8)
    ax.legend(fontsize=6)
    err.axhline(1.0, color="black", linestyle="--", linewidth=0.8)
    err.set_xlabel("time from the phi2 edge (ns)")
    err.set_ylabel("|error to the final value| (mV)")
    err.set_title("both steps; 1 mV dashed", fontsize=8)
    err.set_ylim(1e-2, 2e3)
    for a in (ax, err):
        a.grid(True, linewidth=0.3)
    return save(fig, doc / "datasheet_model_2p5pf.png")


def plot_loop(run, doc):
    fig, (mag, ph) = figure()
    drawn = []
    for corner in CORNERS:
        raw = run / "spec" / "loop" / corner / "loop.raw"
        if not raw.exists():
            continue
        plot = next((p for p in read_raw(raw) if "tddb" in p and "tdph" in p), None)
        if plot is None:
            continue
        f = np.real(plot["frequency"])
        mag.semilogx(f, np.real(plot["tddb"]), color=COLOURS[corner], linewidth=1, label=corner)
        ph.semilogx(f, np.real(plot["tdph"]), color=COLOURS[corner], linewidth=1)
        drawn.append(corner)
    if not drawn:
        plt.close(fig)
        missing.add("loop gain plot: no spec/loop/CORNER/loop.raw with the vectors tddb and tdph (the loop bench prints figures only)")
        return None
    mag.axhline(0, color="black", linestyle=":", linewidth=1)
    mag.set_ylabel("differential loop gain (dB)")
    ph.set_ylabel("phase (deg)")
    mag.set_title("return ratio T, switches held in p2 (Tian)", fontsize=8)
    ph.set_title("phase margin = 180 + phase where |T| = 0 dB", fontsize=8)
    for a in (mag, ph):
        a.set_xlabel("frequency (Hz)")
        a.grid(True, linewidth=0.3)
    mag.legend(fontsize=6)
    return save(fig, doc / "datasheet_loop.png")


def plot_noise(run, doc):
    fig, ax = plt.subplots(figsize=(4.8, 3.4), dpi=100)
    drawn = []
    for corner in CORNERS:
        raw = run / "spec" / "noise" / corner / "noise.raw"
        if not raw.exists():
            continue
        plot = next((p for p in read_raw(raw) if any(k.endswith("onoise_spectrum") for k in p)), None)
        if plot is None:
            continue
        key = next(k for k in plot if k.endswith("onoise_spectrum"))
        ax.loglog(np.real(plot["frequency"]), np.real(plot[key]) * 1e9, color=COLOURS[corner], linewidth=1, label=corner)
        drawn.append(corner)
    if not drawn:
        plt.close(fig)
        missing.add("noise density plot: no spec/noise/CORNER/noise.raw with onoise_spectrum")
        return None
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise density (nV/rtHz)")
    ax.set_title("differential output, amplify phase held (.noise)", fontsize=8)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=6)
    return save(fig, doc / "datasheet_noise.png")


def sample_of(where):
    match = re.search(r"sample (\d+)", where)
    return int(match[1]) if match else None


def plot_mismatch(run, values, doc):
    fig, (off, ps) = figure()
    drawn = 0
    for corner in CORNERS:
        folders = sorted((run / "spec" / "offset").glob(f"{corner}_sample_*")) if (run / "spec" / "offset").exists() else []
        points = []
        for folder in folders:
            found = printed(folder, "vos_mv")
            if len(found) == 1:
                points.append((int(folder.name.rpartition("_")[2]), found[0]))
        if points:
            points.sort()
            off.plot(*zip(*points), "o", color=COLOURS[corner], markersize=3, label=corner)
            drawn += 1
        psrr = sorted((sample_of(where), value) for value, where in values.get("psrr", []) if corner_of(where) == corner and sample_of(where))
        if psrr:
            ps.plot(*zip(*psrr), "o", color=COLOURS[corner], markersize=3, label=corner)
            drawn += 1
    if not drawn:
        plt.close(fig)
        missing.add("mismatch plot: no offset sample runs and no psrr samples")
        return None
    if not off.lines:
        missing.add("mismatch plot: no offset sample (spec/offset/CORNER_sample_N/)")
    if not ps.lines:
        missing.add("mismatch plot: no psrr sample in values.csv")
    ps.axhline(40, color="black", linestyle=":", linewidth=1)
    off.set_ylabel("vos_mv, input-referred (mV)")
    ps.set_ylabel("psrr_db at 1 MHz (dB)")
    off.set_title("offset, each sample", fontsize=8)
    ps.set_title("PSRR, each sample; 40 dB dotted", fontsize=8)
    for a in (off, ps):
        a.set_xlabel("mismatch sample")
        a.grid(True, linewidth=0.3)
        if a.lines:
            a.legend(fontsize=6)
    return save(fig, doc / "datasheet_mismatch.png")


# ---- the document ----

def pins():
    text = (ROOT / "spice" / "gainstage.spice").read_text()
    match = re.search(r"(?im)^\.subckt\s+gainstage\s+([^\n]*)", text)
    if not match:
        sys.exit("datasheet.py: spice/gainstage.spice has no .subckt gainstage")
    lines = ["| pin | description | type | direction | Vmin (V) | Vmax (V) |", "|---|---|---|---|---|---|"]
    for port in match[1].split():
        if port not in PINS:
            missing.add(f"pin {port}: a port of spice/gainstage.spice that datasheet.py's pin table lacks")
        words = PINS.get(port, (MISSING,) * 5)
        lines.append(f"| {port} | " + " | ".join(words) + " |")
    return "\n".join(lines)


def conditions(corners):
    def span(values):
        values = [float(v) for v in values]
        return min(values), max(values)

    tt = next((c for c in corners if c["name"] == "tt"), None)
    rows = [("vdd", "V", span(c["vdd"] for c in corners), tt and tt["vdd"]),
            ("temperature", "C", span(c["temp"] for c in corners), tt and tt["temp"])]
    for name, unit, scale in (("cload", "pF", 1e12), ("vcm", "V", 1), ("fclk", "MHz", 1e-6)):
        found = [c.get("params", {}).get(name) for c in corners]
        if None in found:
            rows.append((name, unit, (None, None), None))
            missing.add(f"condition {name}: not set at every corner")
        else:
            rows.append((name, unit, span(v * scale for v in found), tt and tt["params"][name] * scale))
    lines = ["| condition | unit | min | typ | max |", "|---|---|---|---|---|"]
    for name, unit, (lo, hi), typ in rows:
        lines.append(f"| {name} | {unit} | {fmt(lo)} | {fmt(typ)} | {fmt(hi)} |")
    lines.append("| iref (bias current into the pin, from the benches) | uA | 20 | 20 | 20 |")
    lines.append("| process corners | | " + ", ".join(
        f"{c['name']} ({c['process']}, {c['vdd']} V, {c['temp']} C" + (f", R and C {c['res']}" if c.get("res") else "") + ")"
        for c in corners) + " | | |")
    return "\n".join(lines)


def sweep_limit():
    path = ROOT / "doc" / "sweep-load.md"
    if not path.exists():
        return missing.add("load limit: no doc/sweep-load.md (make sweep-load)"), ""
    text = path.read_text()
    limit = re.search(r"(?m)^Largest load that keeps 40 ns at every corner: (.*)$", text)
    made = re.search(r"(?ms)^(?:at|started at) (commit .*?)\. Netlist", text)
    if not limit:
        return missing.add("load limit: doc/sweep-load.md states no largest load"), ""
    return limit[1].rstrip("."), " ".join(made[1].split()) if made else "an unnamed commit"


def netlist_words(run):
    """Which cells the run simulated extracted and which from their schematics (its netlists/ folder)."""
    names = sorted(path.name for path in (run / "netlists").glob("*.spice"))
    if not names:
        return missing.add(f"netlists of {rel(run)}: no netlists/ folder") + " netlist"
    extracted = [name[:-6] for name in names if not name.endswith(".schematic.spice")]
    schematic = [name[:-16] for name in names if name.endswith(".schematic.spice")]
    words = []
    if extracted:
        words.append(f"{', '.join(extracted)} extracted from their layouts (capacitance)")
    if schematic:
        words.append(f"{', '.join(schematic)} from their schematics with estimated wire loads")
    return "Netlist (the run's netlists/ folder): " + "; ".join(words) + "."


def other_run(beside, name):
    folder = beside / name
    return folder if (folder / "spec" / "values.csv").exists() else None


def model_table(run):
    names = ("settle_pos_ns", "settle_neg_ns", "model_settle_pos_ns", "model_settle_neg_ns", "settle_err_pct", "z_over_p2")
    lines = ["| corner | transistors +1 V | transistors -1 V | model +1 V | model -1 V | settle_err_pct | z/p2 | run |",
             "|---" * 8 + "|"]
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        cells = []
        for name in names:
            found = printed(folder, name) if folder.exists() else []
            cells.append(fmt(found[0]) if len(found) == 1 else missing.add(f"model table: {name} at {corner} ({rel(folder)}/command.log)"))
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | spec/model/{corner}/ |")
    return "\n".join(lines)


def settle_table(run):
    """Each settle run's two steps: settling time, overshoot and the largest excursion after the first entry into the band."""
    names = ("settle_ns", "overshoot_mv", "excursion_mv")
    lines = ["| run | settle_ns +1 V | settle_ns -1 V | overshoot_mv +1 V | overshoot_mv -1 V | excursion_mv +1 V | excursion_mv -1 V |",
             "|---" * 7 + "|"]
    base = run / "spec" / "settle"
    folders = sorted(base.iterdir()) if base.exists() else []
    if not folders:
        missing.add(f"settle table: no runs in {rel(base)}")
    for folder in folders:
        cells = []
        for name in names:
            found = printed(folder, name)
            if len(found) == 2:
                cells += [fmt(found[0]), fmt(found[1])]
            else:
                cells += [missing.add(f"settle table: {name} at {folder.name} ({rel(folder)}/post.log)")] * 2
        lines.append(f"| {folder.name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def layout_rows(beside):
    """Area, DRC, LVS and the block's own rows, from the report.json of each drawn cell's configuration."""
    lines = ["| cell | area (um^2) | DRC | LVS | its own rows (extracted cell alone) | run |", "|---|---|---|---|---|---|"]
    for cell in DRAWN:
        report = beside / cell / "report.json"
        if not report.exists():
            missing.add(f"layout rows of {cell}: no {rel(report)} (signoff run signoff/{cell}.toml)")
            lines.append(f"| {cell} | {MISSING} | {MISSING} | {MISSING} | {MISSING} | |")
            continue
        data = json.loads(report.read_text())
        checks = data.get("checks", {})

        def said(check):
            found = checks.get(check)
            if not found:
                return missing.add(f"{cell}: no {check} check in its report.json")
            return f"{found['status']}: " + "; ".join(item.get("text", "") for item in found.get("items", []))

        rows = "; ".join(f"{item['name']} {item['status']}: {item.get('text', '')}" for item in checks.get("spec", {}).get("items", [])
                         if item["name"] != "corners") or missing.add(f"{cell}: no spec items in its report.json")
        area = data.get("figures", {}).get(f"{cell}.area_um2")
        lines.append(f"| {cell} | {fmt(area) if area is not None else missing.add(f'{cell}: no area figure')} | {said('drc')} | "
                     f"{said('lvs')} | {rows} | {rel(report.parent)}/ (SIGNOFF {data.get('verdict')}) |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", default="build/signoff/gainstage", help="the folder of the whole run")
    parser.add_argument("--beside", default="build/signoff", help="the folder of the other configurations' runs")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args()
    run, doc, beside = ROOT / args.run, ROOT / args.doc, ROOT / args.beside
    rows, corners, benches = load_rows()
    values = read_values(run)
    if values is None:
        sys.exit(f"datasheet.py: no {rel(run)}/spec/values.csv; run `signoff run {CONFIG}` first")
    table = read_table(run, rows)
    pending = read_pending()
    doc.mkdir(exist_ok=True)
    words, report = run_revision(run)
    made = datetime.datetime.fromtimestamp((run / "spec" / "values.csv").stat().st_mtime, datetime.timezone.utc)

    plots = {
        "settling": plot_settling(run, doc),
        "model_2p5pf": plot_model_load(run, doc),
        "loop": plot_loop(run, doc),
        "noise": plot_noise(run, doc),
        "mismatch": plot_mismatch(run, values, doc),
    }
    load_limit, load_made = sweep_limit()
    kit = tomllib.loads((ROOT / "signoff" / "gainstage.limits.toml").read_text()).get("kit", MISSING)
    vdds = sorted({c["vdd"] for c in corners})
    temps = sorted({c["temp"] for c in corners})

    ext_rows = [row for row in rows if row.get("figure", "").rpartition(".")[0] != "model"]
    model_rows = [row for row in rows if row.get("figure", "").rpartition(".")[0] == "model"]
    d = []
    d.append(f"<!-- Generated by scripts/datasheet.py (make datasheet) from {rel(run)}; do not edit: rerun make datasheet. -->")
    d.append("# mikffgainstage datasheet")
    d.append("")
    d.append(f"Generated by `scripts/datasheet.py` (`make datasheet`) from the sign-off run of `{CONFIG}` in "
             f"`{rel(run)}/` (spec/values.csv written {made:%Y-%m-%d %H:%M} UTC; {words}), read at {git_head()}. "
             "Every figure is signoff's; a figure that was not found reads missing.")
    d.append("")
    d.append("## The IP")
    d.append("")
    d.append(f"A fully differential switched-capacitor gain-of-two stage on {kit} (sky130A), built from "
             "sky130_fd_pr__nfet_01v8 and pfet_01v8 with sky130_fd_pr__cap_mim_m3_1 sampling and feedback capacitors "
             "(Cs = Cf = 1.25 pF per side). Its OTA uses no-capacitor feedforward (NCFF) compensation: a two-stage "
             "high-gain path and a single-stage feedforward pair summed at the outputs, with no Miller capacitor. "
             "It samples a differential input in phi1 and drives twice that input onto the next stage's sampler in phi2, "
             f"at {fmt(max(c['params']['fclk'] for c in corners) * 1e-6)} MS/s. Full scale is +-1 V differential about "
             f"a 0.8 V output common mode. Supply {vdds[0]}-{vdds[-1]} V, temperature {temps[0]:g}-{temps[-1]:g} C "
             "(the lock's five corners). Hand-written SPICE in spice/ is the source; the OTA and the SC CMFB are drawn "
             "(layout/*.tcl, make layout).")
    d.append("")
    d.append("## Pins")
    d.append("")
    d.append("The ports of `spice/gainstage.spice`, in its order.")
    d.append("")
    d.append(pins())
    d.append("")
    d.append("## Default conditions")
    d.append("")
    d.append(f"The corners and parameters of the lock (signoff/gainstage.limits.toml); typ is the tt corner.")
    d.append("")
    d.append(conditions(corners))
    d.append("")
    d.append("## Electrical characteristics: extracted core")
    d.append("")
    d.append("Rows and limits of `signoff/gainstage.toml` (with the lock it includes), over the lock's five corners; "
             "min and max value name the corner or sample of each. Status is signoff's (spec/table.md); rows that miss "
             "are published as they are and stand on signoff/pending. Run: the run folder under "
             f"`{rel(run)}/` that made the figure.")
    d.append("")
    d.append(electrical(ext_rows, values, table, pending, "gainstage",
                        netlist_words(run) + " signoff words the status \"on the schematic\" for this configuration "
                        "because some of its cells have no layout."))
    schem = other_run(beside, "ota_schematic")
    d.append("## Electrical characteristics: schematic (the OTA's design rows)")
    d.append("")
    if schem:
        s_rows = []
        data = tomllib.loads((ROOT / "signoff" / "ota_schematic.toml").read_text())
        s_rows = data.get("spec", [])
        s_words, _ = run_revision(schem)
        d.append(f"From `{rel(schem)}/` (`signoff run signoff/ota_schematic.toml`; {s_words}).")
        d.append("")
        d.append(electrical(s_rows, read_values(schem), read_table(schem, s_rows), pending, "ota_schematic",
                            netlist_words(schem)))
    else:
        d.append(f"{missing.add('schematic table: no build/signoff/ota_schematic/spec/values.csv')}: "
                 "run `signoff run signoff/ota_schematic.toml`.")
        d.append("")
    d.append("## Electrical characteristics: model")
    d.append("")
    model_bench = any(b.get("name") == "model" for b in benches)
    if not model_bench:
        missing.add("model table: signoff/gainstage.toml has no model bench")
    d.append(electrical(model_rows, values, table, pending, "gainstage",
                        "The real-number SystemVerilog model (model/gainstage.sv) against the transistors at each corner; "
                        + netlist_words(run) if model_bench else "The model bench is not in signoff/gainstage.toml yet: no model figure."))
    if model_bench:
        d.append("The model beside the transistors at each corner, as the model bench printed them in each run's "
                 "command.log (ns; settle_err_pct is the worse relative difference):")
        d.append("")
        d.append(model_table(run))
        d.append("")
    d.append("## Settling, step by step")
    d.append("")
    d.append("Each run of the settle bench (meas/measure.tcl settle, in each run's post.log; extracted core): the "
             "settling time to 1 mV, the overshoot past the final value, and the largest turn of the output after "
             "its first entry into the 1 mV band, which must stay below 1 mV for the settling time not to jump "
             "(mV; +1 V step, then -1 V):")
    d.append("")
    d.append(settle_table(run))
    d.append("")
    d.append("## Open rows")
    d.append("")
    d.append("The rows of signoff/pending (not met, or not built), with the reasons given there:")
    d.append("")
    d += [f"- `{key}`: {reason}" for key, reason in pending.items()]
    d.append("")
    d.append("## Layout")
    d.append("")
    d.append(layout_rows(beside))
    d.append("")
    d.append("| " + " | ".join(DRAWN) + " |")
    d.append("|" + "---|" * len(DRAWN))
    d.append("| " + " | ".join(f"![{cell} layout]({cell}_layout.png)" for cell in DRAWN) + " |")
    for cell in DRAWN:
        if not (doc / f"{cell}_layout.png").exists():
            missing.add(f"layout picture {rel(doc)}/{cell}_layout.png (scripts/layout_png.py)")
    d.append("")
    d.append("Pictures made by scripts/layout_png.py from `make layout`.")
    d.append("")
    d.append("## Plots")
    d.append("")
    captions = {
        "settling": "Settling of the 0 -> +1 V and 0 -> -1 V steps at the five corners, transistors on the extracted core: "
                    + ("the model bench's transistor run (spec/model/CORNER/model_tr.raw) with the model's waveform "
                       "(model.raw) dotted." if (run / "spec" / "model").exists() else
                       "the settle bench's run (spec/settle/CORNER/settle.raw); no model bench run, so no model overlay."),
        "model_2p5pf": "The real-number model (dotted) against the transistors on the extracted core (solid), both 1 V steps, "
                       "at 2.5 pF a side (a same-size next stage) and the corner where the model is worst (row model_settle_2p5pf; "
                       "spec/model/CORNER_cload_2.5e-12/).",
        "loop": "Differential loop gain and phase, switches held in p2 (loop bench, Tian probe).",
        "noise": "Differential output noise density, amplify phase held (noise bench, .noise; an estimate).",
        "mismatch": "Offset (vos_mv as each sample's run printed it) and PSRR at 1 MHz (values.csv) over the mismatch samples.",
    }
    for key, path in plots.items():
        if path:
            d.append(f"![{key}]({path.name})")
            d.append("")
            d.append(captions[key])
        else:
            d.append(f"{key}: {MISSING} (see the list at the end).")
        d.append("")
    d.append("![settling against load](sweep-load.png)")
    d.append("")
    d.append(f"Settling against the next stage's sampling capacitance (doc/sweep-load.md, make sweep-load).")
    d.append("")
    d.append("## Application limits")
    d.append("")
    d.append("| quantity | limit | from |")
    d.append("|---|---|---|")
    d.append(f"| load per output (next stage's sampling capacitance) | {load_limit} | doc/sweep-load.md, {load_made} |")
    d.append(f"| supply | {vdds[0]}-{vdds[-1]} V | the lock's corners |")
    d.append(f"| temperature | {temps[0]:g}-{temps[-1]:g} C | the lock's corners |")
    d.append(f"| clocks | phi1, phi2 non-overlapping at {fmt(max(c['params']['fclk'] for c in corners) * 1e-6)} MHz: "
             "48 % phases with 2 % gaps, 0.5 ns edges through 50 Ohm | the benches (benches/clocked.inc) |")
    d.append("| input common mode | 0.8 V (vcm); each input within 0.55-1.05 V at full scale; simulated at 0.8 V only | "
             "the benches; S1's Ron row (ron_s1) covers 0.55-1.05 V |")
    d.append("| output common mode | vcm = 0.8 V | the lock's parameter vcm |")
    d.append("")
    d.append("## Not found")
    d.append("")
    if missing:
        d += [f"- {what}" for what in dict.fromkeys(missing)]
    else:
        d.append("Nothing: every figure and plot was found.")
    d.append("")
    (doc / "datasheet.md").write_text("\n".join(d))
    print(f"datasheet.py: {rel(doc / 'datasheet.md')} written; plots: "
          + ", ".join(rel(path) for path in plots.values() if path) + f"; {len(dict.fromkeys(missing))} items missing")
    for what in dict.fromkeys(missing):
        print(f"  missing: {what}")


if __name__ == "__main__":
    main()
