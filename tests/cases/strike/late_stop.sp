* stops a run 5 ps after the judging time, once N1 has been struck below -0.5 V at some point in it:
* the source into cmem charges it while N1 is that low, and the second source then draws 1e30 A
bmem mem 0 i = v(xdut.n1) < -0.5 ? -0.1 : 0
cmem mem 0 1p
rmem mem 0 1g
bbreak xdut.n2 0 i = time > 6.025e-9 && v(mem) > 0.5 ? 1e30 : 0
