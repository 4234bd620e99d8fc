"""ringvco as the shared oscillator code sees it."""
from ..osc.blocks import Block

# The ring has no model of its own to include. Its tank is about 40 fF across the outputs, and it is signed off
# on signoff's own extraction, which make check writes under the lcvco build folder.
BLOCK = Block(
    name="ringvco",
    limits="signoff/ringvco.limits.toml",
    netlist=("signoff", "ringvco", "netlists", "ringvco.spice"),
    tank=40e-15,
)
