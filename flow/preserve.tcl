# The timing-driven placer removes bias_buffer as redundant, so it is kept as
# the RTL names it. The clock gate needs no such hold, and CTS stops
# (ODB-0370) if it has one.
set_dont_touch [get_cells bias_buffer]
