JACL buffer block bench
.include circuit/jacl_buffer.spice

.param amp=0.85
.param fin=2.442e9
.param vcm=0.7

* SUPPLIES
* The bias stand-in has its own supply, so current_ma counts the buffer alone.
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSS vss 0 0

* BIAS STAND-IN
IREF nref 0 50u
XPD nref nref vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XPM ibuf nref vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* TANK STAND-IN
VTP srcp 0 dc {vcm} ac 0.5 sin({vcm} {amp/2} {fin})
VTN srcn 0 dc {vcm} ac 0.5 180 sin({vcm} {-amp/2} {fin})
RTP srcp tp 135
RTN srcn tn 135

XDUT vdd vss tp tn ibuf outp outn jacl_buffer

* DIVIDER AND PRESCALER LOADS
CDP outp 0 50f
CDN outn 0 50f
CPP outp 0 30f
CPN outn 0 30f

.control
save v(outp) v(outn) v(tp) i(vdd) i(vtp)

* NOMINAL DRIVE
tran 2p 30n
let vdiff_mv = (v(outp) - v(outn))*1000
let supply_ma = -i(vdd)*1000
meas tran buffer_vpp_mv pp vdiff_mv from=20n to=30n
meas tran current_ma avg supply_ma from=20n to=30n

* LOW DRIVE
alterparam amp=0.5
reset
tran 2p 30n
let vdiff_mv = (v(outp) - v(outn))*1000
let outp_mv = v(outp)*1000
let outn_mv = v(outn)*1000
meas tran buffer_vpp_low_mv pp vdiff_mv from=20n to=30n
meas tran rest_outp_mv avg outp_mv from=20n to=30n
meas tran rest_outn_mv avg outn_mv from=20n to=30n
let rest_mv = rest_outp_mv
if rest_outn_mv < rest_outp_mv
  let rest_mv = rest_outn_mv
end
echo "rest_mv = $&rest_mv"

* INPUT ADMITTANCE
* Control lines cannot read .param values, so the frequency is written out again.
ac lin 1 2.442e9 2.442e9
let yin = -i(vtp)/v(tp)
let cin_ff = imag(yin)/(2*pi*2.442e9)*1e15
let tank_loss_pct = 100*135*real(yin)/(1+135*real(yin))
echo "cin_ff = $&cin_ff"
echo "tank_loss_pct = $&tank_loss_pct"
.endc

.end
