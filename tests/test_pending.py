import tomllib
from pathlib import Path

import pytest

from ebrix.cells import GENERATORS
from ebrix.pending import PendingError, brief_keys, read, rows, wildcard_findings

ROOT = Path(__file__).resolve().parents[1]
BUILT = [g.NAME for g in GENERATORS]


def test_the_project_list_has_no_wildcard_over_a_built_cell():
    assert wildcard_findings(read(ROOT / "signoff" / "pending"), "ebrix_sc7t", BUILT) == []


def test_every_built_cell_is_in_the_signoff_configuration():
    cfg = tomllib.loads((ROOT / "signoff" / "ebrix_sc7t.toml").read_text())
    assert cfg["library"]["cells"] == BUILT


def test_brief_rows_name_no_built_cell():
    short = {b.removeprefix("ebrix_sc7t__") for b in BUILT}
    for key in brief_keys(read(ROOT / "signoff" / "pending")):
        if key.startswith("brief:cell:"):
            assert key.split(":")[2] not in short


@pytest.mark.parametrize("key,hit", [
    ("ebrix_sc7t:drc:*", True),
    ("ebrix_sc7t:drc", True),
    ("ebrix_sc7t:*:x", True),
    ("ebrix_sc7t:lvs:ebrix_sc7t__inv_*", True),
    ("ebrix_sc7t:lvs:ebrix_sc7t__inv_1/*", True),
    ("ebrix_sc7t:liberty:*/present", True),
    ("ebrix_*:drc:*", True),
    ("ebrix_sc7t:spec:inv_*", True),
    ("ebrix_sc7t:abutment:rows*", True),
    ("ebrix_sc7t:rebuilt:lib/*", True),
    ("ebrix_sc7t:logic:corner*", True),
    ("ebrix_sc7t:goals:*", True),
    ("ebrix_sc7t:lvs:*_1", True),
    ("ebrix_sc7t:lvs:ebrix_sc7t_*", True),
    ("ebrix_sc7t:lvs:ebrix_sc7t__*", True),
    ("ebrix_sc7t:lvs:ebrix_sc7t__i*", True),
    ("ebrix_sc7t:lvs:ebrix_sc7t__inv_1x*", True),
    ("ebrix_sc7t:lvs:ebrix_sc7t__j*", False),
    ("ebrix_sc7t:arcs:ebrix_sc7t__dff_dclk_1/*", False),
    ("ebrix_sc7t:arcs:ebrix_sc7t__dff_ppc_1/*", True),
    ("ebrix_sc7t:spec:inv_1_delay", False),
    ("ebrix_sc7t:lvs:ebrix_sc7t__dff_dclk_1*", False),
    ("ebrix_sc7t:lvs:ebrix_sc7t__inv_1", False),
    ("ebrix_sc7t:liberty:run", False),
    ("other_lib:drc:*", False),
    ("brief:cell:*", False),
])
def test_wildcard_rule(key, hit):
    text = f"{key}  a reason of enough words\n"
    assert bool(wildcard_findings(text, "ebrix_sc7t", BUILT)) is hit


def test_garbled_rows_fail():
    with pytest.raises(PendingError, match="reason"):
        rows("ebrix_sc7t:drc:x\n")
    with pytest.raises(PendingError, match="reason"):
        rows("ebrix_sc7t:drc:x too short\n")
    with pytest.raises(PendingError, match="no key"):
        rows("justaword with a long reason here\n")


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="no such file"):
        read(tmp_path / "pending")
