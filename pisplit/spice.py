# ---------------------------------------------------------------------------
# spice.py            ngspice runs, wrdata files and printed figures
# ---------------------------------------------------------------------------

import queue
import re
import shutil
import subprocess
import threading
import time
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    """An ngspice run or one of its output files cannot be trusted."""


# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------

def read_wrdata(path, columns, single_scale=False, complex_data=False):
    """Read an ngspice wrdata file and return (scale, vector, ...) arrays.

    columns is the number of vectors in the file. ngspice repeats the scale
    column before every vector unless `set wr_singlescale` was given, in
    which case pass single_scale=True. With complex_data=True every vector
    is written as a real and an imaginary column and is returned complex.
    """
    path = Path(path)
    if not isinstance(columns, int) or columns < 1:
        raise ValueError(f"columns must be a positive integer, not {columns!r}")
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no wrdata file")

    width = 2 if complex_data else 1
    if single_scale:
        expected = 1 + columns * width
        scales = [0]
    else:
        expected = columns * (1 + width)
        scales = list(range(0, expected, 1 + width))

    # rows
    rows = []
    numbers = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != expected:
            raise SpiceError(f"{path}:{number}: {len(fields)} columns where "
                             f"{expected} were expected: {line.strip()!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a row of numbers: "
                             f"{line.strip()!r}") from None
        numbers.append(number)
    if not rows:
        raise SpiceError(f"{path}: empty wrdata file")

    table = np.array(rows)
    bad = ~np.isfinite(table).all(axis=1)
    if bad.any():
        raise SpiceError(f"{path}:{numbers[int(np.argmax(bad))]}: NaN or infinite value")

    # repeated scales
    for index in scales[1:]:
        if not np.array_equal(table[:, index], table[:, 0]):
            raise SpiceError(f"{path}: scale column {index + 1} differs from column 1, "
                             "so the file does not hold the vectors expected")

    # vectors
    data = np.delete(table, scales, axis=1)
    if complex_data:
        vectors = [data[:, 2 * k] + 1j * data[:, 2 * k + 1] for k in range(columns)]
    else:
        vectors = [data[:, k] for k in range(columns)]
    return (table[:, 0], *vectors)


# ---------------------------------------------------------------------------
# Batch runs
# ---------------------------------------------------------------------------

ERROR_LINES = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"error:", re.IGNORECASE),
    re.compile(r"\bmeas\w*\b.*\bfailed\b", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"doAnalyses", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"instance line, ignored", re.IGNORECASE),
]


# The sign-off's own ngspice settings, for decks that a script runs itself.
# The trim's AC runs have no transient before them, and at -40 C and 1.62 V
# Newton, gmin and source stepping all fail there. ngspice then takes the
# operating point from a transient, 10 us long with every supply on at once
# by default, which can end before the bias has started, so the transient
# runs 100 us with a 10 us supply ramp instead.
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
optran 1 1 1 100n 100u 10u
"""


def log_errors(text):
    """Return the lines of an ngspice log that report a failure."""
    return [line.strip() for line in text.splitlines()
            if any(pattern.search(line) for pattern in ERROR_LINES)]


def run_ngspice(deck_text, workdir, name, timeout=None):
    """Run deck_text as NAME.sp in workdir with `ngspice -b` and return the log.

    Standard output and standard error both go to NAME.log. SpiceError is
    raised when ngspice is missing, exits non-zero, runs past timeout
    seconds, or leaves an error line in the log.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)

    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not on PATH")

    with log.open("w") as stream:
        try:
            result = subprocess.run([executable, "-b", deck.name], cwd=workdir,
                                    stdin=subprocess.DEVNULL, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{deck}: ngspice ran past {timeout} s") from None
        except OSError as error:
            raise SpiceError(f"{deck}: ngspice could not be started: {error}") from None

    text = log.read_text(errors="replace")
    problems = log_errors(text)
    if result.returncode != 0 or problems:
        lines = "\n".join(problems) or "(no error line in the log)"
        raise SpiceError(f"{deck}: ngspice exit status {result.returncode}, "
                         f"see {log}\n{lines}")
    return text


# ---------------------------------------------------------------------------
# Interactive runs
# ---------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, fed command by command.

    The circuit and the kit are read once, which saves about 1.5 s on every
    further analysis, and a search (the trims) can choose each run from the
    last one's result. Every run keeps the process's one mismatch draw.
    The deck is written as NAME.sp in workdir and every line that ngspice
    prints is appended to NAME.log. Use it as a context manager.
    """

    def __init__(self, deck_text, workdir, name, timeout=120):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.deck = self.workdir / f"{name}.sp"
        self.log = self.workdir / f"{name}.log"
        self.timeout = timeout
        self.count = 0
        self.deck.write_text(deck_text)
        self.log.write_text("")

        executable = shutil.which("ngspice")
        if executable is None:
            raise SpiceError("ngspice is not on PATH")
        try:
            self.process = subprocess.Popen(
                [executable, "-p", self.deck.name], cwd=self.workdir, text=True,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                errors="replace", bufsize=1)
        except OSError as error:
            raise SpiceError(f"{self.deck}: ngspice could not be started: {error}") from None
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.run([])

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def run(self, commands):
        """Send commands, wait until ngspice has done them, and return what
        it printed meanwhile. SpiceError on an error line, an exit or a
        time-out."""
        self.count += 1
        marker = f"session_done_{self.count}"
        try:
            for command in commands:
                self.process.stdin.write(command + "\n")
            self.process.stdin.write(f"echo {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise SpiceError(f"{self.deck}: ngspice has exited, see {self.log}") from None

        deadline = time.monotonic() + self.timeout
        printed = []
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.monotonic(), 0))
            except queue.Empty:
                self._keep(printed)
                self.close()
                raise SpiceError(f"{self.deck}: ngspice ran past {self.timeout} s") from None
            if line is None:
                lines = log_errors(self._keep(printed))
                raise SpiceError(f"{self.deck}: ngspice has exited, see {self.log}\n"
                                 + "\n".join(lines or ["(no error line in the log)"]))
            if line.strip() == marker:
                break
            printed.append(line)
        text = self._keep(printed)

        problems = log_errors(text)
        if problems:
            raise SpiceError(f"{self.deck}: error in the run, see {self.log}\n"
                             + "\n".join(problems))
        return text

    def _keep(self, printed):
        text = "".join(printed)
        with self.log.open("a") as stream:
            stream.write(text)
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            try:
                self.process.wait(timeout=10)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

FIGURE = re.compile(r"\s*([A-Za-z_][\w.#]*(?:\([^()\s]*\))?)\s*=(.*)")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
ANNOTATIONS = re.compile(r"(?:\s*[A-Za-z]+=\s*\S+)*\s*")
UNIT = re.compile(r"\s*[A-Za-z]+\.?\s*")


def parse_figures(text, names=None):
    """Read the "name = number" lines of a bench log into a dict.

    ngspice's own notes after the number (at=, targ=, trig=) are allowed.
    A number followed by a single word, as in ngspice's resource report
    ("Stack = 0 bytes."), is not a figure. With names, only those figures
    are read, so a measure repeated in a loop elsewhere in the log does no
    harm. SpiceError is raised for a value that is not a finite number and
    for a name given twice.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.fullmatch(line)
        if match is None:
            continue
        name, rest = match.groups()
        if names is not None and name not in names:
            continue
        value, _, tail = rest.strip().partition(" ")
        if tail and UNIT.fullmatch(tail):
            continue

        if not NUMBER.fullmatch(value) or not ANNOTATIONS.fullmatch(tail):
            raise SpiceError(f"line {number}: figure {name} has no readable "
                             f"number: {line.strip()!r}")
        if not np.isfinite(float(value)):
            raise SpiceError(f"line {number}: figure {name} is out of range: {value}")
        if name in figures:
            raise SpiceError(f"line {number}: figure {name} is given twice")
        figures[name] = float(value)
    return figures
