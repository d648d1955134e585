from ebrix.cells import buf, dff_ppc, fill, inv, tap, tie

GENERATORS = [inv, tap, buf, tie, fill.FILL_1, fill.FILL_2, dff_ppc]


def by_name() -> dict:
    return {g.NAME: g for g in GENERATORS}


def no_logic() -> set[str]:
    """Cells that hold no device: well taps and fillers."""
    return {g.NAME for g in GENERATORS if getattr(g, "CLASS", "CORE") in ("CORE WELLTAP", "CORE SPACER")}
