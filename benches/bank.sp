JACL band bank block testbench
.include circuit/jacl_bank.spice

* TANK DRIVE
* Largest figures of the whole-circuit normal bench over the four corners: 1.0 V peak
* differential, a common mode that falls from 0.69 to 0.49 V in about 1.5 ns as the
* oscillation builds, and 25 mV of ripple at twice the frequency in its observed phase.
.param fosc=2.442e9
.param adiff=1.0
.param vrest=0.69
.param vrun=0.49
.param ripple=0.025
.param ripple_phase=140

* band code of the .ac operating points
.param ac_b2=1
.param ac_b1=1
.param ac_b0=1

* SUPPLY
VDD vdd 0 {vdd}

* TANK STAND-IN
* The running core holds the tank amplitude, so the drive is stiff at 10 ohm a side.
VENV envelope 0 PWL(0 0 2n 0 2.5n 0.15 3n 0.5 3.5n 1)
BTP tankp 0 V = vrest - (vrest - vrun)*v(envelope)
+ + v(envelope)*(adiff/2*sin(2*pi*fosc*time) + ripple*cos(4*pi*fosc*time + ripple_phase*pi/180))
BTN tankn 0 V = vrest - (vrest - vrun)*v(envelope)
+ + v(envelope)*(-adiff/2*sin(2*pi*fosc*time) + ripple*cos(4*pi*fosc*time + ripple_phase*pi/180))
VTP tankp srcp dc 0 ac 0.5
VTN tankn srcn dc 0 ac 0.5 180
RTP srcp tp 10
RTN srcn tn 10

* CODE DRIVE
* code 5, then 2 (every bit flips), 7 and 0, with 100 ps edges behind 1 kohm
VB2 b2_drive 0 dc {ac_b2*vdd} PWL(0 {vdd} 60n {vdd} 60.1n 0 120n 0 120.1n {vdd} 180n {vdd} 180.1n 0)
VB1 b1_drive 0 dc {ac_b1*vdd} PWL(0 0 60n 0 60.1n {vdd} 180n {vdd} 180.1n 0)
VB0 b0_drive 0 dc {ac_b0*vdd} PWL(0 {vdd} 60n {vdd} 60.1n 0 120n 0 120.1n {vdd} 180n {vdd} 180.1n 0)
RB2 b2_drive b2 1k
RB1 b1_drive b1 1k
RB0 b0_drive b0 1k

XDUT tp tn b2 b1 b0 vdd 0 jacl_bank

.control
* SMALL-SIGNAL STATES
* Control lines cannot read .param values, so the frequency is written out again.
foreach code 0 1 7
  if $code = 0
    alterparam ac_b2=0
    alterparam ac_b1=0
    alterparam ac_b0=0
  end
  if $code = 1
    alterparam ac_b2=0
    alterparam ac_b1=0
    alterparam ac_b0=1
  end
  if $code = 7
    alterparam ac_b2=1
    alterparam ac_b1=1
    alterparam ac_b0=1
  end
  reset
  ac lin 1 2.442e9 2.442e9
  let admittance = i(vtp)/(v(tp) - v(tn))
  let cdiff = imag(admittance)/(2*pi*2.442e9)*1e15
  set c_$code = "$&cdiff"
end
let c_code0_ff = $c_0
let c_code7_ff = $c_7
let step_ff = $c_1 - $c_0
echo "c_code0_ff = $&c_code0_ff"
echo "c_code7_ff = $&c_code7_ff"
echo "step_ff = $&step_ff"

* LARGE-SIGNAL RUN
* Inner nodes are written out in full, so that signoff can rename them for the extracted bank
* (xdut.xu0.sp is xdut.xu0_sp there).
save v(tp) v(tn) i(vtp)
save v(xdut.xu0.gate) v(xdut.xu0.sp) v(xdut.xu0.sn)
save v(xdut.xu1a.gate) v(xdut.xu1a.sp) v(xdut.xu1a.sn)
save v(xdut.xu1b.gate) v(xdut.xu1b.sp) v(xdut.xu1b.sn)
save v(xdut.xu2a.gate) v(xdut.xu2a.sp) v(xdut.xu2a.sn)
save v(xdut.xu2b.gate) v(xdut.xu2b.sp) v(xdut.xu2b.sn)
save v(xdut.xu2c.gate) v(xdut.xu2c.sp) v(xdut.xu2c.sn)
save v(xdut.xu2d.gate) v(xdut.xu2d.sp) v(xdut.xu2d.sn)
tran 2p 240n
let gate_xu0 = v(xdut.xu0.gate)
let sp_xu0 = v(xdut.xu0.sp)
let sn_xu0 = v(xdut.xu0.sn)
let gate_xu1a = v(xdut.xu1a.gate)
let sp_xu1a = v(xdut.xu1a.sp)
let sn_xu1a = v(xdut.xu1a.sn)
let gate_xu1b = v(xdut.xu1b.gate)
let sp_xu1b = v(xdut.xu1b.sp)
let sn_xu1b = v(xdut.xu1b.sn)
let gate_xu2a = v(xdut.xu2a.gate)
let sp_xu2a = v(xdut.xu2a.sp)
let sn_xu2a = v(xdut.xu2a.sn)
let gate_xu2b = v(xdut.xu2b.gate)
let sp_xu2b = v(xdut.xu2b.sp)
let sn_xu2b = v(xdut.xu2b.sn)
let gate_xu2c = v(xdut.xu2c.gate)
let sp_xu2c = v(xdut.xu2c.sp)
let sn_xu2c = v(xdut.xu2c.sn)
let gate_xu2d = v(xdut.xu2d.gate)
let sp_xu2d = v(xdut.xu2d.sp)
let sn_xu2d = v(xdut.xu2d.sn)

* ON-STATE Q
* The model's charge partition is not symmetric at zero drain-source voltage, so the .ac loss of
* an on switch depends on the sign of a numerical offset between its nodes. Q is taken from the
* fundamental of the pin current over 73 cycles of code 7 instead, where the switch swings both ways.
let phase = 2*pi*2.442e9*time
let vdiff = v(tp) - v(tn)
let vcos = vdiff*cos(phase)
let vsin = vdiff*sin(phase)
let icos = i(vtp)*cos(phase)
let isin = i(vtp)*sin(phase)
meas tran vc integ vcos from=150n to=179.894n > /dev/null
meas tran vs integ vsin from=150n to=179.894n > /dev/null
meas tran ic integ icos from=150n to=179.894n > /dev/null
meas tran is integ isin from=150n to=179.894n > /dev/null
let conductance = ic*vc + is*vs
let susceptance = ic*vs - is*vc
let q_on = susceptance/conductance
echo "q_on = $&q_on"

* OXIDE STRESS
* gate to either switch node and gate to body (VSS) of every switch, whole run
let oxide_max_v = 0
foreach unit xu0 xu1a xu1b xu2a xu2b xu2c xu2d
  let gate = gate_{$unit}
  let oxide_max_v = max(oxide_max_v, vecmax(abs(gate - sp_{$unit})))
  let oxide_max_v = max(oxide_max_v, vecmax(abs(gate - sn_{$unit})))
  let oxide_max_v = max(oxide_max_v, vecmax(abs(gate)))
end
echo "oxide_max_v = $&oxide_max_v"

* OFF-STATE JUNCTIONS
* lowest off-unit switch node, from start-up under code 5 and settled under codes 2 and 0
let off_node_min_v = 10
meas tran low min v(xdut.xu1a.sp) from=0 to=60n > /dev/null
let off_node_min_v = min(off_node_min_v, low)
meas tran low min v(xdut.xu1a.sn) from=0 to=60n > /dev/null
let off_node_min_v = min(off_node_min_v, low)
meas tran low min v(xdut.xu0.sp) from=100n to=120n > /dev/null
let off_node_min_v = min(off_node_min_v, low)
meas tran low min v(xdut.xu0.sn) from=100n to=120n > /dev/null
let off_node_min_v = min(off_node_min_v, low)
meas tran low min v(xdut.xu2a.sp) from=100n to=120n > /dev/null
let off_node_min_v = min(off_node_min_v, low)
meas tran low min v(xdut.xu2a.sn) from=100n to=120n > /dev/null
let off_node_min_v = min(off_node_min_v, low)
meas tran low min v(xdut.xu0.sp) from=220n to=240n > /dev/null
let off_node_min_v = min(off_node_min_v, low)
meas tran low min v(xdut.xu0.sn) from=220n to=240n > /dev/null
let off_node_min_v = min(off_node_min_v, low)
meas tran low min v(xdut.xu1a.sp) from=220n to=240n > /dev/null
let off_node_min_v = min(off_node_min_v, low)
meas tran low min v(xdut.xu1a.sn) from=220n to=240n > /dev/null
let off_node_min_v = min(off_node_min_v, low)
meas tran low min v(xdut.xu2a.sp) from=220n to=240n > /dev/null
let off_node_min_v = min(off_node_min_v, low)
meas tran low min v(xdut.xu2a.sn) from=220n to=240n > /dev/null
let off_node_min_v = min(off_node_min_v, low)
echo "off_node_min_v = $&off_node_min_v"

* lowest switch node of any unit over the whole run, code changes included
let node_min_v = 10
foreach unit xu0 xu1a xu1b xu2a xu2b xu2c xu2d
  let node_min_v = min(node_min_v, vecmin(sp_{$unit}))
  let node_min_v = min(node_min_v, vecmin(sn_{$unit}))
end
echo "node_min_v = $&node_min_v"
.endc

.end
