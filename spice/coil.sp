* Coil model
.subckt coil P N

* Model the winding
L1 P MID 1n $ 1.0 nH tank coil
R1 MID N 2.262 $ Q of 10 at 3.6 GHz

* Add the winding capacitance
C1 P 0 30f $ 30 fF a side, as for a 1 nH spiral over thick oxide
C2 N 0 30f $ same as C1

.ends coil
