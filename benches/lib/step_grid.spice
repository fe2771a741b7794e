* Breakpoints every bound for span from start: the corners of a pulse train that ends
* there, into a resistor. ngspice takes about four steps between two breakpoints.
.subckt step_grid start=0 span=1n bound=10p
Vgrid GRID 0 PULSE(0 1 {start} {bound} {bound} {bound} {3*bound} {ceil(span/(3*bound))})
Rgrid GRID 0 1k
.ends step_grid
