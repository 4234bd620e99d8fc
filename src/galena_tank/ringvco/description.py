"""ringvco as the shared oscillator code sees it."""
from ..osc.blocks import Block

# The ring has no model of its own to include. Its tank is about 40 fF across the outputs, and it is signed off
# on signoff's own extraction.
BLOCK = Block(
    name="ringvco",
    limits="signoff/ringvco.limits.toml",
    netlist=("ringvco", "signoff", "ringvco", "pex", "ringvco.spice"),
    tank=40e-15,
)
