.subckt jacl_coil LP LN
* ideal L and R because the PDK has no inductor model
* 1.97 nH, Q = 8 at 2.442 GHz, series loss split around the centre
L1 LP CP 0.985n
R1 CP MID 1.89
R2 MID CN 1.89
L2 CN LN 0.985n
.ends jacl_coil
