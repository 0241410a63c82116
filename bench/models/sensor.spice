.subckt sensor mass inp inn dc crest=0.5p cpadp=1p cpadn=1p

* charge on each sense capacitor, 1 fF of dC per volt on dc, 1 V per pC
bqp qp 0 v = 1e12 * ({crest} + 0.5e-15*v(dc)) * v(mass, inp)
bqn qn 0 v = 1e12 * ({crest} - 0.5e-15*v(dc)) * v(mass, inn)

* I = ddt(C * V), taken from a linear 1 pF integrator because ngspice's ddt()
* in a B source is off by about 20 % on 1 ns edges
cip qp ip 1p
vip ip 0 0
cin qn in 1p
vin in 0 0
bsp mass inp i = i(vip)
bsn mass inn i = i(vin)

* electrode pads
cpm mass 0 1p
cpp inp 0 {cpadp}
cpn inn 0 {cpadn}

.ends sensor
