* behavioural stand-ins for the kit buffers, same ports as sky130_fd_sc_hd
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
cin A VGND 2.5f
bdrive drive VGND v = v(VPWR,VGND)*0.5*(1 + tanh(20*(v(A,VGND) - v(VPWR,VGND)/2)))
rout drive X 400
.ends
.subckt sky130_fd_sc_hd__clkbuf_2 A VGND VNB VPB VPWR X
cin A VGND 2.5f
bdrive drive VGND v = v(VPWR,VGND)*0.5*(1 + tanh(20*(v(A,VGND) - v(VPWR,VGND)/2)))
rout drive X 400
.ends
