# Fill before detailed routing

# Place the fill cells here rather than after routing, where the stock flow
# puts them, so the router sees them. The stock fill step then finds the
# rows full and places none.
filler_placement $::env(FILL_CELLS)
check_placement
