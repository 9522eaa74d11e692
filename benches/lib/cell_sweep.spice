.param mcode = 15
.param b3 = {floor(mcode/8)}
.param b2 = {floor(mcode/4) - 2*floor(mcode/8)}
.param b1 = {floor(mcode/2) - 2*floor(mcode/4)}
.param b0 = {mcode - 2*floor(mcode/2)}
.param tap_cm = 1.15
.param tap_amp = 0.5
.csparam fop = {f_op}

* stage 0 drive, a sine through the ring's output resistance into a ring-like node
VSP src_p 0 SIN({tap_cm} {tap_amp} {f_op} 0 0 0)
VSN src_n 0 SIN({tap_cm} {tap_amp} {f_op} 0 0 180)
RSP src_p p0 2k
RSN src_n n0 2k
CLP0 p0 0 25f
CLN0 n0 0 25f

* other taps held at their dc level
VCM tap_dc 0 {tap_cm}
RS1P tap_dc p1 2k
RS1N tap_dc n1 2k
RS2P tap_dc p2 2k
RS2N tap_dc n2 2k
RS3P tap_dc p3 2k
RS3N tap_dc n3 2k
CL1P p1 0 25f
CL1N n1 0 25f
CL2P p2 0 25f
CL2N n2 0 25f
CL3P p3 0 25f
CL3N n3 0 25f

* cell under test, its bias and gate lines from the deck
x1 vdd 0 p0 n0 p1 n1 p2 n2 p3 n3 vbn_w vb_in
+ gi11 gi10 gi9 gi8 gi7 gi6 gi5 gi4 gi3 gi2 gi1 gi0
+ gq11 gq10 gq9 gq8 gq7 gq6 gq5 gq4 gq3 gq2 gq1 gq0 sum_p sum_n dp_warray

* limiter-like input: 150 fF coupling, self-bias resistor, complementary gate load
XCCP sum_p lim_p sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCCN sum_n lim_n sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XRBP lim_b lim_p 0 sky130_fd_pr__res_high_po_0p35 l=40
XRBN lim_b lim_n 0 sky130_fd_pr__res_high_po_0p35 l=40
XRBT vdd lim_b 0 sky130_fd_pr__res_high_po_1p41 l=40
XRBB lim_b 0 0 sky130_fd_pr__res_high_po_1p41 l=40
XGNP 0 lim_p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGPP vdd lim_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGNN 0 lim_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGPN vdd lim_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.save v(p0) v(n0) v(sum_p) v(sum_n) v(lim_p) v(lim_n) v(x1.i_tail) v(vdd)

.control
let nper = 8
let tper = 1/fop
let tstep = tper/points_per_period
let tsettle = 8*tper
let tstop = tsettle + nper*tper
let npts = nper*points_per_period
let codes = vector(13) + 3
let phase = vector(13)*0
let gain = vector(13)*0
let h3 = vector(13)*0
let tailmin = vector(13)*0
set resultplot = $curplot
let idx = 0
while idx < 13
  let code = codes[idx]
  alterparam mcode = $&code
  reset
  tran $&tstep $&tstop $&tsettle
  linearize v(p0) v(n0) v(sum_p) v(sum_n) v(lim_p) v(lim_n) v(x1.i_tail)
  let last = npts - 1
  let w0 = 2*pi*fop*time[0,last]
  let tap = v(p0)[0,last] - v(n0)[0,last]
  let lim = v(lim_p)[0,last] - v(lim_n)[0,last]
  let sum = v(sum_p)[0,last] - v(sum_n)[0,last]
  let tap_f = mean(tap*cos(w0)) + j(mean(tap*sin(w0)))
  let lim_f = mean(lim*cos(w0)) + j(mean(lim*sin(w0)))
  let sum1 = mag(mean(sum*cos(w0)) + j(mean(sum*sin(w0))))
  let sum3 = mag(mean(sum*cos(3*w0)) + j(mean(sum*sin(3*w0))))
  let lag = 180/pi*ph(lim_f/tap_f)
  let tail = v(x1.i_tail)
  let tmin = vecmin(tail)
  let {$resultplot}.phase[idx] = lag
  let {$resultplot}.gain[idx] = mag(lim_f)/mag(tap_f)
  let {$resultplot}.h3[idx] = 20*log10(sum3/sum1)
  let {$resultplot}.tailmin[idx] = tmin
  echo "phase_deg_m$&code = $&lag"
  destroy all
  setplot $resultplot
  let idx = idx + 1
end

* figures over the sweep
let span = vecmax(phase) - vecmin(phase)
echo "phase_span_deg = $&span"
let gain_err = 100*(gain/gain[12]*15/codes - 1)
let idx = 0
while idx < 12
  let code = codes[idx]
  let err = gain_err[idx]
  echo "gain_err_pct_m$&code = $&err"
  let idx = idx + 1
end
let worst = vecmax(abs(gain_err))
echo "gain_err_max_pct = $&worst"
let h3_worst = vecmax(h3)
echo "h3_dbc = $&h3_worst"
let margin = vecmin(tailmin) - 0.25
echo "tail_vds_margin_v = $&margin"
.endc
