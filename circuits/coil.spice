* coil: differential pi model of the tank inductor, 1.1 nH, Q about 15 at 4 GHz
.subckt coil p n

* winding, split at the centre tap
* The series resistance follows the metal tempco of 0.39 %/K from 27 C (tc1 of the resistor, tnom 27 C).
L1 p p1 {0.55n*coil_l_factor}
L2 n1 n {0.55n*coil_l_factor}
R1 p1 ct {0.9*coil_r_factor} tc1=3.9e-3
R2 ct n1 {0.9*coil_r_factor} tc1=3.9e-3

* oxide and substrate, each port
Cox1 p s1 20f $ half the winding area over the substrate
Cox2 n s2 20f
Rsub1 s1 ct 400
Rsub2 s2 ct 400
.ends coil
