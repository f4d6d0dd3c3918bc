* A deck that ngspice cannot run: its cell is not defined
vdd vdd 0 1.8
x1 a 0 0 vdd vdd y no_such_cell
.tran 1p 1n
.end
