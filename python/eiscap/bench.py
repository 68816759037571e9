"""Deck writing and ngspice runs for the command benches."""

import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .ngspice import read_figures

ROOT = Path(__file__).resolve().parents[2]

# Converter timing, one frame is 16 cycles of a 16 MHz clock
CLOCK_PERIOD = 62.5e-9
FRAME_CYCLES = 16

# The kit's models expect ngspice's HSPICE compatibility mode, which is read from the run folder
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# The model's block decks (step weights, top-plate capacitance, on-resistance, held
# transfer, comparator) are needed at each corner by the model, dc_set, midscale,
# sampler and tracking benches, which sign-off runs side by side. A deck run with
# shared=True keeps its figures in DECK_STORE under a hash of its text and of the files
# it includes, so a bench that runs the same deck at the same corner (same header, same
# extracted netlist, same seed) takes the figures instead of running ngspice again. A
# lock on the hash makes the second bench wait for the first.
DECK_STORE = ROOT / "build" / "decks"

# Tolerances for the top-plate residue, which must resolve about 0.1 mV
TRANSIENT_OPTIONS = ".option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear"


MISMATCH_ON = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$", re.MULTILINE | re.IGNORECASE)


class BenchError(RuntimeError):
    pass


class Corner:
    """The corner a command bench runs at, from the sign-off environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not environment.get(name)]
        if missing:
            raise BenchError("not run by signoff, missing " + ", ".join(missing))
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.name = environment.get("SIGNOFF_CORNER", "")
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.vref = float(environment.get("SIGNOFF_VREF", "1.2"))
        self.temp = float(environment.get("SIGNOFF_TEMP", "27"))

    @property
    def mismatch(self):
        """True in a mismatch sample, whose header switches the kit's mismatch on."""
        return bool(MISMATCH_ON.search(self.header.read_text()))

    def includes(self, *extra):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / path}" for path in extra]
        return "\n".join(lines)


def copy_logic(folder):
    """Put the compiled logic beside a deck, because d_cosim opens it from the working folder."""
    source = ROOT / "build" / "rtl" / "sar_cosim.vvp"
    if not source.exists():
        raise BenchError(f"{source} is missing, run 'make rtl' first")
    shutil.copy(source, Path(folder) / source.name)


def deck_key(text):
    """Hash of a deck with each file it includes by path replaced by that file's content.

    Comment lines of an included file are left out: sign-off heads each bench's copy of
    the netlist with a comment that names the bench. The files that an included file
    includes in turn (the kit's models, from the header) count by their size and time
    of change, so a changed kit runs the deck again.
    """
    digest = hashlib.sha256()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1])
            if not path.is_file():
                raise BenchError(f"the deck includes {path}, which does not exist")
            digest.update(b".include\n")
            for included in path.read_text().splitlines():
                if included.lstrip().startswith("*"):
                    continue
                digest.update(included.encode() + b"\n")
                inner = included.split()
                if len(inner) >= 2 and inner[0].lower() in (".include", ".lib"):
                    nested = Path(inner[1].strip("'\""))
                    if nested.is_file():
                        status = nested.stat()
                        digest.update(f"{status.st_size} {status.st_mtime_ns}\n".encode())
        else:
            digest.update(line.encode() + b"\n")
    digest.update(SPICEINIT.encode())
    return digest.hexdigest()


def run_deck(folder, name, text, timeout=1800, shared=False):
    """Run one deck in its own folder and return the figures it echoed.

    With shared=True the figures come from DECK_STORE when the same deck has run before,
    and the log in the folder names the run that made them.
    """
    if not shared:
        return _run_deck(folder, name, text, timeout)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    DECK_STORE.mkdir(parents=True, exist_ok=True)
    key = deck_key(text)
    stored = DECK_STORE / f"{key}.json"
    with open(DECK_STORE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.is_file():
            record = json.loads(stored.read_text())
            (folder / f"{name}.sp").write_text(text)
            (folder / f"{name}.log").write_text(f"figures taken from the same deck run in {record['folder']}\n")
            return record["figures"]
        figures = _run_deck(folder, name, text, timeout)
        partial = stored.with_suffix(".part")
        partial.write_text(json.dumps({"folder": str(folder), "figures": figures}))
        partial.replace(stored)
        return figures


def _run_deck(folder, name, text, timeout):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck} ran past {timeout} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lstrip().startswith("Error")]
    if errors:
        raise BenchError(f"ngspice reported {errors[0]!r} on {deck}, see {log}")
    figures = "\n".join(line for line in result.stdout.splitlines() if line.startswith("figure "))
    if not figures:
        raise BenchError(f"{deck} printed no figures, see {log}")
    return read_figures(figures.replace("figure ", ""))


def run_decks(jobs, workers=None):
    """Run (folder, name, text) jobs, one ngspice thread each, and keep their order."""
    workers = workers or max(1, min(len(jobs), int(os.environ.get("EISCAP_WORKERS", "4"))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_deck(*job), jobs))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
