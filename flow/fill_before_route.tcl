# Fill is placed before detailed routing, because it routes clean there. The flow's own fill step after
# routing then finds the rows full.
filler_placement $::env(FILL_CELLS)
check_placement
