* sky130_fd_sc_hd__buf_4 stand-in: the input's level through 500 ohm
.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
Bout out VGND V = v(VPWR, VGND)*min(max((v(A, VGND) - v(VPWR, VGND)/2)/0.2 + 0.5, 0), 1)
Rout out X 500
.ends
