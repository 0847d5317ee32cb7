"""ngspice runs for the benches: corner header, start-up file, one run, figures."""

import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not kit.is_dir():
        raise SpiceError(f"no ihp-sg13g2 ngspice models under {root}")
    return kit


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner_header(name):
    """Model lines for a corner, as signoff writes them, for runs by hand."""
    table = corners()
    if name not in table:
        raise SpiceError(f"unknown corner '{name}' (have {', '.join(table)})")
    return header_of(name, table[name])


def header_of(name, corner):
    """Model lines for a corner given as a table like those of pll.limits.toml."""
    models = pdk_root() / "models"
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


class Corner:
    """The corner a bench runs at: from signoff's environment, or named by hand."""

    def __init__(self, name=None, workdir=None):
        if os.environ.get("SIGNOFF_HEADER") and name is None:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.workdir = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.seed = os.environ.get("SIGNOFF_SEED") or None
            self.by_signoff = True
        else:
            self.name = name or "tt"
            self.header = corner_header(self.name)
            self.netlist = ""
            self.workdir = Path(workdir or ROOT / "build" / "runs" / self.name)
            info = corners()[self.name]
            self.vdd = float(info["vdd"])
            self.temp = float(info["temp"])
            self.seed = None
            self.by_signoff = False
        self.workdir.mkdir(parents=True, exist_ok=True)

    def cells(self, *names):
        """Subcircuit text for the named blocks and levels.

        A drawn cell brings the leaves it holds. Under signoff the cells come from its netlist, and a
        level above them (tdc, dco, pll_analog), which signoff does not list, from circuits/."""
        wanted = list(dict.fromkeys(names))
        for name in names:
            if name in DRAWN:
                wanted += [leaf for leaf in inner_cells(name) if leaf not in wanted]
        if not self.by_signoff:
            return "\n".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in wanted)
        given = set(re.findall(r"^\.subckt\s+(\S+)", self.netlist, re.IGNORECASE | re.MULTILINE))

        # An extracted drawn cell is flat, so its leaves exist only inside it. The schematic run
        # refuses them too, so that a bench fails before the layout is there rather than after.
        inside = {leaf: cell for cell in DRAWN if cell in given for leaf in inner_cells(cell)}
        alone = [name for name in names if name in inside]
        if alone:
            raise SpiceError(f"{alone[0]} is drawn inside {inside[alone[0]]} and is not available alone "
                             f"under signoff; instantiate {inside[alone[0]]}")
        levels = [name for name in wanted if name not in given and name not in inside]
        for name in levels:
            if not (ROOT / "circuits" / f"{name}.spice").is_file():
                raise SpiceError(f"no block {name} in signoff's netlist or in circuits/")
        return self.netlist + "\n" + "\n".join((ROOT / "circuits" / f"{name}.spice").read_text()
                                                for name in levels)


# Cells drawn as one block. signoff gives each as one flat extracted subcircuit, with none of the
# subcircuits its schematic instantiates.
DRAWN = ("tdc_core",)
CORE_INSTANCE = "xcore"


def instances(text):
    """Subcircuit names of the X lines of a netlist text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    names = []
    for line in joined.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0][0] in "xX":
            nodes = [field for field in fields[1:] if "=" not in field]
            if nodes:
                names.append(nodes[-1].lower())
    return names


def inner_cells(cell):
    """Blocks of circuits/ that the schematic of a cell instantiates."""
    source = ROOT / "circuits" / f"{cell}.spice"
    if not source.is_file():
        raise SpiceError(f"no schematic {source}")
    found = [name for name in instances(source.read_text()) if (ROOT / "circuits" / f"{name}.spice").is_file()]
    return list(dict.fromkeys(found))


def core_net(path, netlist):
    """A probe of a net inside tdc_core (instance xcore) as ngspice names it with this netlist.

    The schematic core holds tdc_ring instances, and its nets keep their dotted paths. The
    extracted core is flat and joins the path below the core with underscores, so
    xtdc.xcore.xdet.mb becomes xtdc.xcore.xdet_mb there."""
    path = path.lower()
    parts = path.split(".")
    body = re.search(r"^\.subckt\s+tdc_core\s(.*?)^\.ends", netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None or "tdc_ring" in instances(body.group(1)) or CORE_INSTANCE not in parts[:-1]:
        return path
    below = parts.index(CORE_INSTANCE) + 1
    return ".".join(parts[:below] + ["_".join(parts[below:])])


# Sign-off starts every bench run at once, and the machine's cores are the limit. The whole tt
# loop is the longest chain of runs and keeps full priority. The drawn core's bench, signed off
# beside the PLL, comes next so that it ends well inside its time-out. Then come the other long
# chains: the two-run loops, the tdc corners with their long case run, and the mismatch samples,
# each a chain of calibration rounds and a sweep, ahead of the model bench's many short runs. At
# the samples' old place below the model bench, their last rounds and sweeps ran on a machine
# that was otherwise idle for the last 6 minutes of the run of e429090.
PRIORITY_STEPS = {"core": 3, "loop_two_run": 6, "tdc": 8, "dco": 8, "tdc_sample": 10, "model": 12}


def yield_to_tt_loop(bench):
    os.nice(PRIORITY_STEPS[bench])


def spiceinit_lines():
    kit = pdk_root()
    return ["set num_threads=1", "set ngbehavior=hsa"] + [f"osdi '{kit / 'osdi' / name}'" for name in OSDI]


def write_spiceinit(folder):
    # Runs of one bench share a folder and start side by side, so the file is replaced whole: an
    # ngspice that read it half written once started without the kit's models.
    target = Path(folder) / ".spiceinit"
    partial = target.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    partial.write_text("\n".join(spiceinit_lines()) + "\n")
    os.replace(partial, target)


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FATAL = re.compile(r"(^Error|error:|Fatal|fatal|Timestep too small|singular matrix|"
                   r"could not find a valid modelname|simulation\(s\) aborted|"
                   r"measure .* failed|no such vector)", re.IGNORECASE | re.MULTILINE)


def run(deck_text, folder, name, timeout=3600, may_fail=(), share=False):
    """Run one deck in batch mode; return (figures, log text, CPU seconds). Raise on any error.
    timeout is the run's own CPU time in seconds (see _watch). With share, a run that another
    bench of the same sign-off has made, or is making, of the same circuit is not made twice (see
    shared_store); the CPU seconds of a run taken from another bench are 0."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    store = shared_store() if share else None
    if store is None:
        text, cpu = _simulate(folder, name, timeout, may_fail)
    else:
        text, cpu = _simulate_once(store, share_key(deck_text), folder, name, timeout, may_fail)
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1).lower()] = float(found.group(2))
    return figures, text, cpu


def _simulate(folder, name, timeout, may_fail, started=None):
    """ngspice on the deck written in the folder; return (log text, CPU seconds)."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, text=True)
        if started is not None:
            started(proc.pid)
        stalled = _watch(proc, timeout)
    cpu = proc.cpu_seconds
    text = log.read_text(errors="replace")
    if stalled:
        raise SpiceError(f"{name}: {stalled}; see {log}")
    if proc.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {proc.returncode}; see {log}")
    for match in FATAL.finditer(text):
        line = text[text.rfind("\n", 0, match.start()) + 1: text.find("\n", match.end())]
        if any(key in line for key in may_fail):
            continue
        raise SpiceError(f"{name}: {line.strip()}; see {log}")
    return text, cpu


# Runs shared between the benches of one sign-off. The tdc and loop benches calibrate the same
# transistor TDC at each corner with the same window decks, and the tt loop fits the model with
# the model bench's own decks. signoff starts them side by side, so the first bench to reach a
# deck runs it and the others wait for it and take a copy of its files. A deck is known by its
# text without its title, comments and the subcircuits it never instantiates (each bench's
# netlist holds its own list of cells), together with the start-up file and the contents of any
# file outside the kit that it includes. Only a run that ended without an error is kept.
SHARED_FOLDER = "shared_runs"
SHARED_LOG = []
SHARED_LOCK = threading.Lock()


def shared_store():
    """The folder of shared runs of the sign-off that started this bench, or None outside one.
    signoff works in build/signoff/CONFIG/ and empties it at every run, and the planted faults'
    runs lie under it too, so a fault's copy takes only the runs whose circuit it leaves alone."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.environ.get("SIGNOFF_HEADER"):
        return None
    for parent in Path(folder).resolve().parents:
        if parent.parent.name == "signoff":
            return parent / SHARED_FOLDER
    return None


def _blocks(lines):
    """Top-level lines, and the subcircuits as (name, lines) in their order."""
    top, blocks, current = [], [], None
    for line in lines:
        head = line.split()[0].lower() if line.split() else ""
        if current is None and head == ".subckt":
            current = (line.split()[1].lower(), [line])
        elif current is not None:
            current[1].append(line)
            if head == ".ends":
                blocks.append(current)
                current = None
        else:
            top.append(line)
    if current is not None:
        raise SpiceError(f"subcircuit {current[0]} has no .ends")
    return top, blocks


def share_key(deck_text):
    """A digest of what a deck simulates (see SHARED_FOLDER above)."""
    lines = [line.rstrip() for line in deck_text.splitlines()[1:]]
    lines = [line for line in lines if line.strip() and not line.lstrip().startswith("*")]
    top, blocks = _blocks(lines)
    kit = str(pdk_root().parent.parent)
    included = []
    for line in top:
        fields = line.split()
        if fields[0].lower() in (".include", ".inc", ".lib") and len(fields) > 1:
            path = Path(fields[1].strip("'\""))
            if not str(path).startswith(kit):
                included.append(path)
    bodies = {}
    for block_name, body in blocks:
        bodies.setdefault(block_name, []).append(body)
    # A file of the project's own that the deck includes may instantiate any cell, so then every
    # subcircuit is kept.
    used, waiting = (set(bodies), []) if included else (set(), instances("\n".join(top)))
    while waiting:
        cell = waiting.pop()
        if cell in used or cell not in bodies:
            continue
        used.add(cell)
        for body in bodies[cell]:
            waiting += instances("\n".join(body[1:-1]))
    kept = list(top) + [line for block_name, body in blocks if block_name in used for line in body]
    digest = hashlib.sha256("\n".join(kept).encode())
    digest.update("\n".join(spiceinit_lines()).encode())
    for path in included:
        digest.update(hashlib.sha256(path.read_bytes() if path.is_file() else b"missing").digest())
    return digest.hexdigest()[:32]


def _simulate_once(store, key, folder, name, timeout, may_fail):
    """The run of a shared deck: made here, or copied from the bench that made it."""
    store.mkdir(parents=True, exist_ok=True)
    entry = store / key
    with open(store / f"{key}.lock", "a+") as lock:
        while True:
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
                break
            except BlockingIOError:
                if not _lend_priority(store / f"{key}.pid"):
                    return _simulate(folder, name, timeout, may_fail)
                time.sleep(2)
        try:
            if (entry / "run.json").is_file():
                return _replay(entry, folder, name), 0.0
            pid_file = store / f"{key}.pid"
            try:
                text, cpu = _simulate(folder, name, timeout, may_fail, lambda pid: pid_file.write_text(str(pid)))
            finally:
                pid_file.unlink(missing_ok=True)
            _publish(entry, folder, name, text)
            return text, cpu
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def _lend_priority(pid_file):
    """A bench waiting on another's run lends it its own priority, so that the tt loop never
    waits on a run of a bench that signoff's other runs crowd out (see PRIORITY_STEPS). Return
    False when the run holds a lower priority that may not be raised (only root may), and the
    waiting bench then makes the run itself."""
    try:
        pid = int(pid_file.read_text())
        mine = os.getpriority(os.PRIO_PROCESS, 0)
        if mine < os.getpriority(os.PRIO_PROCESS, pid):
            os.setpriority(os.PRIO_PROCESS, pid, mine)
    except PermissionError:
        return False
    except (OSError, ValueError):
        pass
    return True


def _publish(entry, folder, name, text):
    partial = entry.with_name(f"{entry.name}.{os.getpid()}.{threading.get_ident()}")
    files = partial / "files"
    files.mkdir(parents=True)
    for path in folder.iterdir():
        if path.is_file() and not path.name.startswith(".spiceinit") and path.name not in (f"{name}.sp", f"{name}.log"):
            shutil.copy2(path, files / path.name)
    (partial / "run.json").write_text(json.dumps({"origin": str(folder), "log": text}))
    os.rename(partial, entry)


def _replay(entry, folder, name):
    record = json.loads((entry / "run.json").read_text())
    for path in (entry / "files").iterdir():
        shutil.copy2(path, folder / path.name)
    (folder / f"{name}.log").write_text(record["log"])
    (folder / "shared_run.txt").write_text(
        f"This run's files are copies of the run in {record['origin']}, made by another bench of this "
        "sign-off from a deck that differs from this folder's only in its title, comments and "
        "subcircuits that neither instantiates.\n")
    with SHARED_LOCK:
        SHARED_LOG.append((str(folder), record["origin"]))
    return record["log"]


def shared_summary():
    """One line on the runs this bench took from another bench, or None."""
    with SHARED_LOCK:
        taken = list(SHARED_LOG)
    if not taken:
        return None
    benches = set()
    for _, origin in taken:
        parts = Path(origin).parts
        below = len(parts) - 1 - parts[::-1].index("spec") if "spec" in parts else None
        benches.add("/".join(parts[below + 1:below + 3]) if below is not None else origin)
    return (f"{len(taken)} runs taken from another bench of this sign-off, which made them from the same "
            f"circuit and sources ({', '.join(sorted(benches))}); their CPU is counted there")


# A failed assertion in the Verilator co-simulation can leave ngspice asleep on a lock for
# good, so a run that uses no CPU for this long is stopped and reported.
STALL_SECONDS = 120


def _process_cpu(pid):
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError:
        return None
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def _watch(proc, timeout):
    """Wait for a run; return why it was stopped, or None when it ended by itself. The limit is on
    the run's own CPU time, not the wall clock, so a run niced behind the others in a sign-off has
    the same budget as a run alone. The run's own CPU time is left in proc.cpu_seconds, read when
    it is reaped, so runs side by side don't mix."""
    began = time.monotonic()
    last_cpu, last_change = -1.0, began
    while not _reaped(proc, os.WNOHANG):
        time.sleep(2)
        now = time.monotonic()
        used = _process_cpu(proc.pid)
        if used is not None and used > last_cpu:
            last_cpu, last_change = used, now
        reason = None
        if last_cpu > timeout:
            reason = f"ngspice used more than {timeout} s of CPU"
        elif now - last_change > STALL_SECONDS:
            reason = f"ngspice used no CPU for {STALL_SECONDS} s (a hung co-simulation)"
        if reason:
            proc.kill()
            _reaped(proc, 0)
            return reason
    return None


def _reaped(proc, flags):
    """Reap the run if it has ended, keeping its exit code and CPU time."""
    pid, status, usage = os.wait4(proc.pid, flags)
    if pid == 0:
        return False
    proc.returncode = os.waitstatus_to_exitcode(status)
    proc.cpu_seconds = usage.ru_utime + usage.ru_stime
    return True


def cpu_seconds():
    """CPU time of this process and its finished children so far."""
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def read_wrdata(path, columns):
    """Read an ngspice wrdata file into a dict of lists, with or without wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no waveform file {path}")
    data = {name: [] for name in ["time"] + list(columns)}
    width = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if width is None:
            width = len(fields)
            if width not in (len(columns) + 1, 2 * len(columns)):
                raise SpiceError(f"{path}:{number}: {width} fields for {len(columns)} vectors")
        if len(fields) != width:
            raise SpiceError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError as exc:
            raise SpiceError(f"{path}:{number}: not a number") from exc
        if not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{path}:{number}: not a finite number")
        # one time column (wr_singlescale), or a time column before each vector
        stride = 1 if width == len(columns) + 1 else 2
        data["time"].append(values[0])
        for index, name in enumerate(columns):
            data[name].append(values[stride * index + 1])
    if not data["time"]:
        raise SpiceError(f"{path}: no samples")
    return data


def say(figures, stream=sys.stdout):
    """Print figures as signoff reads them."""
    for key, value in figures.items():
        print(f"{key} = {value:.6g}", file=stream)
    stream.flush()
