Bias that holds no drawn cell
.subckt plain a b
r1 a b 1k
.ends plain
x1 in 0 plain
.end
