# lcvco primitive parameters, lengths in um

# spiral:
#   width: 15
