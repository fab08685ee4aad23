# tap_1 in every row, 20 um apart (LU.a), placed by the flow as a tap cell
cut_rows
tapcell -distance 20 -tapcell_master tap_1
