# ----------------------------------------------------------------------------
# spice/ngspice.py   corner, deck writing, ngspice runs, output reading
# ----------------------------------------------------------------------------

import contextlib
import dataclasses
import fcntl
import os
import re
import resource
import subprocess
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

root = Path(__file__).resolve().parent.parent

OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    """An ngspice run that did not give every result that was asked of it."""


# ============================================================================
# Corner
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    rscale:  float
    cscale:  float
    wire:    float
    header:  Path
    netlist: Path

    @classmethod
    def from_environment(cls, environment=None):
        """The corner that signoff hands a command bench."""
        environment = os.environ if environment is None else environment
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                   "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not environment.get(key)]
        if missing:
            raise SimulationError("not started by signoff, missing " + " ".join(missing))
        header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        return cls(name=environment["SIGNOFF_CORNER"], process=environment["SIGNOFF_PROCESS"],
                   vdd=float(environment["SIGNOFF_VDD"]), temp=float(environment["SIGNOFF_TEMP"]),
                   rscale=float(environment["SIGNOFF_RSCALE"]), cscale=float(environment["SIGNOFF_CSCALE"]),
                   wire=float(environment.get("WIRE", "1")), header=header, netlist=netlist)


# ============================================================================
# Deck
# ============================================================================

# The block-run profile sets this, so that each run's log holds ngspice's own
# counts of time points and Newton iterations. No bench sets it.
REPORT_USAGE = False


@dataclasses.dataclass
class Deck:
    name:       str                # run folder and file stem
    body:       str                # elements, sources, analysis line and .meas lines
    measures:   tuple = ()         # .meas names that must be printed
    may_fail:   tuple = ()         # .meas names that a search expects to fail at times
    vectors:    tuple = ()         # expressions written with wrdata, against the scale
    stop:       float = 0.0        # transient end time, checked against the written scale
    includes:   tuple = ()         # levels above the leaf cells, relative to the project root
    options:    str = ""           # extra .options line
    statistics: bool = False       # ngspice's run statistics printed after the analysis

    def text(self, corner):
        lines = [f"{self.name}",
                 f".include {corner.header}",
                 f".include {corner.netlist}",
                 f".param wire={corner.wire:g}"]
        lines += [f".include {root / include}" for include in self.includes]
        if self.options:
            lines.append(f".options {self.options}")
        lines.append(self.body.strip())
        lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run"]
        if self.statistics or REPORT_USAGE:
            lines.append("rusage all")
        if self.vectors:
            lines.append(f"wrdata {self.name}.dat " + " ".join(self.vectors))
        # Batch mode runs the analysis once more after the control section
        # unless the section quits, which would double every run's cost.
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)


@dataclasses.dataclass
class Result:
    measures:   dict
    scale:      np.ndarray
    vectors:    dict
    folder:     Path
    statistics: dict = dataclasses.field(default_factory=dict)


# ============================================================================
# Output reading
# ============================================================================

# A singular matrix warning is left out: BSIM-CMG's thermal node is floating
# with shmod=0, the operating point meets it and recovers by gmin stepping,
# and a transient that cannot recover ends in 'timestep too small' or short.
FATAL = re.compile(r"(?im)^.*(\berror\b|timestep too small|aborted|"
                   r"simulation interrupted|no such vector|cannot recover).*$")


def read_measures(log_text, deck):
    """Measures printed as 'name = value', the last print of each name winning."""
    found = {}
    for match in re.finditer(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?![\w.])", log_text):
        found[match[1].lower()] = float(match[2])
    result = {}
    for name in deck.measures:
        key = name.lower()
        failed = re.search(rf"(?im)^\s*(?:error: measure\s+{re.escape(key)}\b|\.meas\w*\s+\w+\s+{re.escape(key)}\b.*failed)", log_text)
        if key in found and not failed:
            result[name] = found[key]
        elif name in deck.may_fail:
            result[name] = None
        else:
            raise SimulationError(f"{deck.name}: measure {name} was not printed")
    return result


def read_vectors(path, deck):
    """The wrdata table, one column a vector after the scale, checked for length and end time."""
    if not deck.vectors:
        return np.zeros(0), {}
    if not path.is_file():
        raise SimulationError(f"{deck.name}: {path.name} was not written")
    lines = path.read_text().split("\n")
    if len(lines) < 3:
        raise SimulationError(f"{deck.name}: {path.name} holds no data")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{deck.name}: {path.name} is garbled: {error}") from None
    if table.shape[1] != 1 + len(deck.vectors):
        raise SimulationError(f"{deck.name}: {path.name} has {table.shape[1]} columns, "
                              f"expected {1 + len(deck.vectors)}")
    scale = table[:, 0]
    if deck.stop and scale[-1] < deck.stop * (1 - 1e-6):
        raise SimulationError(f"{deck.name}: run ended at {scale[-1]:.4g} s of {deck.stop:.4g} s")
    return scale, {name: table[:, i + 1] for i, name in enumerate(deck.vectors)}


# Run statistics that rusage prints, by the name a bench prints them under
STATISTICS = {"equations":        "Circuit Equations",
              "time_points":      "Transient timepoints",
              "accepted_points":  "Accepted timepoints",
              "rejected_points":  "Rejected timepoints",
              "iterations":       "Transient iterations",
              "analysis_seconds": "Transient analysis time",
              "load_seconds":     "Transient load time",
              "factor_seconds":   "Transient factor time",
              "solve_seconds":    "Transient solve time"}

# The same lines as the block-run profile names them, operating point included
USAGE_LINES = {"time_points":          "Accepted timepoints",
               "rejected_points":      "Rejected timepoints",
               "iterations":           "Total iterations",
               "transient_iterations": "Transient iterations",
               "analysis_s":           "Total analysis time (seconds)",
               "transient_s":          "Transient analysis time"}


def read_labels(log_text, labels, name):
    """Each labelled rusage count of a log, printed exactly once as 'label = value'."""
    found = {}
    for key, label in labels.items():
        values = re.findall(rf"(?m)^{re.escape(label)}\s*=\s*({NUMBER})\s*$", log_text)
        if len(values) != 1:
            raise SimulationError(f"{name}: statistic '{label}' printed {len(values)} times, expected once")
        found[key] = float(values[0])
    return found


def read_statistics(log_text, deck):
    """The transient's statistics from rusage."""
    return read_labels(log_text, STATISTICS, deck.name)


def read_usage(log_text, name="run"):
    """ngspice's own counts of one run, with the operating point's iterations."""
    found = read_labels(log_text, USAGE_LINES, name)
    found["operating_point_iterations"] = found["iterations"] - found["transient_iterations"]
    return found


MEASURE_FAILED = re.compile(r"(?im)^\s*(?:error: measure\s+\w+\b.*|\.meas\w*\s+\w+\s+\w+\b.*\bfailed!?\s*)$")


def check_log(log_text, deck):
    """Any ngspice error but a failed measure, which read_measures judges by name."""
    match = FATAL.search(MEASURE_FAILED.sub("", log_text))
    if match:
        raise SimulationError(f"{deck.name}: {match[0].strip()}")


# ============================================================================
# Deck guard
# ============================================================================

# Ideal sources and amplifiers, and XSPICE code models, by first letter
BARRED_ELEMENTS = {"a": "XSPICE code model instance",
                   "b": "behavioural source",
                   "e": "voltage-controlled voltage source",
                   "f": "current-controlled current source",
                   "g": "voltage-controlled current source",
                   "h": "current-controlled voltage source"}

# Model types built into ngspice, and the kit's BSIM-CMG loaded through OSDI.
# Any other .model type is an XSPICE code model or another loaded model.
NATIVE_MODELS = {"r", "c", "l", "sw", "csw", "urc", "ltra", "txl", "cpl", "d", "npn", "pnp", "njf",
                 "pjf", "nmos", "pmos", "nmf", "pmf", "nhfet", "phfet", "vdmos", "bsimcmg_va"}

COMMENT_STARTS = ("*", ";", "$", "//")
INCLUDE_CARDS  = (".include", ".inc", ".lib")


def deck_cards(path, title):
    """Cards of one deck file outside .control sections, continuations joined, with their line numbers."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise SimulationError(f"{path} cannot be read, so its deck cannot be checked: {error}") from None
    cards, control = [], False
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if (title and number == 1) or not line or line.startswith(COMMENT_STARTS):
            continue
        if line.startswith("+"):
            # A continuation belongs to the last card, across comment lines
            if cards and not control:
                cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
            continue
        word = line.split()[0].lower()
        if control:
            control = word != ".endc"
        elif word == ".control":
            control = True
        else:
            cards.append((number, line))
    return cards


def include_path(card, source, top, variables):
    """The file that an .include or .lib card reads, resolved as ngspice does, or None for a section."""
    words = card.split(None, 1)
    if len(words) < 2:
        return None
    rest = words[1].strip()
    if rest[0] in "\"'":
        name = rest[1:].split(rest[0], 1)[0]
    else:
        name = rest.split()[0]
        # A one-word .lib inside a library file opens a section
        if words[0].lower() == ".lib" and len(rest.split()) < 2:
            return None
    name = re.sub(r"\$\{?(\w+)\}?", lambda match: variables.get(match[1], os.environ.get(match[1], match[0])),
                  name)
    name = Path(name).expanduser()
    candidates = [name] if name.is_absolute() else [Path(source).parent / name, Path(top).parent / name]
    for candidate in candidates:
        if candidate.is_file():
            return candidate.resolve()
    raise SimulationError(f"{source}: {name} is not found, so the deck cannot be checked")


def check_deck(path, title=True, variables=None):
    """Refuse a deck that holds a barred element or model, in its own text or any file it includes.

    The first line of the top file is its title, as ngspice reads it. $ROOT in
    an include stands for the project's root, as in the hand-written block decks.
    """
    variables = {"ROOT": str(root)} | dict(variables or {})
    top = Path(path).resolve()
    pending, seen = [(top, title)], set()
    while pending:
        source, has_title = pending.pop()
        if source in seen:
            continue
        seen.add(source)
        for number, card in deck_cards(source, has_title):
            word = card.split()[0].lower()
            where = f"{source}, line {number}: {card[:80]}"
            if word[0] in BARRED_ELEMENTS:
                raise SimulationError(f"{top.name}: {BARRED_ELEMENTS[word[0]]} barred from a deck, {where}")
            if word == ".model":
                model = re.match(r"\.model\s+\S+\s+([A-Za-z_]\w*)", card, re.IGNORECASE)
                if not model or model[1].lower() not in NATIVE_MODELS:
                    raise SimulationError(f"{top.name}: model type barred from a deck, {where}")
            if word in INCLUDE_CARDS:
                included = include_path(card, source, top, variables)
                if included is not None:
                    pending.append((included, False))


# ============================================================================
# Core slots
# ============================================================================

# signoff runs benches and corners side by side and a bench may start a pool
# of its own, so every ngspice run of the project, fault copies included,
# takes one of a fixed number of machine-wide slots first. A run waits for a
# slot without any time limit, because a loaded machine must slow a run down,
# never fail it.
SLOT_FOLDER = Path(tempfile.gettempdir()) / f"maulinkmargin-ngspice-{os.getuid()}"
SLOT_POLL   = 0.2         # s between tries while every slot is busy, a pause and never a limit


def slot_count(environment=None):
    """Slots at once: the cores this process may use, or MAULINK_CORES when set lower."""
    environment = os.environ if environment is None else environment
    cores = len(os.sched_getaffinity(0))
    asked = environment.get("MAULINK_CORES", "")
    if asked:
        if not asked.isdigit() or int(asked) < 1:
            raise SimulationError(f"MAULINK_CORES={asked!r} is not a positive whole number")
        cores = min(cores, int(asked))
    return cores


@contextlib.contextmanager
def core_slot(folder=SLOT_FOLDER, count=None):
    """Hold one of count slots, each a lock file, for the life of the block."""
    count = slot_count() if count is None else count
    folder.mkdir(parents=True, exist_ok=True)
    handle = None
    while handle is None:
        for index in range(count):
            candidate = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(candidate, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                candidate.close()
                continue
            handle = candidate
            break
        if handle is None:
            # Every slot is busy. Waiting on one chosen slot would hold a short
            # run behind a long one while others free, so all are tried again.
            time.sleep(SLOT_POLL)
    try:
        yield
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


# ============================================================================
# Runs
# ============================================================================

# CPU seconds of every finished ngspice run, by run folder, so that a bench
# can print its cost split by kind of run. os.wait4 gives each child's own
# usage, which getrusage cannot split between threads.
RUN_CPU      = {}
RUN_CPU_LOCK = threading.Lock()


def ngspice(folder, deck):
    """ngspice in batch on the deck in folder, in a core slot; returns its exit code."""
    with core_slot():
        with open(folder / f"{deck.name}.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", f"{deck.name}.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    with RUN_CPU_LOCK:
        RUN_CPU[Path(folder).resolve()] = usage.ru_utime + usage.ru_stime
    return process.returncode


def cpu_split(base):
    """CPU minutes of the ngspice runs under base, by the first folder below it."""
    base = Path(base).resolve()
    split = {}
    with RUN_CPU_LOCK:
        runs = list(RUN_CPU.items())
    for folder, seconds in runs:
        try:
            part = folder.relative_to(base).parts[0]
        except (ValueError, IndexError):
            continue
        split[part] = split.get(part, 0.0) + seconds / 60
    return dict(sorted(split.items()))


def run(deck, corner, folder):
    """Write the deck in its own folder, run ngspice on one thread in a core slot, return what it printed.

    Every call runs ngspice anew. Outputs of an earlier run in the folder are
    removed first, so that a run that failed is never read again. A deck that
    holds a barred element or model is refused before ngspice starts.
    """
    folder = Path(folder) / deck.name
    folder.mkdir(parents=True, exist_ok=True)
    init = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
            f"osdi {os.path.expandvars(OSDI)}\n")
    (folder / ".spiceinit").write_text(init)
    (folder / f"{deck.name}.sp").write_text(deck.text(corner))
    for name in (f"{deck.name}.log", f"{deck.name}.dat"):
        (folder / name).unlink(missing_ok=True)
    check_deck(folder / f"{deck.name}.sp")

    returncode = ngspice(folder, deck)
    log_text = (folder / f"{deck.name}.log").read_text()

    # The fatal line first, so that a caller can tell a stalled step from a crash
    check_log(log_text, deck)
    if returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exit {returncode}, see {folder}")

    measures = read_measures(log_text, deck)
    scale, vectors = read_vectors(folder / f"{deck.name}.dat", deck)
    statistics = read_statistics(log_text, deck) if deck.statistics else {}
    return Result(measures, scale, vectors, folder, statistics)


def run_many(decks, corner, folder, jobs=None):
    """Run decks side by side, each ngspice on one thread; the first failure is raised once all end."""
    jobs = jobs or int(os.environ.get("MAULINK_JOBS", "4"))
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = [pool.submit(run, deck, corner, folder) for deck in decks]
    return [future.result() for future in futures]


def cpu_minutes():
    """CPU time of this process and of every child it has waited for, ngspice and Icarus among them."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60
