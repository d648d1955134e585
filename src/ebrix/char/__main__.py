from __future__ import annotations

import argparse
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ebrix.cells import GENERATORS
from ebrix.char.characterise import CharacterisationError, characterise
from ebrix.char.sequential import Flop, characterise_flop
from ebrix.char.liberty import LibertyError, library_name, liberty_text
from ebrix.char.reduce import ReductionError
from ebrix.char.views import ViewError, cell_view, corners
from ebrix.spice.ngspice import NgspiceError

LIBRARY = "ebrix_sc7t"
FAILURES = (CharacterisationError, LibertyError, NgspiceError, ReductionError, ViewError)


def characterised() -> list:
    """The cells in the Liberty: every cell the library draws."""
    return list(GENERATORS)


def job(name: str, corner_name: str, root: str, limits: str):
    generator = next(g for g in characterised() if g.NAME == name)
    cell = cell_view(generator, Path(root))
    corner = corners(Path(limits))[corner_name]
    run_dir = Path(root) / "build" / "char" / f"{name}.{corner_name}"
    if hasattr(generator, "FLOP"):
        return characterise_flop(cell, corner, run_dir, Flop(**generator.FLOP))
    return characterise(cell, corner, run_dir)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ebrix.char", description="characterise ebrix_sc7t and write its Liberty")
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--limits", default="signoff/ebrix_sc7t.limits.toml", help="the locked file with the corners")
    parser.add_argument("--out", default="lib/lib", help="folder for LIBRARY__CORNER.lib")
    parser.add_argument("--jobs", type=int, default=None, help="worker processes (default: JOBS, else the cores it may use)")
    parser.add_argument("--corner", action="append", help="a corner by full name (default: every corner)")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()
    # the cores this process may run on, which taskset narrows and os.cpu_count() does not
    jobs = args.jobs or int(os.environ.get("JOBS") or 0) or len(os.sched_getaffinity(0))
    started = time.monotonic()
    try:
        known = corners(root / args.limits)
        chosen = args.corner or list(known)
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise ViewError(f"no corner {', '.join(unknown)} in {args.limits}")
        # the flip-flops first: they take longest
        ordered = sorted(characterised(), key=lambda g: not hasattr(g, "FLOP"))
        tasks = [(g.NAME, corner) for g in ordered for corner in chosen]
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            futures = {task: pool.submit(job, *task, str(root), str(root / args.limits)) for task in tasks}
            models = {task: future.result() for task, future in futures.items()}
        out = root / args.out
        out.mkdir(parents=True, exist_ok=True)
        for corner in chosen:
            ordered = [models[(g.NAME, corner)] for g in characterised()]
            path = out / f"{library_name(LIBRARY, known[corner])}.lib"
            path.write_text(liberty_text(LIBRARY, known[corner], ordered))
            print(f"wrote {path}")
    except FAILURES as exc:
        print(f"liberty: {exc}", file=sys.stderr)
        return 2
    for (name, corner), model in models.items():
        if model.largest_load is not None:
            probe = ", ".join(f"{slew:.3g} ns at {load:.4g} pF" for load, slew in model.probe[-2:])
            print(f"{name} at {corner}: largest load {model.largest_load * 1e12:.4g} pF "
                  f"(slowest output slew {probe}), {model.transients} transients")
    transients = sum(m.transients for m in models.values())
    sessions = sum(m.sessions for m in models.values())
    points = sum(m.operating_points for m in models.values())
    print(f"{transients} transients and {points} operating points in {sessions} ngspice sessions, "
          f"{jobs} workers, {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
