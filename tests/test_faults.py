"""The damage catalogue (Iltri specification, section 4.9) as data: every
fault applied in CI names its patch and the test that applies it; the patch
says in its first lines that it is a deliberate test bug; the test exists."""
from __future__ import annotations

import pytest

from iltri import unmet
from iltri.spec import ROOT, spec

CATALOGUE = unmet.fault_catalogue()
SPEC_FAULTS = {f["id"]: f for f in spec()["faults"]}


def _caught(f):
    c = f["caught_by"]
    return sorted(c) if isinstance(c, list) else [c]


@pytest.mark.parametrize("fault", CATALOGUE, ids=[f["id"] for f in CATALOGUE])
def test_catalogue_entry(fault, request):
    assert fault["id"] in SPEC_FAULTS, f"{fault['id']} is not a fault of the specification"
    assert _caught(fault) == _caught(SPEC_FAULTS[fault["id"]])
    patch = ROOT / fault["patch"]
    assert patch.is_file(), patch
    head = "\n".join(patch.read_text().splitlines()[:3]).lower()
    assert "deliberate test bug" in head, f"{patch}: first lines must say it is a deliberate test bug"
    nodeid = fault["test"]
    collected = {i.nodeid for i in request.session.items}
    assert nodeid in collected, f"{nodeid} not collected"
