* Oscillator coil model

* Series loss of the top metal follows its temperature coefficient from 27 C.
.subckt coil p n vss
l_coil p mid 2.5n
r_metal mid n 3.31 tc1=0.0035

* substrate at each end
c_oxide_p p sub_p 40f
r_substrate_p sub_p vss 300
c_oxide_n n sub_n 40f
r_substrate_n sub_n vss 300
.ends coil
