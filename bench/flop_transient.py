import argparse
import sys
import time
from pathlib import Path

from ebrix.char import characterise as char
from ebrix.char import grid
from ebrix.char.views import Cell, corners, subckt_ports
from ebrix.spice.ngspice import Session

CELL = "sky130_fd_sc_hd__dfxtp_1"
PORTS = (("CLK", "INPUT", "SIGNAL"), ("D", "INPUT", "SIGNAL"), ("Q", "OUTPUT", "SIGNAL"),
         ("VPWR", "INOUT", "POWER"), ("VPB", "INOUT", "POWER"), ("VGND", "INOUT", "GROUND"), ("VNB", "INOUT", "GROUND"))


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="time seven-copy transients of the kit's dfxtp_1 as the characteriser runs them")
    parser.add_argument("--root", type=Path, default=Path("."))
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--run", type=Path, default=Path("build/flop_transient"))
    parser.add_argument("--copies", type=int, default=grid.POINTS, help="copies of the flop, one per load")
    args = parser.parse_args(argv)
    netlist = (args.root / "build/extracted" / f"{CELL}.spice").resolve()
    cell = Cell(CELL, PORTS, (), 0.0, netlist, tuple(subckt_ports(netlist, CELL)))
    corner = corners(args.root / "signoff/ebrix_sc7t.limits.toml")[args.corner]
    bench = char.Bench(cell, corner, args.copies)
    loads = [load * char.PF for load in grid.KIT_LOADS[-args.copies:]]
    vdd = corner.vdd
    with Session(args.run, bench.deck(), name=f"{CELL}.{corner.name}") as session:
        for slew in (grid.KIT_SLEWS[0], grid.KIT_SLEWS[-1]):
            # the two windows of a table transient: Q rises at the first clock rise and falls at the second
            ramp = slew * char.NS / char.RAMP_SHARE
            t0 = char.LEAD
            t1 = t0 + 2 * ramp + char.HOLD
            stop = t1 + 2 * ramp + char.HOLD
            low = t0 + ramp + char.HOLD / 2
            alters = [bench.pwl("CLK", [(0, 0.0), (t0, 0.0), (t0 + ramp, vdd), (low, vdd), (low + ramp, 0.0),
                                        (t1, 0.0), (t1 + ramp, vdd)]),
                      bench.pwl("D", [(0, vdd), (low + ramp, vdd), (low + 2 * ramp, 0.0)])]
            alters += bench.loads("Q", loads)
            started = time.monotonic()
            session.transient(alters, char.MAX_STEP, stop + char.LEAD, char.MAX_STEP, bench.vectors(), f"slew-{slew:g}")
            print(f"table: dfxtp_1 x {args.copies} at {corner.name}, input slew {slew:g} ns, window {stop * 1e9:.2f} ns: "
                  f"{time.monotonic() - started:.2f} s", flush=True)
    constraint(bench, args.run, corner)
    return 0


def constraint(bench: char.Bench, run: Path, corner) -> None:
    """A search step of setup: each copy has its own D, falling 10 ps later than the last copy's, before one clock rise."""
    vdd = corner.vdd
    deck = []
    for line in bench.deck():
        words = line.split()
        if words and words[0].startswith("x") and words[-1] == CELL:
            k = int(words[0][1:])
            deck.append(line.replace(" in_d ", f" in_d{k} "))
            deck.append(f"vin_d{k} in_d{k} 0 pwl(0 0 1 0)")
        else:
            deck.append(line)
    ramp = grid.KIT_SLEWS[2] * char.NS / char.RAMP_SHARE
    clock = char.LEAD + 2 * ramp + 0.5e-9
    stop = clock + ramp + 2e-9
    alters = [bench.pwl("CLK", [(0, 0.0), (clock, 0.0), (clock + ramp, vdd)]),
              bench.pwl("D", [(0, 0.0), (1, 0.0)])]
    for k in range(bench.copies):
        start = clock - 0.2e-9 + k * 10e-12
        alters.append(f"alter @vin_d{k}[pwl] = [ 0 0 {start:.9g} 0 {start + ramp:.9g} {vdd:g} ]")
    alters += bench.loads("Q", [grid.KIT_LOADS[2] * char.PF] * bench.copies)
    with Session(run / "constraint", deck, name=f"{CELL}.{corner.name}") as session:
        started = time.monotonic()
        session.transient(alters, char.MAX_STEP, stop, char.MAX_STEP, bench.vectors(), "setup-step")
        print(f"constraint: dfxtp_1 x {bench.copies} at {corner.name}, staggered D, window {stop * 1e9:.2f} ns: "
              f"{time.monotonic() - started:.2f} s", flush=True)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
