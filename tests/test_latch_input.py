from pathlib import Path

import pytest

from pamvcocolumn.latch_input import input_stage

CASES = Path(__file__).parent / "cases"


def test_keeps_the_input_stage_of_every_phase():
    text = input_stage(CASES / "phase_latch.spice")
    devices = [line.split()[0] for line in text.splitlines() if line.startswith("XM")]
    assert len(devices) == 35
    assert ".subckt phase_latch_input ring0 ring1 ring2 ring3 ring4 strobe vdd vss" in text
    for kept in ("XMinvp3", "XMtail0", "XMinm4", "XMpredp2"):
        assert kept in devices
    for dropped in ("XMlatm0", "XMprem1", "XMqa2", "XMhd4"):
        assert dropped not in devices


def test_fails_on_a_latch_without_its_input_stage(tmp_path):
    netlist = tmp_path / "phase_latch.spice"
    lines = (CASES / "phase_latch.spice").read_text().splitlines()
    netlist.write_text("\n".join(line for line in lines if not line.startswith("XMtail3")) + "\n")
    with pytest.raises(ValueError):
        input_stage(netlist)
