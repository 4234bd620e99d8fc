* the block with its port list lost
.subckt lcvco
.ends lcvco
