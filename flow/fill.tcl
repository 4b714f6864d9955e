# Fill goes in before detailed routing, so the router sees it and the
# DRC count covers it.
filler_placement $::env(FILL_CELLS)
check_placement
