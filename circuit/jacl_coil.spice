.subckt jacl_coil LP LN
* ideal L and R because the PDK has no inductor model
* 2.7 nH, Q = 8 at 2.442 GHz, series loss split around the centre
L1 LP CP 1.35n
R1 CP MID 2.59
R2 MID CN 2.59
L2 CN LN 1.35n
.ends jacl_coil
