* A deck that ngspice must refuse (test input of tests/test_spice.py): an unknown subcircuit.
X1 a b no_such_cell
V1 a 0 1
.tran 1p 10p
