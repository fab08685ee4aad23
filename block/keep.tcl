# every generated instance stays as written; this flow has no variable for it
set_dont_touch [get_cells *]
