x$n $ports $cell
v$n p$n 0 dc 0 pwl($wave)
f$n 0 q$n v$n -1e12
c$n q$n 0 1
* gives the integrator a DC path for the operating points; leaks 1e-16 of its charge in 100 ns
r$n q$n 0 1e9
