* A cell that breaks the leaf rule on purpose (test input of tests/test_cells.py): a behavioural
* source and a plain resistor inside the subcircuit.
.subckt bad_cell A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
B1 Y VSS I = 1u*v(A)
R1 Y VDD 10k
.ends bad_cell
