* velspur_coil
.subckt velspur_coil lp ln vss

* winding
l1 lp mid 1.2n $ sets the band with about 2 pF of differential tank capacitance
r1 mid ln 2.27 $ q of 10 at 3.125 GHz together with the substrate branches

* oxide and substrate
cox_p lp sub_p 40f $ half of the winding's oxide capacitance
rsub_p sub_p vss 500 $ substrate spreading resistance under one half
cox_n ln sub_n 40f $ half of the winding's oxide capacitance
rsub_n sub_n vss 500 $ substrate spreading resistance under one half

.ends velspur_coil
