limiter self-bias loop gain, opened between the bias node and the tail gate line

.include $ROOT/circuits/dp_lim.spice
.include $ROOT/circuits/dp_bias.spice
.include $ROOT/benches/lib/mirror.spice

* supply
vdd VDD 0 {vdd}
vss VSS 0 0

* bias lines from dp_bias, pins fed by pfet mirrors on the bench supply
vbench VDDB 0 {vdd}
xiref IREF VDDB bench_mirror_w20_l1 current={iref}
xictl ICTL VDDB bench_mirror_w20_l1 current={ictl_lo}
xbias VDD VSS ICTL IREF PD VBN_R VBN_W VB_IN dp_bias

* summing node seen from the limiter: array load of about 1 kohm and 480 fF, idle at vdd - 0.2 V
vsum sum 0 {vdd-0.2}
rsp sum SUM_P 1k
rsn sum SUM_N 1k
csp SUM_P VDD 480f
csn SUM_N VDD 480f

* awake, output gated off
vpd pdi 0 0
rpd pdi PD 1k
ven eni 0 0
ren eni EN 1k

* dp_lim with its bias node split into BIAS (driver side) and TAIL (tail gates and input bias)
x1 VDD VSS SUM_P SUM_N VBN_W VB_IN PD EN CLK_INT OUT BIAS TAIL dp_lim_core
ccl CLK_INT VSS 70f
rtree OUT tree {r_tree}
ctree tree VSS {c_tree}

* probe: series voltage and shunt current injection, one at a time
vprobe BIAS TAIL dc 0 ac 0
iprobe VSS BIAS dc 0 ac 0

.save v(BIAS) v(TAIL) i(vprobe) i(vdd)

.control
op
let idd_ua = -i(vdd) * 1e6
print idd_ua

alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1e4 1e11
let tv = -v(BIAS) / v(TAIL)

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e4 1e11
let ti = (1 - i(vprobe)) / i(vprobe)

* combine the two injections (Tian and Middlebrook)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_gain_db = loop_db[0]
let dc_phase_deg = loop_deg[0]
print dc_gain_db dc_phase_deg

* a loop that is positive at low frequency has no margin to report
if abs(dc_phase_deg) > 30
  echo "loop_sign_error = 1"
  quit 1
end

meas ac ugf when loop_db = 0 fall = 1
meas ac phase_ugf find loop_deg at = ugf
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_ugf
print ugf_mhz pm_deg
.endc

.end
