from ebrix.cells import inv, tap

GENERATORS = [inv, tap]


def by_name() -> dict:
    return {g.NAME: g for g in GENERATORS}
