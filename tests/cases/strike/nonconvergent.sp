* a source that no step can follow: once a strike lifts N2 past 2 V it draws 1e30 A, so ngspice stops
bbreak xdut.n2 0 i = v(xdut.n2) > 2.0 ? 1e30 : 0
