* made-up header for the trip cases
.param vdd=1.8
