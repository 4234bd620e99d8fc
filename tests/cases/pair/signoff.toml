# DRC and LVS of the pair cells alone, for a design such as ringvco.yaml built into its own folder:
#   make gds netlist CELLS="ring_sub ring_nwell pair_n pair_p" DESIGN=tests/cases/pair/ringvco.yaml BUILD=build-pair
#   signoff run tests/cases/pair/signoff.toml --only drc,lvs -D build=build-pair --out build-pair/signoff
# The ring cells are compared only as subcells of the pairs (signoff/pending, lcvco:lvs:ring_*).
kind = "analog"
kit = "ihp-sg13g2"
name = "pair"

[vars]
build = "build"

[library]
cells = ["pair_n", "pair_p"]
layout = "$build/gds/{cell}.gds"
schematic = "$build/netlist/{cell}.spice"
