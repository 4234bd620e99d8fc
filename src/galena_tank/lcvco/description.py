"""lcvco as the shared oscillator code sees it."""
from ..osc.blocks import Block

BLOCK = Block(
    name="lcvco",
    limits="signoff/lcvco.limits.toml",
    netlist=("merged", "lcvco.spice"),
    includes=(("model", "inductor2.lib"),),
    tank=1.8e-12,
)
