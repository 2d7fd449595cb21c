.subckt cell a b
X0 a g b
.ends cell
