JACL bias reference: start-up, output currents, supply and load regulation
.include circuit/jacl_bias.spice

* EN STEP WITH VDD UP
va vdda 0 {vdd}
vena enda 0 pwl(0 0 100n 0 100.1n {vdd})
rena enda ena 1k
xa vdda 0 ena taila gtaila bufa prea jacl_bias
xgta vdda gtaila vdda vdda sky130_fd_pr__pfet_01v8 w=2040 l=0.25 nf=408 ad=296 as=296 pd=130 ps=130
vta vdda tsa 0
xlta taila taila tsa tsa sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=24.32 ps=36.48
xlba bufa bufa bsa 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vba bsa 0 0
vpa vdda psa 0
xlpa prea prea psa psa sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SUPPLY RAMP WITH EN TIED HIGH
vrb vddb 0 pwl(0 0 10n 0 110n {vdd})
renb vddb enb 1k
xb vddb 0 enb tailb gtailb bufb preb jacl_bias
xgtb vddb gtailb vddb vddb sky130_fd_pr__pfet_01v8 w=2040 l=0.25 nf=408 ad=296 as=296 pd=130 ps=130
vtb vddb tsb 0
xltb tailb tailb tsb tsb sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=24.32 ps=36.48
xlbb bufb bufb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpb preb preb vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SETTLED COPY FOR IDLE CURRENTS AND SUPPLY SWEEP
* The loads sit on their own follower supply, so the bias draw can be told apart from the sinks.
vsc vddc 0 dc {vdd}
elc vldc 0 vddc 0 1
renc vddc enc 1k
xc vddc 0 enc tailc gtailc bufc prec jacl_bias
vtc vldc tsc 0
xltc tailc tailc tsc tsc sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=24.32 ps=36.48
xlbc bufc bufc bsc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vbc bsc 0 0
vpc vldc psc 0
xlpc prec prec psc psc sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT COMPLIANCE COPY
vse vdde 0 {vdd}
rene vdde ene 1k
xe vdde 0 ene taile gtaile bufe pree jacl_bias
vte taile 0 1.0
vbe vdde bufe 0.9
vpe pree 0 0.9

.control
save v(ena) v(vdda) v(vddb) i(va) i(vta) i(vba) i(vpa) i(vtb) i(vsc) i(vtc) i(vbc) i(vpc) i(vte) i(vpe)
save @m.xa.xmkick.msky130_fd_pr__nfet_01v8[id]
set failed = 0

* START-UP AND IDLE CURRENTS
* Figures come from vector arithmetic on a uniform time grid rather than meas, so no intermediate value is printed.
tran 50p 2u 0 0.5n
linearize
let npts = length(time)
let count = vector(npts)
let step = time[1] - time[0]
let last = npts - 1
let settled = floor(1.8e-6/step)
let vddv = v(vdda)[floor(50e-9/step)]
set vddtext = "$&vddv"
let pre_en = floor(95e-9/step)
let off_tail = abs(i(vta)[pre_en])
let off_buf = abs(i(vba)[pre_en])
let off_pre = abs(i(vpa)[pre_en])
let off_idd = abs(i(va)[pre_en])
let tail_end = mean(i(vta)[settled,last])
let tailb_end = mean(i(vtb)[settled,last])
let kick_end = mean(@m.xa.xmkick.msky130_fd_pr__nfet_01v8[id][settled,last])
let itail = mean(i(vtc)[settled,last])
let ibuf = mean(i(vbc)[settled,last])
let ipre = mean(i(vpc)[settled,last])
let isup = mean(i(vsc)[settled,last])
let i_en = mean(v(ena) lt vddv/2)*npts
let t_en = time[i_en]
let i_tail_a = vecmax((i(vta) lt 0.9*tail_end)*count*(time gt t_en - step))
let t_tail_a = time[i_tail_a + 1]
let i_vdd90 = mean(v(vddb) lt 0.9*vddv)*npts
let t_vdd90 = time[i_vdd90]
let i_tail_b = vecmax((i(vtb) lt 0.9*tailb_end)*count)
let t_tail_b = time[i_tail_b + 1]

let en_start = (t_tail_a - t_en)*1e9
let ramp_start = (t_tail_b - t_vdd90)*1e9
if ramp_start lt 0
  let ramp_start = 0
end
let start = en_start
if ramp_start gt en_start
  let start = ramp_start
end
if i_tail_a ge last - 1
  set failed = 1
end
if i_tail_b ge last - 1
  set failed = 1
end
let off = off_tail
if off_buf gt off
  let off = off_buf
end
if off_pre gt off
  let off = off_pre
end
if itail lt 50e-6
  set failed = 1
end
if abs(tail_end - itail) gt 0.01*itail
  set failed = 1
end
let v_itail = itail*1e6
let v_ibuf = ibuf*1e6
let v_ipre = ipre*1e6
let v_own = (-isup - ibuf)*1e6
let v_off = off*1e6
let v_offidd = off_idd*1e6
let v_kick = kick_end*1e9
set f_start = "$&start"
set f_en = "$&en_start"
set f_ramp = "$&ramp_start"
set f_kick = "$&v_kick"
set f_itail = "$&v_itail"
set f_ibuf = "$&v_ibuf"
set f_ipre = "$&v_ipre"
set f_own = "$&v_own"
set f_off = "$&v_off"
set f_offidd = "$&v_offidd"

* SUPPLY SWEEP
dc vsc 1.62 1.98 0.18
let itc = i(vtc)
let ibc = i(vbc)
let ipc = i(vpc)
let sup_tail = 200*(itc[2] - itc[0])/(itc[2] + itc[0])
let sup_buf = 200*(ibc[2] - ibc[0])/(ibc[2] + ibc[0])
let sup_pre = 200*(ipc[2] - ipc[0])/(ipc[2] + ipc[0])
set f_suptail = "$&sup_tail"
set f_supbuf = "$&sup_buf"
set f_suppre = "$&sup_pre"

* LOAD REGULATION
dc vte 0.5 $vddtext 0.01
let it = i(vte)
let reg = 200*(vecmax(it) - vecmin(it))/abs(vecmax(it) + vecmin(it))
set f_regtail = "$&reg"
dc vpe 0.5 $vddtext 0.01
let ip = i(vpe)
let reg = 200*(vecmax(ip) - vecmin(ip))/abs(vecmax(ip) + vecmin(ip))
set f_regpre = "$&reg"

if $failed gt 0
  echo bias bench failed a check, figures withheld
else
  echo start_ns = $f_start
  echo en_start_ns = $f_en
  echo ramp_start_ns = $f_ramp
  echo kick_settled_na = $f_kick
  echo itail_ua = $f_itail
  echo ibuf_ua = $f_ibuf
  echo ipre_ua = $f_ipre
  echo own_ua = $f_own
  echo off_ua = $f_off
  echo off_idd_ua = $f_offidd
  echo itail_supply_pct = $f_suptail
  echo ibuf_supply_pct = $f_supbuf
  echo ipre_supply_pct = $f_suppre
  echo itail_load_pct = $f_regtail
  echo ipre_load_pct = $f_regpre
end
.endc
.end
