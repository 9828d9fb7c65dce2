# The rows are filled ahead of the detailed router, so that its final check
# covers the fill cells too. The flow's own fill step then finds no gaps.
filler_placement $::env(FILL_CELLS)
