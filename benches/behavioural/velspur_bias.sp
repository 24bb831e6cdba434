* behavioural bias: four 50 uA sources that collapse as their output nears vdd
.subckt velspur_bias ib_dco ib_dtc ib_ref ib_out vdd vss
bdco vdd ib_dco i = 50u*tanh(max(v(vdd,ib_dco),0)/0.1)
bdtc vdd ib_dtc i = 50u*tanh(max(v(vdd,ib_dtc),0)/0.1)
bref vdd ib_ref i = 50u*tanh(max(v(vdd,ib_ref),0)/0.1)
bout vdd ib_out i = 50u*tanh(max(v(vdd,ib_out),0)/0.1)
rref ib_ref vss 100meg
rout ib_out vss 100meg
.ends
