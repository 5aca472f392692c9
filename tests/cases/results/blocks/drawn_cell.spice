.subckt drawn_cell a b
r1 a b 1k
.ends drawn_cell
