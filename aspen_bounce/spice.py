"""Deck rendering, cache keys and the ngspice run pool."""

import functools
import hashlib
import heapq
import itertools
import json
import math
import multiprocessing
import os
import re
import select
import shutil
import signal
import string
import subprocess
import tempfile
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

import jinja2

KIT = "ihp-sg13g2"
DECKS = Path(__file__).parent / "decks"

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)\s*$")
ERROR_LINE = re.compile(
    r"^\s*error|error:|fatal|timestep too small|doanalyses|simulation\(s\) aborted"
    r"|failed|not a valid .* line",
    re.IGNORECASE,
)
# ngspice falls back from Newton to gmin stepping, then source stepping, then a transient op.
# A fallback that failed is harmless once a later one prints its completion.
FALLBACK_FAILED = re.compile(r"^\s*warning:\s*(dynamic gmin|true gmin|spice3 gmin|source) stepping failed\s*$",
                             re.IGNORECASE)
FALLBACK_DONE = re.compile(r"^\s*note:\s*(\w+ )?(gmin|source) stepping completed\s*$"
                           r"|^\s*note:\s*transient op finished successfully\s*$", re.IGNORECASE)
CONTROL = re.compile(r"^\s*\.control\b(.*?)^\s*\.endc\b", re.IGNORECASE | re.MULTILINE | re.DOTALL)
ONE_THREAD = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)

LIB_CALL = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)", re.IGNORECASE)
LIB_START = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
LIB_END = re.compile(r"^\s*\.endl\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)
OSDI = re.compile(r"""^\s*osdi\s+(['"]?)(\S+?)\1\s*$""", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


@dataclass
class Deck:
    """A deck and what it prints. A deck with waves also writes WAVES_FILE with wrdata and
    wr_singlescale: a time column, then one column a wave in the order named."""
    name: str
    text: str
    expected: list[str]
    waves: tuple = ()


# Rendering

@functools.cache
def _environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(DECKS),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )


def render(template: str, **context) -> str:
    return _environment().get_template(template).render(**context)


# Subcircuit extraction

def _cards(lines):
    """(first line, last line, joined text) of every card, comments left out."""
    cards = []
    for index, raw in enumerate(lines):
        line = raw.strip()
        if line.startswith("+"):
            if not cards:
                raise SpiceError(f"continuation line {index + 1} has nothing to continue")
            first, _, joined = cards[-1]
            cards[-1] = (first, index, joined + " " + line[1:].strip())
        elif line and not line.startswith("*"):
            cards.append((index, index, line))
    return cards


def _callee(card):
    card = re.sub(r"\s[$;].*$", "", card)
    words = re.sub(r"\s*=\s*", "=", card).split()
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        if word.lower() != "params:":
            positional.append(word)
    if not positional:
        raise SpiceError(f"instance without a subcircuit name: {card!r}")
    return positional[-1].lower()


def subcircuits(netlist_text: str, names: list[str]) -> str:
    lines = netlist_text.splitlines()
    blocks = {}
    current = None
    for first, last, card in _cards(lines):
        keyword = card.split()[0].lower()
        if keyword == ".subckt":
            if current:
                raise SpiceError(f".subckt inside {current[0]} is not supported")
            words = card.split()
            if len(words) < 2:
                raise SpiceError(f".subckt without a name on line {first + 1}")
            current = (words[1].lower(), first, [])
        elif keyword == ".ends":
            if not current:
                raise SpiceError(f".ends without .subckt on line {first + 1}")
            name, start, callees = current
            if name in blocks:
                raise SpiceError(f"subcircuit {name} is defined twice")
            blocks[name] = ("\n".join(lines[start:last + 1]), callees)
            current = None
        elif current and keyword.startswith("x"):
            current[2].append(_callee(card))
    if current:
        raise SpiceError(f"subcircuit {current[0]} has no .ends")

    # Depth first, callees before callers
    order = []
    visiting = set()

    def visit(name):
        if name in order or name not in blocks:
            return
        if name in visiting:
            raise SpiceError(f"subcircuit {name} instantiates itself")
        visiting.add(name)
        for callee in blocks[name][1]:
            visit(callee)
        visiting.discard(name)
        order.append(name)

    for name in names:
        if name.lower() not in blocks:
            raise SpiceError(f"subcircuit {name} is not defined in the netlist")
        visit(name.lower())
    return "\n\n".join(blocks[name][0] for name in order) + "\n"


# Cache key

def _pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root)


@functools.lru_cache(maxsize=None)
def _read_stamped(path, stamp):
    data = Path(path).read_bytes()
    return data.decode("utf-8", errors="replace"), hashlib.sha256(data).hexdigest()


def _read(path):
    """Text and SHA-256 of a file, kept while its size and mtime stay the same."""
    try:
        status = os.stat(path)
    except OSError as error:
        raise SpiceError(f"can't read {path}: {error.strerror}") from None
    return _read_stamped(str(path), (status.st_ino, status.st_size, status.st_mtime_ns))


@functools.cache
def _ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"ngspice -v did not run: {error}") from None
    if result.returncode:
        raise SpiceError(f"ngspice -v exited with status {result.returncode}")
    return result.stdout + result.stderr


def _locate(reference, base, models_dir):
    name = reference.strip("\"'")
    path = Path(name)
    if path.is_absolute():
        candidates = [path]
    else:
        candidates = [base / name, models_dir / name]
    for candidate in candidates:
        if candidate.is_file():
            return candidate
    raise SpiceError(f"model file {name} not found in {models_dir}")


def _section(text, section, path):
    body = []
    inside = False
    for line in text.splitlines():
        if inside:
            if LIB_END.match(line):
                return "\n".join(body)
            body.append(line)
        else:
            start = LIB_START.match(line)
            inside = bool(start) and start[1].strip("\"'").lower() == section
    if inside:
        raise SpiceError(f"section {section} in {path} has no .endl")
    raise SpiceError(f"section {section} not found in {path}")


def _reach(text, base, models_dir, files, sections):
    """Append (path, digest) of every model file that text reaches, in reading order."""
    for line in text.splitlines():
        call = LIB_CALL.match(line)
        include = None if call else INCLUDE.match(line)
        if call:
            path = _locate(call[1], base, models_dir)
            section = call[2].strip("\"'").lower()
            content, digest = _read(path)
            if path not in files:
                files[path] = digest
            if (path, section) not in sections:
                sections.add((path, section))
                _reach(_section(content, section, path), path.parent, models_dir, files, sections)
        elif include:
            path = _locate(include[1], base, models_dir)
            if path not in files:
                content, digest = _read(path)
                files[path] = digest
                _reach(content, path.parent, models_dir, files, sections)


def _osdi_files(spiceinit_text):
    paths = []
    for line in spiceinit_text.splitlines():
        match = OSDI.match(line)
        if match:
            template = string.Template(match[2])
            try:
                paths.append(Path(template.substitute(PDK_ROOT=str(_pdk_root()), PDK=KIT)))
            except (KeyError, ValueError) as error:
                raise SpiceError(f"can't expand the OSDI path {match[2]}: {error}") from None
    return paths


def environment(text: str, models_dir: Path, spiceinit: Path) -> tuple:
    """What a deck's results depend on besides its own text: its model files, the .spiceinit,
    the OSDI files that loads and `ngspice -v`, as (label, name, digest) entries."""
    models_dir = Path(models_dir)
    entries = []
    files = {}
    _reach(text, models_dir, models_dir, files, set())
    for path, digest in files.items():
        try:
            name = path.relative_to(models_dir).as_posix()
        except ValueError:
            name = path.name
        entries.append(("model", name, digest))

    spiceinit_text, digest = _read(spiceinit)
    entries.append(("spiceinit", "", digest))
    for path in _osdi_files(spiceinit_text):
        if not path.is_file():
            raise SpiceError(f"OSDI file {path} loaded by {spiceinit} not found")
        entries.append(("osdi", path.name, _read(path)[1]))

    entries.append(("ngspice", "", hashlib.sha256(_ngspice_version().encode()).hexdigest()))
    return tuple(entries)


def key_of(text: str, entries: tuple) -> str:
    key = hashlib.sha256()
    for label, name, digest in (("deck", "", hashlib.sha256(text.encode()).hexdigest()), *entries):
        key.update(f"{label}\0{name}\0{digest}\n".encode())
    return key.hexdigest()


def cache_key(text: str, models_dir: Path, spiceinit: Path) -> str:
    return key_of(text, environment(text, models_dir, spiceinit))


# Log parsing

def _same_value(tokens):
    """The value that every printed token agrees with, or None.

    meas prints seven digits and echo of $&name six, so one value often appears twice at two
    precisions. Tokens agree when the finest lies within half a unit of the last digit of each.
    """
    try:
        numbers = [Decimal(token) for token in tokens]
    except InvalidOperation:
        return None
    finest = min(numbers, key=lambda number: number.as_tuple().exponent)
    for number in numbers:
        if not number.is_finite():
            return None
        if abs(finest - number) > Decimal(1).scaleb(number.as_tuple().exponent) / 2:
            return None
    value = float(finest)
    return value if math.isfinite(value) else None


def values_from_log(log_text: str, expected: list[str]) -> dict[str, float]:
    """Expected values printed in an ngspice log, or SpiceError on any failure in it."""
    problems = []
    unresolved = None
    for line in log_text.splitlines():
        if FALLBACK_FAILED.match(line):
            unresolved = line.strip()
        elif FALLBACK_DONE.match(line):
            unresolved = None
        elif ERROR_LINE.search(line):
            problems.append(line.strip())
    # spice3 source stepping (srcsteps > 1) prints no completion, so such a deck fails here
    if unresolved:
        problems.append(f"{unresolved}, and no later fallback completed")
    if len(problems) > 3:
        problems = problems[:3] + [f"and {len(problems) - 3} more error lines"]

    printed = {}
    garbled = {}
    for line in log_text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            printed.setdefault(match[1], []).append(match[2])
            continue
        match = ASSIGNMENT.match(line)
        if match and match[1] in expected:
            garbled.setdefault(match[1], match[2])

    values = {}
    for name in expected:
        tokens = printed.get(name)
        if name in garbled:
            problems.append(f"{name} printed as {garbled[name]!r}, not a finite number")
        elif not tokens:
            problems.append(f"{name} not printed")
        else:
            value = _same_value(tokens)
            if value is None:
                problems.append(f"{name} printed as {', '.join(tokens)}")
            else:
                values[name] = value
    if problems:
        raise SpiceError("; ".join(problems))
    return values


WAVES_FILE = "waves.dat"
TIME = "time"


def waves_from_file(path, names):
    """{time: [...], name: [...]} from a wrdata file whose columns are time and then names."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SpiceError(f"no waves written ({error.strerror})") from None
    if len(rows) < 2:
        raise SpiceError(f"{len(rows)} rows of waves written, not two or more")
    columns = [[] for _ in range(len(names) + 1)]
    for number, row in enumerate(rows, 1):
        if len(row) != len(columns):
            raise SpiceError(f"waves row {number} has {len(row)} columns, not {len(columns)}")
        for column, token in zip(columns, row):
            try:
                value = float(token)
            except ValueError:
                raise SpiceError(f"waves row {number} holds {token!r}, not a number") from None
            if not math.isfinite(value):
                raise SpiceError(f"waves row {number} holds {token!r}, not a finite number")
            column.append(value)
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise SpiceError("the time column of the waves does not rise")
    return dict(zip((TIME, *names), columns))


def check_threads(deck: Deck):
    blocks = CONTROL.findall(deck.text)
    if not any(ONE_THREAD.search(block) for block in blocks):
        raise SpiceError(f"{deck.name}: the .control block does not set num_threads=1")


# Worker side

_folder = None
_child = None


def _stop_worker(signum, frame):
    # A stopped run must not leave ngspice behind: its process group is its own
    if _child is not None and _child.poll() is None:
        try:
            os.killpg(_child.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    os._exit(128 + signum)


def _start_worker(counter, run_dir):
    global _folder
    signal.signal(signal.SIGTERM, _stop_worker)
    signal.signal(signal.SIGINT, _stop_worker)
    with counter.get_lock():
        number = counter.value
        counter.value += 1
    _folder = Path(run_dir) / f"w{number}"
    _folder.mkdir(parents=True, exist_ok=True)


def _ngspice(arguments, **streams):
    global _child
    _child = subprocess.Popen(["ngspice", *arguments], cwd=_folder,
                              env=dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1"),
                              start_new_session=True, **streams)
    return _child


def _kill(process):
    if process.poll() is None:
        os.killpg(process.pid, signal.SIGKILL)
    process.wait()


def _keep_failed(stem, files):
    """Copy a failed run's deck and log past the next run in this folder."""
    failed = _folder.parent / "failed"
    failed.mkdir(parents=True, exist_ok=True)
    for source, suffix in files:
        shutil.copyfile(source, failed / f"{stem}{suffix}")
    return failed / f"{stem}.log"


def _run_deck(deck, spiceinit, guard_s):
    deck_path = _folder / "deck.sp"
    log_path = _folder / "deck.log"
    deck_path.write_text(deck.text)
    shutil.copyfile(spiceinit, _folder / ".spiceinit")
    waves_path = _folder / WAVES_FILE
    waves_path.unlink(missing_ok=True)

    problems = []
    with log_path.open("wb") as log:
        try:
            process = _ngspice(["-b", deck_path.name], stdin=subprocess.DEVNULL, stdout=log,
                               stderr=subprocess.STDOUT)
        except OSError as error:
            problems.append(f"ngspice did not start: {error}")
        else:
            try:
                status = process.wait(timeout=guard_s)
            except subprocess.TimeoutExpired:
                _kill(process)
                problems.append(f"killed after the {guard_s} s wall-clock guard")
            else:
                if status:
                    problems.append(f"ngspice exit status {status}")

    values = None
    try:
        values = values_from_log(log_path.read_text(errors="replace"), deck.expected)
        if deck.waves and not problems:
            values |= waves_from_file(waves_path, deck.waves)
    except SpiceError as error:
        problems.append(str(error))
    if not problems:
        return values
    log = _keep_failed(deck.name.replace("/", "_"), [(deck_path, ".sp"), (log_path, ".log")])
    raise SpiceError(f"{deck.name}: {'; '.join(problems)} (log {log})")


# Sessions: one ngspice process in pipe mode runs a search's steps on a circuit loaded once

SESSION_JOIN = "\n* session step\n"
READY = "@@ready"


@dataclass
class SessionTask:
    """A search whose steps are run in one ngspice process.

    base is the circuit, loaded once. search is a picklable object whose run(step) calls
    step(text, expected) for each step and returns the search's result. A step is cached under
    the key of the base and the step's text together, so a step is run again only when what
    it simulates changed.
    """
    name: str
    base: Deck
    search: object


@dataclass
class SessionResult:
    value: object
    steps: int
    hits: int
    loads: int


class _Session:
    def __init__(self, base, spiceinit, guard_s):
        self.base = base
        self.guard_s = guard_s
        self.count = 0
        self.deck_path = _folder / "session.sp"
        self.log_path = _folder / "session.log"
        self.deck_path.write_text(base.text)
        shutil.copyfile(spiceinit, _folder / ".spiceinit")
        self.log = self.log_path.open("w")
        try:
            self.process = _ngspice(["-p", self.deck_path.name], stdin=subprocess.PIPE,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except OSError as error:
            raise SpiceError(f"{base.name}: ngspice did not start: {error}") from None
        self.buffer = b""
        loaded = self._exchange(f"echo {READY}", READY)
        self._check(loaded, [], "loading the circuit")

    def _fail(self, problem):
        _kill(self.process)
        self.log.close()
        log = _keep_failed(self.base.name.replace("/", "_"), [(self.deck_path, ".sp"), (self.log_path, ".log")])
        raise SpiceError(f"{self.base.name}: {problem} (log {log})")

    def _check(self, output, expected, where):
        try:
            return values_from_log(output, expected)
        except SpiceError as error:
            self._fail(f"{where}: {error}")

    def _exchange(self, commands, sentinel):
        """Send commands and read until the sentinel line, within the wall-clock guard."""
        try:
            self.process.stdin.write(f"{commands}\n".encode())
            self.process.stdin.flush()
        except OSError:
            self._fail("ngspice closed its input")
        deadline = time.monotonic() + self.guard_s
        lines = []
        while True:
            while b"\n" in self.buffer:
                raw, self.buffer = self.buffer.split(b"\n", 1)
                line = raw.decode(errors="replace").rstrip("\r")
                self.log.write(line + "\n")
                if line.strip() == sentinel:
                    return "\n".join(lines)
                lines.append(line)
            left = deadline - time.monotonic()
            if left <= 0:
                self._fail(f"killed after the {self.guard_s} s wall-clock guard")
            ready, _, _ = select.select([self.process.stdout], [], [], left)
            if not ready:
                continue
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                self.process.wait()
                self._fail(f"ngspice ended with status {self.process.returncode} in the middle of a step")
            self.buffer += chunk

    def step(self, text, expected):
        self.count += 1
        sentinel = f"@@step{self.count}"
        self.log.write(f"* step {self.count}\n")
        output = self._exchange(f"{text.rstrip()}\necho {sentinel}", sentinel)
        return self._check(output, expected, f"step {self.count}")

    def close(self):
        try:
            self.process.stdin.write(b"quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=self.guard_s)
        except (OSError, subprocess.TimeoutExpired):
            pass
        _kill(self.process)
        self.log.close()


def _run_session(task, entries, cache_dir, spiceinit, guard_s):
    cache = _Cache(cache_dir)
    session = None
    counts = {"steps": 0, "hits": 0}

    def step(text, expected):
        counts["steps"] += 1
        key = key_of(task.base.text + SESSION_JOIN + text, entries)
        values = cache.get(key, expected)
        if values is not None:
            counts["hits"] += 1
            return values
        nonlocal session
        if session is None:
            session = _Session(task.base, spiceinit, guard_s)
        values = session.step(text, expected)
        cache.put(key, f"{task.name}/{counts['steps']}", values)
        return values

    try:
        value = task.search.run(step)
    finally:
        if session is not None:
            session.close()
    return SessionResult(value, counts["steps"], counts["hits"], int(session is not None))


# Pool and cache

class _Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def get(self, key, expected, waves=()):
        try:
            entry = json.loads((self.folder / f"{key}.json").read_text())
            values = entry["values"]
            if entry["key"] != key:
                return None
            found = {name: values[name] for name in expected}
            columns = {name: values[name] for name in ((TIME, *waves) if waves else ())}
        except (OSError, ValueError, KeyError, TypeError):
            return None
        for value in found.values():
            if type(value) not in (int, float) or not math.isfinite(value):
                return None
        for column in columns.values():
            if (not isinstance(column, list) or len(column) != len(columns[TIME])
                    or not all(type(value) in (int, float) and math.isfinite(value) for value in column)):
                return None
        return {name: float(value) for name, value in found.items()} | {
            name: [float(value) for value in column] for name, column in columns.items()}

    def put(self, key, name, values):
        self.folder.mkdir(parents=True, exist_ok=True)
        entry = {"deck": name, "key": key, "values": values}
        with tempfile.NamedTemporaryFile("w", dir=self.folder, suffix=".tmp", delete=False) as temporary:
            json.dump(entry, temporary, indent=1)
        os.chmod(temporary.name, 0o644)
        os.replace(temporary.name, self.folder / f"{key}.json")


def stop_on_sigterm():
    """Make a SIGTERM stop this process as Ctrl-C does, so that a Runner's workers stop with it."""
    def interrupt(signum, frame):
        raise KeyboardInterrupt(f"signal {signum}")
    signal.signal(signal.SIGTERM, interrupt)


def drive(flows, answer, isolate=False):
    """Run flows one batch at a time, answering each task with answer(task); for tests and fakes.

    A flow is a generator that yields a list of tasks and is sent their results in the same order.
    Returns {key: what the flow returned}, or with isolate (done, {key: failure}) where a SpiceError
    or ValueError ends its own flow only, as Runner.drive does.
    """
    done, ended = {}, {}
    for key, flow in flows.items():
        try:
            batch = next(flow)
            while True:
                batch = flow.send([answer(task) for task in batch])
        except StopIteration as stop:
            done[key] = stop.value
        except (SpiceError, ValueError) as error:
            if not isolate:
                raise
            ended[key] = str(error)
    return (done, ended) if isolate else done


class Runner:
    """Runs decks and session tasks on a pool of workers, each ngspice run with one thread.

    `with runner:` keeps one pool open across calls, so that the flows of a whole corner share
    its workers. Ctrl-C, or a SIGTERM after stop_on_sigterm(), stops the workers and their ngspice
    runs; what finished is cached.
    """

    def __init__(self, cache_dir="build/cache", run_dir="build/run", workers=None,
                 models_dir=None, spiceinit=None, guard_s=3600, log=print):
        ngspice_dir = None
        if models_dir is None or spiceinit is None:
            ngspice_dir = _pdk_root() / KIT / "libs.tech" / "ngspice"
        self.cache_dir = Path(cache_dir)
        self.run_dir = Path(run_dir)
        self.workers = workers or len(os.sched_getaffinity(0))
        self.models_dir = Path(models_dir) if models_dir else ngspice_dir / "models"
        self.spiceinit = Path(spiceinit) if spiceinit else ngspice_dir / ".spiceinit"
        self.guard_s = guard_s
        self.log = log
        self.cache = _Cache(self.cache_dir)
        self.pool = None
        self.counts = dict.fromkeys(("decks", "deck_hits", "sessions", "steps", "step_hits", "loads"), 0)
        self._entries = {}

    def __enter__(self):
        if self.pool is None:
            context = multiprocessing.get_context("fork")
            self.pool = ProcessPoolExecutor(max_workers=self.workers, mp_context=context,
                                            initializer=_start_worker,
                                            initargs=(context.Value("i", 0), str(self.run_dir)))
        return self

    def __exit__(self, kind, error, trace):
        self.close(stop=kind is not None)

    def close(self, stop=False):
        pool, self.pool = self.pool, None
        if pool is None:
            return
        if stop:
            # SIGTERM makes each worker kill its ngspice process group and exit at once
            for process in list((pool._processes or {}).values()):
                if process.is_alive():
                    process.terminate()
            pool.shutdown(wait=True, cancel_futures=True)
        else:
            pool.shutdown(wait=True)

    def _environment(self, text):
        # Decks of one corner share their .lib lines, so the model files are hashed once
        lines = tuple(line for line in text.splitlines() if LIB_CALL.match(line) or INCLUDE.match(line))
        if lines not in self._entries:
            self._entries[lines] = environment(text, self.models_dir, self.spiceinit)
        return self._entries[lines]

    def _check(self, task):
        """(values, None) for a cached deck, else (None, its cache key); None for a session task."""
        if isinstance(task, SessionTask):
            check_threads(task.base)
            self.counts["sessions"] += 1
            return None, None
        check_threads(task)
        key = key_of(task.text, self._environment(task.text))
        self.counts["decks"] += 1
        values = self.cache.get(key, task.expected, task.waves)
        if values is not None:
            self.counts["deck_hits"] += 1
        return values, key

    def _submit(self, task):
        if isinstance(task, SessionTask):
            return self.pool.submit(_run_session, task, self._environment(task.base.text),
                                    str(self.cache_dir), str(self.spiceinit), self.guard_s)
        return self.pool.submit(_run_deck, task, str(self.spiceinit), self.guard_s)

    def drive(self, flows, label="", progress=None, total=None, first=(), isolate=False):
        """Run flows side by side on the pool; each flow goes on as soon as its own batch is done.

        A flow yields a list of tasks (Deck or SessionTask) and is sent their results: values
        for a deck, the search's result for a session task. No more tasks are handed to the pool
        than it has workers. The next one goes to a flow named in first, then to the flow that
        has come furthest along its own batches, so that long chains of batches (a noise table's
        searches, a grid refined round after round) finish early rather than last. After a
        failure no flow goes on; the runs already started finish and are cached, and SpiceError
        names every failure. With isolate, a failure ends only its own flow: the others go on, and
        drive returns (done, {key: the failure}) instead of raising.
        """
        if self.pool is None:
            with self:
                return self.drive(flows, label, progress, total, first, isolate)
        flows = dict(flows)
        done, failures, ended = {}, [], {}
        batches, depth = {}, dict.fromkeys(flows, 0)
        ready, running = [], {}
        order = itertools.count()
        finished = hits = 0
        report = progress or (lambda name, finished, hits: self.log(
            f"{label} {finished} done, {hits} from cache: {name}".lstrip()))

        def advance(key, results):
            nonlocal finished, hits
            while True:
                try:
                    batch = next(flows[key]) if results is None else flows[key].send(results)
                except StopIteration as stop:
                    done[key] = stop.value
                    return
                except (ValueError, SpiceError) as error:
                    # A measure that fails on its results, such as an output that did not settle
                    if not isolate:
                        raise
                    ended.setdefault(key, str(error))
                    return
                if not isinstance(batch, list):
                    raise SpiceError(f"flow {key!r} yielded {type(batch).__name__}, not a list of tasks")
                depth[key] += 1
                slots = [None] * len(batch)
                open_count = 0
                for position, task in enumerate(batch):
                    value, deck_key = self._check(task)
                    if value is not None:
                        slots[position] = value
                        finished += 1
                        hits += 1
                        report(task.name, finished, hits)
                    else:
                        heapq.heappush(ready, (key not in first, -depth[key], next(order), key, position, task,
                                               deck_key))
                        open_count += 1
                if open_count:
                    batches[key] = [slots, open_count]
                    return
                results = slots

        def fill():
            while ready and len(running) < self.workers and not failures:
                _, _, _, key, position, task, deck_key = heapq.heappop(ready)
                if key in ended:
                    continue
                running[self._submit(task)] = (key, position, task, deck_key)

        for key in list(flows):
            advance(key, None)
        fill()
        while running:
            finished_futures, _ = wait(list(running), return_when=FIRST_COMPLETED)
            for future in finished_futures:
                key, position, task, deck_key = running.pop(future)
                finished += 1
                try:
                    result = future.result()
                except SpiceError as error:
                    if isolate:
                        ended.setdefault(key, str(error))
                        batches.pop(key, None)
                    else:
                        failures.append(str(error))
                    report(task.name, finished, hits)
                    continue
                except Exception as error:
                    failures.append(f"{task.name}: worker failed: {error!r}")
                    report(task.name, finished, hits)
                    continue
                if isinstance(task, SessionTask):
                    self.counts["steps"] += result.steps
                    self.counts["step_hits"] += result.hits
                    self.counts["loads"] += result.loads
                    hits += result.hits == result.steps
                    value = result.value
                else:
                    self.cache.put(deck_key, task.name, result)
                    value = result
                report(task.name, finished, hits)
                if key in ended:
                    continue
                slots = batches[key]
                slots[0][position] = value
                slots[1] -= 1
                if slots[1] == 0 and not failures:
                    del batches[key]
                    advance(key, slots[0])
            fill()
        if failures:
            counted = (f"{len(failures)} of {total} decks" if total is not None
                       else f"{len(failures)} run{'s' if len(failures) > 1 else ''}")
            raise SpiceError(f"{counted} failed:\n" + "\n".join(failures))
        if isolate:
            return done, ended
        return done

    def run(self, decks: list[Deck], label: str = "") -> list[dict[str, float]]:
        for deck in decks:
            check_threads(deck)
        total = len(decks)

        def flow():
            return (yield list(decks))

        def progress(name, finished, hits):
            self.log(f"{label} {finished}/{total} decks, {hits} from cache: {name}".lstrip())

        return self.drive({"run": flow()}, label, progress, total=total)["run"]
