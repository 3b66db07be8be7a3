* ----------------------------------------------------------------------------
* undefined_parameter.spice  Deck whose load asks about an undefined parameter
* ----------------------------------------------------------------------------
.subckt load a b w=1
r1 a b {w}
.ends load
x1 n 0 load w=abc
v1 n 0 1
.end
