from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

KIT_MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
SENTINEL = "@@ebrix-done"
# any of these in ngspice's answer to a command voids the session
TROUBLE = re.compile(
    r"error|fail|abort|no such|too small|singular|warning|cannot|can't|unknown|not found|undefined",
    re.IGNORECASE,
)
PROMPT = re.compile(r"^ngspice \d+ -> ")
VALUE = re.compile(r"^\s*([A-Za-z_][\w.#]*)\s*=\s*(\S+)\s*$")
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set numdgt=10
set wr_singlescale
"""


class NgspiceError(RuntimeError):
    pass


def ngspice_path() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise NgspiceError("ngspice is not on PATH")
    return path


def kit_models(process: str) -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / KIT_MODELS
    if not path.is_file():
        raise NgspiceError(f"no kit models at {path}")
    return f'.lib "{path}" {process}'


def number(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise NgspiceError(f"ngspice printed {text!r} where a number was due") from None
    if not math.isfinite(value):
        raise NgspiceError(f"ngspice printed {text!r} where a finite number was due")
    return value


class Session:
    """One ngspice process in pipe mode: the deck loads once, then commands run one batch at a time."""

    def __init__(self, run_dir: Path, deck: list[str], name: str = "session"):
        self.run_dir = Path(run_dir)
        self.deck = deck
        self.name = name
        self.process: subprocess.Popen | None = None
        self.transients = 0
        self.operating_points = 0
        self.log: list[str] = []

    def __enter__(self) -> Session:
        self.start()
        return self

    def __exit__(self, *exc) -> None:
        self.close()

    def start(self) -> None:
        executable = ngspice_path()
        stdbuf = shutil.which("stdbuf")
        self.run_dir.mkdir(parents=True, exist_ok=True)
        (self.run_dir / ".spiceinit").write_text(SPICEINIT)
        deck_path = self.run_dir / f"{self.name}.sp"
        deck_path.write_text("\n".join(self.deck) + "\n.end\n")
        # ngspice 45 flushes each line in pipe mode; stdbuf keeps it so should a build buffer its output
        command = ([stdbuf, "-oL", "-eL"] if stdbuf else []) + [executable, "-p", deck_path.name]
        self.process = subprocess.Popen(
            command, cwd=self.run_dir, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1,
        )
        self.command([], what="loading the deck")

    def close(self) -> None:
        if self.process is None:
            return
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
            self.process.wait()
        except (BrokenPipeError, OSError):
            self.process.kill()
            self.process.wait()
        finally:
            (self.run_dir / f"{self.name}.log").write_text("\n".join(self.log) + "\n")
            self.process = None

    def command(self, lines: list[str], what: str = "a command") -> list[str]:
        if self.process is None:
            raise NgspiceError(f"{self.name}: the session is not running")
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines) + f"echo {SENTINEL}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise NgspiceError(f"{self.name}: ngspice ended before {what}") from None
        answer: list[str] = []
        for line in self.process.stdout:
            line = line.rstrip("\n")
            self.log.append(line)
            text = PROMPT.sub("", line)
            if text.strip() == SENTINEL:
                break
            answer.append(line)
        else:
            raise NgspiceError(f"{self.name}: ngspice ended during {what}:\n" + "\n".join(answer[-20:]))
        for line in answer:
            if PROMPT.match(line):
                continue
            if TROUBLE.search(line):
                raise NgspiceError(f"{self.name}: ngspice complained during {what}: {line.strip()}")
        return answer

    def values(self, lines: list[str], names: list[str], what: str = "a measure") -> dict[str, float]:
        answer = self.command(lines + [f"print {name}" for name in names], what=what)
        found: dict[str, float] = {}
        for line in answer:
            match = VALUE.match(PROMPT.sub("", line))
            if match and match.group(1) in names:
                found[match.group(1)] = number(match.group(2))
        missing = [name for name in names if name not in found]
        if missing:
            raise NgspiceError(f"{self.name}: no value for {', '.join(missing)} in {what}")
        return found

    def operating_point(self, alters: list[str], expressions: dict[str, str], what: str) -> dict[str, float]:
        lines = alters + ["op"] + [f"let {name} = {expr}" for name, expr in expressions.items()]
        result = self.values(lines, list(expressions), what=what)
        self.operating_points += 1
        return result

    def transient(self, alters: list[str], step: float, stop: float, max_step: float,
                  vectors: list[str], label: str, measures: list[str] = ()) -> tuple[np.ndarray, dict[str, float]]:
        """Runs one transient; returns its waveforms (time first) and the named measures."""
        path = self.run_dir / f"{label}.txt"
        path.unlink(missing_ok=True)
        lines = alters + [f"tran {step:.6g} {stop:.9g} 0 {max_step:.6g}"]
        lines += [f"meas tran {m}" for m in measures]
        lines += ["wrdata " + path.name + " " + " ".join(vectors)]
        result = self.values(lines, [m.split()[0] for m in measures], what=f"transient {label}")
        self.command(["destroy all"], what=f"clearing transient {label}")
        self.transients += 1
        data = read_waveforms(path, len(vectors))
        path.unlink()
        return data, result


def read_waveforms(path: Path, count: int) -> np.ndarray:
    """wrdata under wr_singlescale: time, then one column per vector."""
    if not path.is_file():
        raise NgspiceError(f"ngspice wrote no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise NgspiceError(f"cannot read the waveform file {path}: {exc}") from None
    if data.shape[0] < 2 or data.shape[1] != count + 1:
        raise NgspiceError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {count + 1} columns")
    if not np.all(np.isfinite(data)):
        raise NgspiceError(f"{path}: a value that is not a finite number")
    return data
