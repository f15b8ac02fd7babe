* Small netlist for the SPICE to Verilog conversion
.subckt small vddd vss ck1 rst_n tm0 tm1 q qb
Xreg_state0 state0 ck1 tm0
+ rst_n vddd vss sg13g2_dfrbpq_1
Xinvert     qb state0 vddd vss sg13g2_inv_1
Xbuffer     q state0 vddd vss sg13g2_buf_1
Xinvert_tm  n1 tm1 vddd vss sg13g2_inv_1
.ends small
