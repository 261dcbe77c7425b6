# ----------------------------------------------------------------------------
# test_merge_fingers.py    finger merging and strap insertion
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "extracted_core.spice").read_text()
STRAPS = {"outp": 0.07, "bank_outp": 0.06, "outn": 0.08, "bank_outn": 0.05, "vss_return": 0.1}


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_fingers_merge_with_swapped_diffusions():
    lines, fingers, count = merge_fingers.merge(CASE)
    quad = devices(lines)["X0"]
    assert (fingers, count) == (5, 3)
    # X1 has its drain on dp, so its areas swap before they are summed
    assert quad.split()[1:5] == ["OUTP", "g", "dp", "VSS"]
    assert quad.endswith("l=0.18 w=15 nf=3 ad=3 as=7 pd=12 ps=20")


def test_capacitors_are_kept():
    lines, _, _ = merge_fingers.merge(CASE)
    assert "C0 OUTP VSS 1.5f" in lines


def test_straps_split_plates_and_switches():
    lines, _, _ = merge_fingers.merge(CASE)
    lines, moved = merge_fingers.add_straps(lines, STRAPS)
    assert moved == {"p": [1, 1], "n": [1, 1]}
    assert "Rstrap_outp OUTP OUTP_bank 0.1300" in lines
    assert "Rstrap_outn OUTN OUTN_bank 0.1300" in lines
    assert "Rreturn_p VSS_bankp VSS 0.0500" in lines
    switches = devices(lines)
    assert switches["X5"].split()[1:5] == ["VSS_bankp", "xcbp_gate5", "xcbp_bottom5", "VSS"]
    assert devices(lines)["X3"].split()[1] == "OUTP_bank"


def test_missing_bank_is_an_error():
    lines, _, _ = merge_fingers.merge(CASE.replace("xcbn_", "other_"))
    with pytest.raises(ValueError):
        merge_fingers.add_straps(lines, STRAPS)


def test_straps_follow_the_core_inside_the_macro():
    lines, _, _ = merge_fingers.merge(CASE.replace("xcb", "xcore_xcb"))
    lines, moved = merge_fingers.add_straps(lines, STRAPS, prefix="xcore_")
    assert moved == {"p": [1, 1], "n": [1, 1]}
    assert devices(lines)["X5"].split()[1] == "VSS_bankp"


def test_pin_straps_put_the_tank_nodes_behind_the_pins():
    lines, _, _ = merge_fingers.merge(CASE)
    lines, _ = merge_fingers.add_straps(lines, STRAPS)
    lines = merge_fingers.add_pin_straps(lines, {"pin_outp": 0.07, "pin_outn": 0.06})
    assert lines[1].split()[1:] == ["elkhorn_core", "VDD", "VSS", "OUTP", "OUTN"]
    assert "Rpin_outp OUTP OUTP_tank 0.0700" in lines
    assert "Rpin_outn OUTN OUTN_tank 0.0600" in lines
    assert "Rstrap_outp OUTP_tank OUTP_bank 0.1300" in lines
    assert "C0 OUTP_tank VSS 1.5f" in lines
    assert devices(lines)["X0"].split()[1] == "OUTP_tank"
    # the pins keep nothing but their run
    body = [line for line in lines[2:] if not line.startswith("Rpin_")]
    assert not any({"OUTP", "OUTN"} & set(line.split()) for line in body)
