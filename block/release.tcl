# the power connection skips dont_touch instances, so they are released around it
unset_dont_touch [get_cells *]
