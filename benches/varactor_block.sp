JACL varactor block bench: differential capacitance across the tank at the ends of the control range
.include circuit/jacl_varactor.spice

* TAPS AND CONTROL
VB1 vb1 0 0.23
VB2 vb2 0 0.87
VB3 vb3 0 1.14
VCTRL vctrl 0 0.4

* TANK NODES
* The coupling caps block DC, so the tank nodes only need a weak bias.
VTANK tank 0 0.9
RTP tp tank 1meg
RTN tn tank 1meg

XDUT tp tn vctrl vb1 vb2 vb3 0 jacl_varactor

* DIFFERENTIAL TEST CURRENT
Itest tp tn DC 0 AC 1

.control
save v(tp) v(tn)
let omega = 2 * pi * 2.442e9

* LOW END OF THE RANGE
ac lin 1 2.442g 2.442g
* The test current draws from tp into tn, so the admittance is -I/V.
let admittance = -1 / (v(tp) - v(tn))
let c_low_ff = imag(admittance) / omega * 1e15
let q_low = imag(admittance) / real(admittance)

* HIGH END OF THE RANGE
alter vctrl dc = 1.4
ac lin 1 2.442g 2.442g
let admittance = -1 / (v(tp) - v(tn))
let c_high_ff = imag(admittance) / omega * 1e15
let q_high = imag(admittance) / real(admittance)

let low = ac1.c_low_ff
let ratio = c_high_ff / low
let q_at_low = ac1.q_low
echo "c_low_ff = $&low"
echo "c_high_ff = $&c_high_ff"
echo "c_ratio = $&ratio"
echo "q_low = $&q_at_low"
echo "q_high = $&q_high"
.endc
.end
