#!/usr/bin/env python3
"""sim.py - one [[bench]] of signoff/gainstage.toml in plain ngspice, at any condition of the
specification's ranges (process tt ss ff sf fs, 0-110 C, 1.62-1.98 V, R and MIM C low, nom or
high), including crossings that the lock's five corners do not hold. A bench that only
one other configuration in signoff/ holds (a drawn block's own) runs with that one's cells
and rows; --config names the configuration outright.

    python3 scripts/sim.py [--bench stage] [--corner tt] [--temp 27] [--vdd 1.8] [--rc nom]
                           [--extracted 0|1] [--config signoff/NAME.toml]

The deck is assembled as signoff assembles it for `signoff sim`: the kit's section of
sky130.lib.spice for the process, with the R and C corner swapped in; .option seed=1, .temp,
.param vdd and the corner's parameters; the cells of [library] in cells.spice; then the
deck with its title, comments and the kit's model lines taken out, its own .include lines
read in (relative to the including file where that file exists, else to the project root)
and its own copies of the cells dropped. ngspice runs single-threaded (.spiceinit in the
run folder) in build/sim/BENCH_CORNER_TEMP_VDD_RC/ (with _ext after it for --extracted 1).
The bench's post script, if any, runs after it from the project root with SIGNOFF_DIR,
SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_CORNER, SIGNOFF_PROCESS and the corner's parameters set;
a command bench gets SIGNOFF_HEADER and SIGNOFF_NETLIST as well. Every line
"name = number" that the deck or its post script prints is a figure; each is printed
beside the limits of the [[spec]] rows that judge it at this condition (MISS where it is
beyond one).

Every figure comes from the schematic netlists (spice/CELL.spice) unless --extracted 1, which
takes build/extracted/CELL.spice (written by `signoff extract`) for the drawn cells.

Exit status 1 on a refused value, an ngspice error (an error line in its log, a non-zero
exit, no analysis, an analysis at another temperature, a failed measure that a figure rests
on), a failed post script, or a bench that printed no figure or a figure that is not a
number. This is not a sign-off: `signoff` runs the lock's corners.

Used as a module by scripts/corners_extra.py (Config, condition, run, rows_of).
"""

import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gainstage.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# each process's own passives: the default of --rc
OWN_RC = {"tt": "nom", "ss": "high", "ff": "low", "sf": "nom", "fs": "nom"}
RC_CORNERS = ("low", "nom", "high")
# the specification's ranges (specification.md; the lock's corners sit at their ends)
VDD_RANGE = (1.62, 1.98)
TEMP_RANGE = (0.0, 110.0)
# the drawn cells: --extracted 1 simulates build/extracted/CELL.spice for these
DRAWN = ("ncff_ota", "sc_cmfb")
EXTRACTED_DIR = "build/extracted"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
KIT_MODELS = re.compile(r"/libs\.tech/|/sky130_fd_pr/|sky130\.lib\.spice$")
# the log lines that make a run worthless (as the sign-off tool reads an ngspice log)
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                   r"^Too (few|many) parameters for subcircuit")
# ngspice only warns of these, and goes on with a false 'if', the last element, or no initial condition
WARNING = re.compile(r"(?m)^Warning(?: from checkvalid: (.*)|: ((?:upper|lower) limit .*)| : (IC on non-existent node .*))")
# errors that only follow from a failed measure (its name then holds nothing)
FOLLOW_ON = re.compile(r"RHS .* invalid|no such variable|is not available|Can't evaluate|Undefined parameter")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
VALUE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class Refused(Exception):
    """A value on the command line or in the configuration that this script will not run."""


class Failed(Exception):
    """A run that gave no figures: the reason is the message."""


def show(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def spice_number(text):
    """A SPICE number (1e-12, 2p, 10meg) as a float, or None."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpfa])?[a-z]*", str(text).strip().lower())
    return float(match[1]) * SCALES.get(match[2] or "", 1) if match else None


def as_number(text, what):
    if not re.fullmatch(NUMBER, text.strip()):
        raise Refused(f"{what}='{text}' is not a number")
    return float(text)


# ---------------------------------------------------------------- configuration

class Config:
    """signoff/gainstage.toml with the files it includes: benches, rows, the lock's corners, cells."""

    def __init__(self, path=CONFIG):
        self.path = ROOT / path
        self.data = self._read(self.path, ())
        self.benches = {}
        for entry in self.data.get("bench", []):
            self.benches[str(entry.get("name"))] = entry
        self.rows = list(self.data.get("spec", []))
        self.corners = list(self.data.get("corner", []))
        library = self.data.get("library", {})
        self.cells = [str(cell) for cell in library.get("cells", [])]
        if not self.cells:
            raise Refused(f"{show(self.path)} lists no [library] cells")
        self.schematic = library.get("schematic")
        self.cell_entries = {str(entry.get("name")): entry for entry in self.data.get("cell", [])}
        self.spice = self.data.get("spice", {})

    def _read(self, path, parents):
        if path.resolve() in parents:
            raise Refused(f"{show(path)} includes itself")
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise Refused(f"can't read {show(path)}: {error}") from None
        included = data.pop("include", [])
        merged = {}
        for other in [included] if isinstance(included, str) else included:
            self._merge(merged, self._read(ROOT / other, (*parents, path.resolve())))
        return self._merge(merged, data)

    @staticmethod
    def _merge(into, other):
        """Tables add up, arrays of tables are joined (the included file's first)."""
        for key, value in other.items():
            if key not in into:
                into[key] = value
            elif isinstance(value, dict) and isinstance(into[key], dict):
                Config._merge(into[key], value)
            elif isinstance(value, list) and isinstance(into[key], list):
                into[key] = into[key] + value
            else:
                into[key] = value
        return into

    def cell_files(self, cell):
        """The schematic netlist files of a cell, as the configuration names them."""
        patterns = self.cell_entries.get(cell, {}).get("schematic") or self.schematic
        patterns = patterns if isinstance(patterns, list) else [patterns] if patterns else []
        if not patterns:
            raise Failed(f"{show(self.path)} names no schematic for the cell {cell}")
        return [ROOT / os.path.expandvars(str(pattern).replace("{cell}", cell)) for pattern in patterns]

    def lock_corner(self, cond):
        """The lock's corner that is exactly this condition, or None."""
        for entry in self.corners:
            rc = {"typ": "nom", None: "nom"}.get(entry.get("res"), entry.get("res"))
            if (entry.get("process") == cond.process and math.isclose(float(entry["vdd"]), cond.vdd)
                    and math.isclose(float(entry["temp"]), cond.temp, abs_tol=1e-9) and rc == cond.rc):
                return entry
        return None

    def params(self, cond):
        """The corner's parameters (cload, vcm, fclk): the lock corner's own where the condition
        is one, else those of the lock's typical corner."""
        entry = self.lock_corner(cond) or next((c for c in self.corners if c.get("process") == "tt"), None)
        if entry is None:
            raise Failed(f"{show(self.path)} has no typical corner to take the parameters from")
        return dict(entry.get("params", {}))


def find_bench(name, config=""):
    """The configuration that holds the [[bench]] NAME: the one named, else
    signoff/gainstage.toml, else the one other configuration in signoff/ that holds it (a
    drawn block's own, e.g. signoff/sc_cmfb.toml). Refused, listing the benches there are,
    when none holds it or several others do."""
    if config:
        if not (ROOT / config).is_file():
            raise Refused(f"CONFIG='{config}' is no file of the project")
        named = Config(config)
        if name not in named.benches:
            raise Refused(f"BENCH='{name}' is no [[bench]] of {config}: use one of {' '.join(named.benches)}")
        return named
    first = Config()
    if name in first.benches:
        return first
    known, unread, holders = [f"{show(first.path)}: {' '.join(first.benches)}"], [], []
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        if path == first.path or path.name.endswith(".limits.toml"):
            continue
        try:
            other = Config(path.relative_to(ROOT))
        except (Refused, Failed) as error:
            unread.append(str(error))
            continue
        if name in other.benches:
            holders.append(other)
        known.append(f"{show(other.path)}: {' '.join(other.benches) or 'none'}")
    if len(holders) == 1:
        return holders[0]
    if holders:
        raise Refused(f"BENCH='{name}' is a [[bench]] of {' and '.join(show(c.path) for c in holders)}: "
                      f"name one with CONFIG=")
    raise Refused(f"BENCH='{name}' is no [[bench]] of the configurations in signoff/ ({'; '.join(known)})"
                  + (f"; not read: {'; '.join(unread)}" if unread else ""))


# ---------------------------------------------------------------- condition

@dataclasses.dataclass(frozen=True)
class Condition:
    process: str
    temp: float
    vdd: float
    rc: str

    @property
    def tag(self):
        return f"{self.process}_{self.temp:g}_{self.vdd:g}_{self.rc}"

    def __str__(self):
        return f"{self.process}, {self.temp:g} C, {self.vdd:g} V, R and C {self.rc}"


def condition(corner="tt", temp="27", vdd="1.8", rc=""):
    """Check the values of the command line; Refused with a message on any that is not known."""
    if corner not in PROCESSES:
        raise Refused(f"CORNER='{corner}' is not a known corner: use one of {' '.join(PROCESSES)}")
    rc = rc or OWN_RC[corner]
    if rc not in RC_CORNERS:
        raise Refused(f"RC='{rc}' is not a passive corner: use low, nom or high (R and MIM C move together)")
    t = as_number(temp, "TEMP")
    v = as_number(vdd, "VDD")
    if not TEMP_RANGE[0] <= t <= TEMP_RANGE[1]:
        raise Refused(f"TEMP={temp} is outside the specification's range, {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    if not VDD_RANGE[0] <= v <= VDD_RANGE[1]:
        raise Refused(f"VDD={vdd} is outside the specification's range, {VDD_RANGE[0]:g} to {VDD_RANGE[1]:g} V")
    return Condition(corner, t, v, rc)


# ---------------------------------------------------------------- rows and limits

@dataclasses.dataclass
class Verdict:
    row: dict
    applies: bool
    why: str = ""  # why it does not judge this run, or what it judges beyond it

    @property
    def name(self):
        return str(self.row.get("name"))


def rows_of(config, bench, figure, cond):
    """Each [[spec]] row on BENCH.FIGURE, with whether it judges a run at this condition."""
    found = []
    lock = config.lock_corner(cond)
    params = config.params(cond)
    for row in config.rows:
        if str(row.get("figure", "")).lower() != f"{bench}.{figure}".lower():
            continue
        corners = row.get("corners")
        if corners is not None and (lock is None or lock.get("name") not in corners):
            found.append(Verdict(row, False, f"judged only at the lock corners {', '.join(corners)}"))
            continue
        at = row.get("at", {})
        off = []
        for key, wanted in at.items():
            have = {"temp": cond.temp, "vdd": cond.vdd}.get(key, spice_number(params.get(key, "")))
            values = [spice_number(one) for one in (wanted if isinstance(wanted, list) else [wanted])]
            if have is None or not any(one is not None and math.isclose(one, have, rel_tol=1e-9) for one in values):
                off.append(f"{key}={wanted}")
        if off:
            found.append(Verdict(row, False, f"judged at {', '.join(off)}, not at this run's value"))
            continue
        why = ""
        if row.get("samples"):
            what = row.get("statistic", "every sample")
            why = f"judges {what} of {row['samples']} mismatch samples; this run is the nominal device"
        found.append(Verdict(row, True, why))
    return found


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        text = f"{lo:g} to {hi:g}{unit}"
    elif hi is not None:
        text = f"max {hi:g}{unit}"
    elif lo is not None:
        text = f"min {lo:g}{unit}"
    else:
        text = "no limit"
    return ("stretch " if row.get("stretch") else "") + text


def beyond(row, value):
    """True when the value misses the row's limit (a value that is not a number always does)."""
    if value is None or math.isnan(value):
        return True
    lo, hi = row.get("min"), row.get("max")
    return (lo is not None and value < lo) or (hi is not None and value > hi)


def judgeable(verdict):
    """A row whose figure is a statistic over mismatch samples can't be judged on one run."""
    return verdict.applies and not verdict.row.get("statistic")


def margin(rows, value):
    """The smallest distance to a limit of the given rows, in the figure's unit (negative: missed)."""
    best = math.inf
    for row in rows:
        if row.get("min") is not None:
            best = min(best, value - row["min"])
        if row.get("max") is not None:
            best = min(best, row["max"] - value)
    return best


# ---------------------------------------------------------------- deck assembly

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failed("PDK_ROOT is not set (the folder that holds sky130A)")
    lib = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not lib.is_file():
        raise Failed(f"no SKY130 model library at $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice")
    return lib


def _section(path, name):
    """The cards of a section of the kit's model library, whole paths, called sections written out."""
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise Failed(f"section {name} not found in {path.name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(cond):
    """The kit's section for the process, with the passive corner swapped in (the kit pairs its
    low and high passives with no process corner of its own)."""
    lib = kit_root()
    text = "\n".join(_section(lib, cond.process))
    if cond.rc != "nom":
        if "res_nom" not in text:
            raise Failed(f"section {cond.process} of sky130.lib.spice names no passive corner to replace")
        text = text.replace("res_nom", f"res_{cond.rc}").replace("cap_nom", f"cap_{cond.rc}")
        text = text.replace("res_typical__cap_typical", f"res_{cond.rc}__cap_{cond.rc}")
    lines = text.split("\n")
    for line in lines:
        if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
            raise Failed(f"kit file missing: {line.split(None, 1)[1]}")
    return lines


def deck_lines(path, parents=()):
    """The deck with the project's files read in, less its title, comments, .end and any line
    that loads the kit's models."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text(errors="replace"))
    lines = [line.strip() for line in text.split("\n")]
    if not parents and lines and not lines[0].startswith("."):
        lines = lines[1:]
    text = "\n".join(re.sub(r"\s+(\$\s|;).*", "", line) for line in lines if line and line[0] != "*")
    for line in text.replace("\n+", " ").split("\n"):
        match = re.match(r"""\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            if line.lower() not in ("", ".end"):
                yield line
            continue
        name = os.path.expandvars(match[2])
        if KIT_MODELS.search(name):
            continue
        if match[1].lower() == "lib":
            raise Failed(f"{show(path)}: '{line}': a deck has no .lib of its own")
        beside = path.parent / name
        other = (beside if beside.exists() else ROOT / name).resolve()
        if not other.is_file():
            raise Failed(f"{show(path)}: '{line}': no such file (looked beside {show(path)} and in the project root)")
        if other not in (*parents, path.resolve()):
            yield from deck_lines(other, (*parents, path.resolve()))


def without_cells(lines, cells):
    """The deck less its own definitions of the library's cells, so that the cells' files serve."""
    own, inside, kept = {cell.lower() for cell in cells}, [""], []
    for line in lines:
        words = re.split(r"(?i)\s+(?:params:|\S+\s*=)", line)[0].split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1:
            inside.append(words[1].lower())
        if not any(name in own for name in inside):
            kept.append(line)
        if first == ".ends" and len(inside) > 1:
            inside.pop()
    return kept


def flat_nodes(deck, flat):
    """The node xdut.x1.n of a schematic is xdut.x1_n once its cell is extracted flat (as the
    sign-off tool renames it), so one deck serves both."""
    for cell in flat:
        for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}(?!\S)", deck):
            deck = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                          lambda m: m[1] + m[2].replace(".", "_"), deck)
    return deck


def cells_text(config, extracted):
    """cells.spice: every cell of [library], the drawn ones from build/extracted/ with
    extracted = True (those first: ngspice keeps a subcircuit's first definition)."""
    parts, files = ["* The cells of the bench (written by scripts/sim.py)"], []
    drawn = [cell for cell in DRAWN if cell in config.cells]
    if extracted:
        if not drawn:
            raise Failed(f"EXTRACTED=1: none of {', '.join(DRAWN)} is a cell of [library] in {show(config.path)}")
        for cell in drawn:
            path = ROOT / EXTRACTED_DIR / f"{cell}.spice"
            if not path.is_file():
                raise Failed(f"EXTRACTED=1: {show(path)} is missing; run `signoff extract {CONFIG} {cell}` first")
            if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", path.read_text(errors="replace")):
                raise Failed(f"EXTRACTED=1: {show(path)} defines no .subckt {cell}")
            files.append(path)
    for cell in config.cells:
        if extracted and cell in DRAWN:
            continue
        for path in config.cell_files(cell):
            if not path.is_file():
                raise Failed(f"the schematic of {cell}, {show(path)}, is missing")
            if path not in files:
                files.append(path)
    for path in files:
        parts += [f"* {show(path)}", path.read_text(errors="replace")]
    return "\n".join(parts) + "\n", files


# ---------------------------------------------------------------- running

@dataclasses.dataclass
class Result:
    bench: str
    cond: Condition
    folder: Path
    extracted: bool = False
    figures: list = dataclasses.field(default_factory=list)  # (name, printed text, float or nan)
    reason: str = ""  # empty when the run gave figures
    notes: list = dataclasses.field(default_factory=list)
    seconds: float = 0.0
    lock: str = ""  # the lock corner's name when the condition is one

    @property
    def ok(self):
        return not self.reason and bool(self.figures) and not self.bad_figures()

    def bad_figures(self):
        return [name for name, _, value in self.figures if math.isnan(value)]


def log_errors(text):
    failed = {f"undefined parameter [{name}]" for name in failed_measures(text)}
    text = re.sub(r"(?m)^(Error on line.*)\n(.*)\n(.*)", lambda m: f"Error: {m[3].strip()}: {m[2].strip()}", text)
    found = [line.strip()[:200] for line in text.split("\n")
             if ERROR.search(line) and not FAILED_MEASURE.match(line) and line.strip().lower() not in failed]
    return found + ["".join(parts) for parts in WARNING.findall(text)]


def failed_measures(text):
    names = [(m[1] or m[2]).lower() for m in map(FAILED_MEASURE.match, text.split("\n")) if m]
    return list(dict.fromkeys(names + re.findall(r"(?m)^(\w+) *= +failed *$", text)))


def figures_of(text):
    """The lines 'name = number' (the value as printed, and as a float; nan if not a number)."""
    found = []
    for match in filter(None, map(VALUE.match, text.split("\n"))):
        if match[3].strip() == "bytes.":
            continue
        real = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", match[2])
        found.append((match[1].lower(), match[2], float(real[1]) if real else math.nan))
    return found


def environment(folder, cond, config, corner_name, params):
    """The environment of ngspice and of the post script, as the sign-off tool sets it."""
    env = dict(os.environ)
    env.update({"SPICE_USERINIT_DIR": str(folder), "PDK": "sky130A", "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"})
    told = {name: value for name, value in params.items()}
    told |= {"process": cond.process, "vdd": f"{cond.vdd:g}", "temp": f"{cond.temp:g}",
             "res": "typ" if cond.rc == "nom" else cond.rc, "cap": "typ" if cond.rc == "nom" else cond.rc, "hbt": "typ",
             "corner": corner_name, "seed": "", "dir": str(folder), "netlist": str(folder / "cells.spice"),
             "header": str(folder / "header.spice")}
    env.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in told.items()})
    return env


def run(config, bench, cond, extracted=False, base="build/sim"):
    """Run one bench at one condition in its own folder. Refused for an unknown bench; every
    other failure is in the Result's reason."""
    if bench not in config.benches:
        raise Refused(f"BENCH='{bench}' is not a [[bench]] of {show(config.path)}: use one of {' '.join(config.benches)}")
    entry = config.benches[bench]
    folder = ROOT / base / (f"{bench}_{cond.tag}" + ("_ext" if extracted else ""))
    lock = config.lock_corner(cond)
    result = Result(bench, cond, folder, extracted, lock=lock["name"] if lock else "")
    started = time.monotonic()
    try:
        _run(config, entry, cond, extracted, folder, result)
    except Failed as error:
        result.reason = str(error)
    except OSError as error:
        result.reason = f"{error}"
    result.seconds = time.monotonic() - started
    if not result.reason and not result.figures:
        result.reason = "the bench printed no figure (no line 'name = number')"
    elif not result.reason and result.bad_figures():
        result.reason = f"figure not a number: {', '.join(result.bad_figures())}"
    return result


def _run(config, entry, cond, extracted, folder, result):
    for tool in ("ngspice", "bash"):
        if not shutil.which(tool):
            raise Failed(f"{tool} is not on PATH")
    params = config.params(cond)
    corner_name = result.lock or cond.tag
    models = model_lines(cond)
    cells, _ = cells_text(config, extracted)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    options = config.spice.get("options", "")
    header = [*models, f".option seed=1 {options}".rstrip(), f".temp {cond.temp:g}", f".param vdd={cond.vdd:g}"]
    header += [f".param {name}={value}" for name, value in params.items()]
    header += [f'.include "{ROOT / path}"' for path in config.spice.get("include", [])]
    (folder / "cells.spice").write_text(cells)
    (folder / "header.spice").write_text(f"* {entry['name']} at {cond}\n" + "\n".join(header) + "\n")
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
    init += [f"osdi '{ROOT / path}'" for path in config.spice.get("osdi", [])]
    init += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )", *map(str, config.spice.get("init", []))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    env = environment(folder, cond, config, corner_name, params)

    if "command" in entry:  # a command bench: it includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST itself
        result.figures += _shell(entry, "command", folder, env)
        return
    if "deck" not in entry:
        raise Failed(f"bench {entry['name']} has neither deck nor command")
    deck_path = ROOT / entry["deck"]
    if not deck_path.is_file():
        raise Failed(f"the deck {entry['deck']} of bench {entry['name']} is missing")
    deck = "\n".join(without_cells(deck_lines(deck_path), config.cells))
    drawn = [cell for cell in DRAWN if cell in config.cells]
    if extracted:
        deck = flat_nodes(deck, drawn)
    what = "schematic" + (f", {' and '.join(drawn)} extracted" if extracted else "")
    body = [f"* {entry['name']} bench at {cond} ({what}), written by scripts/sim.py; not a sign-off",
            *header, ".include cells.spice", deck, f".param vdd={cond.vdd:g}",
            *(f".param {name}={value}" for name, value in params.items()),
            *(line for line in models if line.startswith(".param")),
            # as the sign-off tool does: for each parameter defined twice, ngspice loses one of
            # the last ones where it stands without braces, so spare ones take that place
            ".param " + " ".join(f"sim_spare{n}=0" for n in range(100)), ".end"]
    (folder / "run.sp").write_text("\n".join(body) + "\n")
    command = ["ngspice", "-b", "run.sp"]
    if shutil.which("stdbuf"):  # without it a message on stderr can land inside a printed number
        command = ["stdbuf", "-oL", *command]
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / "run.log").read_text(errors="replace")
    errors = log_errors(text)
    allowed = [str(name).lower() for name in entry.get("may_fail", [])]
    failed = [name for name in failed_measures(text) if name not in allowed]
    reused = [name for name in failed if len(re.findall(rf"(?i)(?<![\w.]){re.escape(name)}\b", deck)) > 1]
    temps = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    where = f"see {show(folder / 'run.log')}"
    causes = [line for line in errors if not FOLLOW_ON.search(line)]
    causes += re.findall(r"(?m)^Error: (measure.*no such vector.*)", text)
    if causes or (errors and not reused):
        raise Failed(f"ngspice: {'; '.join((causes or errors)[:2])}; {where}")
    if reused:
        raise Failed(f"the measure {', '.join(reused)} found nothing, and other figures rest on it; {where}")
    if done.returncode != 0:
        raise Failed(f"ngspice exited with status {done.returncode}; {where}")
    if not temps:
        raise Failed(f"the deck ran no analysis; {where}")
    if any(abs(t - cond.temp) > 0.01 for t in temps):
        raise Failed(f"the deck ran at {', '.join(f'{t:g}' for t in sorted(temps))} C, not {cond.temp:g} C; {where}")
    if "Transient op finished" in text:
        result.notes.append("an operating point converged only by ngspice's transient fallback")
    if failed:
        result.notes.append(f"measures that found nothing (no figure rests on them): {', '.join(failed)}")
    result.figures += figures_of(text)
    if "post" in entry:
        result.figures += _shell(entry, "post", folder, env)


def _shell(entry, key, folder, env):
    """The bench's post script (or command), from the project root; its figures."""
    with open(folder / f"{key}.log", "w") as log:
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", entry[key]], cwd=ROOT, env=env,
                              stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / f"{key}.log").read_text(errors="replace")
    where = f"see {show(folder / (key + '.log'))}"
    if done.returncode != 0:
        last = [line for line in text.strip().split("\n") if line.strip()][-1:] or ["no output"]
        raise Failed(f"the {key} script exited with status {done.returncode}: {last[0][:200]}; {where}")
    if errors := log_errors(text):
        raise Failed(f"the {key} script printed: {errors[0]}; {where}")
    return figures_of(text)


# ---------------------------------------------------------------- report of one run

def report(config, result):
    """The lines that `make sim` prints for a run."""
    drawn = [cell for cell in DRAWN if cell in config.cells]
    what = "the schematic netlists (spice/)" if not result.extracted else \
        f"the schematic netlists with {' and '.join(drawn)} extracted from layout ({EXTRACTED_DIR}/)"
    params = " ".join(f"{k}={v:g}" if isinstance(v, (int, float)) else f"{k}={v}"
                      for k, v in config.params(result.cond).items())
    lock = f" (the lock's corner {result.lock})" if result.lock else " (a crossing outside the lock's corners)"
    source = "" if config.path == ROOT / CONFIG else f" ([[bench]] and rows of {show(config.path)})"
    lines = [f"{result.bench} bench{source} in plain ngspice, figures from {what}, at {result.cond}{lock}; {params}",
             f"not a sign-off; run folder {show(result.folder)}"]
    width = max([len(f"{name} = {text}") for name, text, _ in result.figures] + [0])
    for name, text, value in result.figures:
        verdicts = rows_of(config, result.bench, name, result.cond)
        head = f"{name} = {text}".ljust(width)
        lines.append(f"{head}   {limits_text(verdicts, value)}")
    lines += [f"note: {note}" for note in result.notes]
    return lines


def limits_text(verdicts, value):
    """'limit: max 5 mV (rows function_tt, function)', with MISS where a row is missed."""
    judging = [v for v in verdicts if v.applies]
    others = [v for v in verdicts if not v.applies]
    if not verdicts:
        return "(no row)"
    groups = {}
    for verdict in judging:
        groups.setdefault(limit_text(verdict.row), []).append(verdict)
    parts = []
    for text, group in groups.items():
        names = ", ".join(v.name for v in group)
        part = f"{text} ({'rows' if len(group) > 1 else 'row'} {names})"
        notes = [v.why for v in group if v.why]
        if notes:
            part += f" [{'; '.join(dict.fromkeys(notes))}]"
        if any(judgeable(v) and beyond(v.row, value) for v in group):
            part += "  MISS" + (" (stretch: gates nothing)" if all(v.row.get("stretch") for v in group) else "")
        parts.append(part)
    text = ("limit: " + "; ".join(parts)) if parts else "no row judges this condition"
    if others:
        text += "; not here: " + ", ".join(f"{v.name} ({v.why})" for v in others)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="One bench of signoff/gainstage.toml in plain ngspice at one condition.")
    parser.add_argument("--bench", default="stage")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--vdd", default="1.8")
    parser.add_argument("--rc", default="", help="low, nom or high; default: the process's own passives")
    parser.add_argument("--extracted", default="", help="1: the drawn cells from build/extracted/")
    parser.add_argument("--config", default="", help="the configuration that holds the bench (default: see find_bench)")
    args = parser.parse_args(argv)
    try:
        if args.extracted not in ("", "0", "1"):
            raise Refused(f"EXTRACTED='{args.extracted}' is not 0 or 1")
        cond = condition(args.corner, args.temp, args.vdd, args.rc)
        config = find_bench(args.bench, args.config)
        if args.extracted == "1":
            cells_text(config, True)  # both extracted netlists there before anything runs
        result = run(config, args.bench, cond, args.extracted == "1")
    except (Refused, Failed) as error:
        print(f"make sim: {error}", file=sys.stderr)
        return 1
    for line in report(config, result):
        print(line, flush=True)
    if not result.ok:
        print(f"make sim: FAILED: {result.bench} at {result.cond}: {result.reason}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
