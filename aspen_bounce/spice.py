"""Deck rendering, cache keys and the ngspice run pool."""

import functools
import hashlib
import json
import math
import multiprocessing
import os
import re
import shutil
import signal
import string
import subprocess
import tempfile
from concurrent.futures import ProcessPoolExecutor, as_completed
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
    name: str
    text: str
    expected: list[str]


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


def cache_key(text: str, models_dir: Path, spiceinit: Path) -> str:
    models_dir = Path(models_dir)
    key = hashlib.sha256()

    def add(label, name, digest):
        key.update(f"{label}\0{name}\0{digest}\n".encode())

    add("deck", "", hashlib.sha256(text.encode()).hexdigest())

    files = {}
    _reach(text, models_dir, models_dir, files, set())
    for path, digest in files.items():
        try:
            name = path.relative_to(models_dir).as_posix()
        except ValueError:
            name = path.name
        add("model", name, digest)

    spiceinit_text, digest = _read(spiceinit)
    add("spiceinit", "", digest)
    for path in _osdi_files(spiceinit_text):
        if not path.is_file():
            raise SpiceError(f"OSDI file {path} loaded by {spiceinit} not found")
        add("osdi", path.name, _read(path)[1])

    add("ngspice", "", hashlib.sha256(_ngspice_version().encode()).hexdigest())
    return key.hexdigest()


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


def check_threads(deck: Deck):
    blocks = CONTROL.findall(deck.text)
    if not any(ONE_THREAD.search(block) for block in blocks):
        raise SpiceError(f"{deck.name}: the .control block does not set num_threads=1")


# Worker side

_folder = None


def _start_worker(counter, run_dir):
    global _folder
    with counter.get_lock():
        number = counter.value
        counter.value += 1
    _folder = Path(run_dir) / f"w{number}"
    _folder.mkdir(parents=True, exist_ok=True)


def _run_deck(deck, spiceinit, guard_s):
    deck_path = _folder / "deck.sp"
    log_path = _folder / "deck.log"
    deck_path.write_text(deck.text)
    shutil.copyfile(spiceinit, _folder / ".spiceinit")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")

    problems = []
    with log_path.open("wb") as log:
        try:
            process = subprocess.Popen(
                ["ngspice", "-b", deck_path.name],
                cwd=_folder,
                env=environment,
                stdin=subprocess.DEVNULL,
                stdout=log,
                stderr=subprocess.STDOUT,
                start_new_session=True,
            )
        except OSError as error:
            problems.append(f"ngspice did not start: {error}")
        else:
            try:
                status = process.wait(timeout=guard_s)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
                problems.append(f"killed after the {guard_s} s wall-clock guard")
            else:
                if status:
                    problems.append(f"ngspice exit status {status}")

    values = None
    try:
        values = values_from_log(log_path.read_text(errors="replace"), deck.expected)
    except SpiceError as error:
        problems.append(str(error))
    if not problems:
        return values

    # Keep the failed deck past the next run in this folder
    failed = _folder.parent / "failed"
    failed.mkdir(parents=True, exist_ok=True)
    stem = deck.name.replace("/", "_")
    shutil.copyfile(deck_path, failed / f"{stem}.sp")
    shutil.copyfile(log_path, failed / f"{stem}.log")
    raise SpiceError(f"{deck.name}: {'; '.join(problems)} (log {failed / f'{stem}.log'})")


# Pool and cache

class Runner:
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

    def _cached(self, key, deck):
        try:
            entry = json.loads((self.cache_dir / f"{key}.json").read_text())
            values = entry["values"]
            if entry["key"] != key:
                return None
            found = {name: values[name] for name in deck.expected}
        except (OSError, ValueError, KeyError, TypeError):
            return None
        for value in found.values():
            if type(value) not in (int, float) or not math.isfinite(value):
                return None
        return {name: float(value) for name, value in found.items()}

    def _store(self, key, deck, values):
        self.cache_dir.mkdir(parents=True, exist_ok=True)
        entry = {"deck": deck.name, "key": key, "values": values}
        with tempfile.NamedTemporaryFile("w", dir=self.cache_dir, suffix=".tmp",
                                         delete=False) as temporary:
            json.dump(entry, temporary, indent=1)
        os.chmod(temporary.name, 0o644)
        os.replace(temporary.name, self.cache_dir / f"{key}.json")

    def run(self, decks: list[Deck], label: str = "") -> list[dict[str, float]]:
        for deck in decks:
            check_threads(deck)
        keys = [cache_key(deck.text, self.models_dir, self.spiceinit) for deck in decks]

        total = len(decks)
        results = [None] * total
        done = hits = 0

        def progress(deck):
            self.log(f"{label} {done}/{total} decks, {hits} from cache: {deck.name}".lstrip())

        pending = []
        for index, deck in enumerate(decks):
            values = self._cached(keys[index], deck)
            if values is None:
                pending.append(index)
            else:
                results[index] = values
                done += 1
                hits += 1
                progress(deck)
        if not pending:
            return results

        failures = []
        context = multiprocessing.get_context()
        counter = context.Value("i", 0)
        with ProcessPoolExecutor(max_workers=min(self.workers, len(pending)), mp_context=context,
                                 initializer=_start_worker,
                                 initargs=(counter, str(self.run_dir))) as pool:
            futures = {
                pool.submit(_run_deck, decks[index], str(self.spiceinit), self.guard_s): index
                for index in pending
            }
            for future in as_completed(futures):
                index = futures[future]
                deck = decks[index]
                try:
                    values = future.result()
                except SpiceError as error:
                    failures.append(str(error))
                except Exception as error:
                    failures.append(f"{deck.name}: worker failed: {error!r}")
                else:
                    self._store(keys[index], deck, values)
                    results[index] = values
                done += 1
                progress(deck)

        if failures:
            raise SpiceError(f"{len(failures)} of {total} decks failed:\n" + "\n".join(failures))
        return results
