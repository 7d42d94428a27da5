made-up trip bench that fails
* Instantiates a subcircuit that no file defines, so ngspice stops with an error.
V1 a 0 1
X1 a 0 no_such_cell
.control
op
echo "t1_mv = 760.0"
.endc
.end
