made-up trip bench with known trip points
* Stands in for the flash trip bench in the channel command's tests: no device, only the
* figures that the real bench prints, with bin 2 one millivolt wider than bin 1.
V1 a 0 1
R1 a 0 1k
.control
op
echo "trip: made-up search done"
echo "t1_mv = 760.0"
echo "t2_mv = 780.0"
echo "t3_mv = 801.0"
echo "t4_mv = 820.5"
.endc
.end
