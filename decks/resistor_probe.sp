x$n $ports $cell
v$n s$n 0 dc 0 pwl($wave)
rs$n s$n p$n $ohms
f$n 0 q$n v$n -1e12
c$n q$n 0 1
* gives the integrator a DC path for the operating points
rq$n q$n 0 1e9
