from __future__ import annotations

import json
from dataclasses import dataclass


def um(value: float) -> str:
    """A length in um with three decimals, or four where a half grid step needs them."""
    text = f"{value:.4f}"
    if text.endswith("0"):
        text = text[:-1]
    return "0.000" if text in ("-0.000", "-0.0000") else text


@dataclass(frozen=True)
class Finding:
    check: str
    cell: str
    rule: str
    message: str
    pin: str | None = None
    at: tuple[float, float] | None = None

    def line(self) -> str:
        where = f"{self.cell}/{self.pin}" if self.pin else self.cell
        place = f" at {um(self.at[0])},{um(self.at[1])} um" if self.at else ""
        return f"{self.check} {where} {self.rule}: {self.message}{place}"

    def record(self) -> dict:
        return {
            "check": self.check,
            "cell": self.cell,
            "pin": self.pin,
            "rule": self.rule,
            "message": self.message,
            "x_um": round(self.at[0], 4) if self.at else None,
            "y_um": round(self.at[1], 4) if self.at else None,
        }

    def json(self) -> str:
        return json.dumps(self.record())


@dataclass(frozen=True)
class SeamFinding(Finding):
    """A finding of abut: the pair as "A|B" (left and right, or lower and upper), their
    orientations, the rows each takes and the site offset of the upper cell."""
    orientations: str | None = None
    rows: str | None = None
    offset: int | None = None

    def line(self) -> str:
        seam = ""
        if self.orientations:
            seam += f" {self.orientations}"
        if self.rows:
            seam += f" rows {self.rows}"
        if self.offset is not None:
            seam += f" offset {self.offset}"
        place = f" at {um(self.at[0])},{um(self.at[1])} um" if self.at else ""
        return f"{self.check} {self.cell}{seam} {self.rule}: {self.message}{place}"

    def record(self) -> dict:
        return {
            "check": self.check,
            "cell": self.cell,
            "orientations": self.orientations,
            "rows": self.rows,
            "offset": self.offset,
            "rule": self.rule,
            "message": self.message,
            "x_um": round(self.at[0], 4) if self.at else None,
            "y_um": round(self.at[1], 4) if self.at else None,
        }


def sort_key(finding: Finding) -> tuple:
    at = finding.at or (float("-inf"), float("-inf"))
    seam = (getattr(finding, "orientations", None) or "", getattr(finding, "rows", None) or "",
            -(1 << 40) if getattr(finding, "offset", None) is None else finding.offset)
    return (finding.cell, *seam, finding.rule, finding.pin or "", at, finding.message)
