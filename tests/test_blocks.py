import os

import pytest

from galena_tank.osc import blocks, ngspice, pnoise, tables, veriloga
from galena_tank.osc.blocks import Block, BlockError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "lcvco.limits.toml")

# a second block, with no spiral model and a 40 fF tank
RING = Block(name="ringvco", limits="signoff/ringvco.limits.toml", netlist=("merged", "ringvco.spice"), tank=40e-15)


def test_lcvco_is_the_default():
    block = blocks.load("lcvco")
    assert blocks.current() == block
    assert block.instance() == "Xdut vdd 0 en vtune b0 b1 b2 b3 outp outn lcvco"
    assert block.bench("tune.sp") == os.path.join(ROOT, "bench", "lcvco", "tune.sp")
    assert block.kick() == pytest.approx(10e-3, rel=1e-12)


def test_unknown_block_fails():
    with pytest.raises(BlockError, match="no block nosuchvco"):
        blocks.load("nosuchvco")


@pytest.mark.parametrize("changes, message", [({"ports": ("VDD", "VSS")}, "ports VDD VSS"),
                                              ({"centre_code": 16}, "centre code 16")])
def test_description_out_of_line_fails(changes, message):
    with pytest.raises(BlockError, match=message):
        Block(**{"name": "x", "limits": "x", "netlist": ("x",), "tank": 1e-12, **changes})


def test_second_block_runs_through_the_shared_decks(tmp_path):
    corner = ngspice.corners(LIMITS)["tt"]
    noise = pnoise.transient_deck("h.spice", "n.spice", 1.2, {"nmos": 2e-23}, block=RING)
    assert "Xdut vdd 0 en vtune b0 b1 b2 b3 outp outn ringvco" in noise
    assert "IKICK outn outp pulse(0 0.0002222 100p" in noise
    assert "inductor2" not in tables.includes(block=RING)
    assert tables.includes(block=RING).endswith(os.path.abspath(os.path.join("build", "merged", "ringvco.spice")))
    model = veriloga.deck("ringvco.osdi", 0, 7, 0.6, block=RING)
    assert ".model vco ringvco corner=0" in model and "NVCO vdd 0 en vtune b0 b1 b2 b3 outp outn vco" in model

    # its own table bench, from a folder of its own
    (tmp_path / "tune_table.sp").write_text("* ring table\n@MODELS@\n@INCLUDES@\nVDD vdd 0 @VDD@\n"
                                            "VTUNE vtune 0 @VTUNE_SOURCE@\n.control\n@RUNS@\n.endc\n.end\n")
    ring = Block(**{**RING.__dict__, "benches": str(tmp_path)})
    deck = tables.ramp_deck(corner, block=ring)
    assert "ringvco.spice" in deck and "inductor2" not in deck and "wave_15.txt" in deck
