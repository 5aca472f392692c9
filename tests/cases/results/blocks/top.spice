.include drawn_cell.spice
.subckt top in out
xcell in out drawn_cell
.ends top
