ring frequency against control current, eight log-spaced ICTL points from ictl_lo to ictl_hi side by side
.option klu
.include $ROOT/benches/lib/mirror.spice

vdd VDD 0 {vdd}
vss VSS 0 0
vbench VDDB 0 {vdd}

* released at 5 ns through 1 kohm
vpd pd_drive 0 pwl(0 {vdd} 4.95n {vdd} 5.05n 0)
rpd pd_drive PD 1k

* one point: its own mirrors, bias, ring and array, loaded as in the tune bench
.subckt tune_point VDD VSS VDDB PD ictl=20u
xictl ICTL_SRC VDDB bench_mirror_w40_l05 current={ictl}
* ammeter for the current the pin takes, which the mirror's Vds sets a few percent off ictl
vsense ICTL_SRC ICTL 0

xiref IREF VDDB bench_mirror_w4_l05 current={iref}

xbias VDD VSS ICTL IREF PD VBN_R VBN_W VB_IN dp_bias
xring VDD VSS VBN_R PD P0 N0 P1 N1 P2 N2 P3 N3 dp_ring
* both cells dump
xarray VDD VSS P0 N0 P1 N1 P2 N2 P3 N3 VBN_W VB_IN
+ VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS
+ VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS
+ SUM_P SUM_N dp_warray

* taps to the array
cw_p0 P0 VSS 6f
cw_n0 N0 VSS 6f
cw_p1 P1 VSS 6f
cw_n1 N1 VSS 6f
cw_p2 P2 VSS 6f
cw_n2 N2 VSS 6f
cw_p3 P3 VSS 6f
cw_n3 N3 VSS 6f
.ends

* ictl_lo * (ictl_hi / ictl_lo)^(k/7), k = 0 to 7
xp0 VDD VSS VDDB PD tune_point ictl={ictl_lo}
xp1 VDD VSS VDDB PD tune_point ictl={ictl_lo*pow(ictl_hi/ictl_lo,1/7)}
xp2 VDD VSS VDDB PD tune_point ictl={ictl_lo*pow(ictl_hi/ictl_lo,2/7)}
xp3 VDD VSS VDDB PD tune_point ictl={ictl_lo*pow(ictl_hi/ictl_lo,3/7)}
xp4 VDD VSS VDDB PD tune_point ictl={ictl_lo*pow(ictl_hi/ictl_lo,4/7)}
xp5 VDD VSS VDDB PD tune_point ictl={ictl_lo*pow(ictl_hi/ictl_lo,5/7)}
xp6 VDD VSS VDDB PD tune_point ictl={ictl_lo*pow(ictl_hi/ictl_lo,6/7)}
xp7 VDD VSS VDDB PD tune_point ictl={ictl_hi}

.save v(xp0.P0) v(xp0.N0) v(xp1.P0) v(xp1.N0) v(xp2.P0) v(xp2.N0) v(xp3.P0) v(xp3.N0)
+ v(xp4.P0) v(xp4.N0) v(xp5.P0) v(xp5.N0) v(xp6.P0) v(xp6.N0) v(xp7.P0) v(xp7.N0)
+ i(v.xp0.vsense) i(v.xp1.vsense) i(v.xp2.vsense) i(v.xp3.vsense)
+ i(v.xp4.vsense) i(v.xp5.vsense) i(v.xp6.vsense) i(v.xp7.vsense)

.control
* The 50 ps step of the tune bench, so the end points can be compared with its figures.
tran 50p 330n

* frequency over four periods after 200 ns, pin current over the same span
let tap0 = v(xp0.P0) - v(xp0.N0)
meas tran period0 trig tap0 val=0 rise=1 td=200n targ tap0 val=0 rise=5 td=200n
meas tran pin0 avg i(v.xp0.vsense) from=200n to=330n
let f0_mhz = 4 / period0 / 1e6
let ictl0_ua = pin0 * 1e6
print f0_mhz ictl0_ua

let tap1 = v(xp1.P0) - v(xp1.N0)
meas tran period1 trig tap1 val=0 rise=1 td=200n targ tap1 val=0 rise=5 td=200n
meas tran pin1 avg i(v.xp1.vsense) from=200n to=330n
let f1_mhz = 4 / period1 / 1e6
let ictl1_ua = pin1 * 1e6
print f1_mhz ictl1_ua

let tap2 = v(xp2.P0) - v(xp2.N0)
meas tran period2 trig tap2 val=0 rise=1 td=200n targ tap2 val=0 rise=5 td=200n
meas tran pin2 avg i(v.xp2.vsense) from=200n to=330n
let f2_mhz = 4 / period2 / 1e6
let ictl2_ua = pin2 * 1e6
print f2_mhz ictl2_ua

let tap3 = v(xp3.P0) - v(xp3.N0)
meas tran period3 trig tap3 val=0 rise=1 td=200n targ tap3 val=0 rise=5 td=200n
meas tran pin3 avg i(v.xp3.vsense) from=200n to=330n
let f3_mhz = 4 / period3 / 1e6
let ictl3_ua = pin3 * 1e6
print f3_mhz ictl3_ua

let tap4 = v(xp4.P0) - v(xp4.N0)
meas tran period4 trig tap4 val=0 rise=1 td=200n targ tap4 val=0 rise=5 td=200n
meas tran pin4 avg i(v.xp4.vsense) from=200n to=330n
let f4_mhz = 4 / period4 / 1e6
let ictl4_ua = pin4 * 1e6
print f4_mhz ictl4_ua

let tap5 = v(xp5.P0) - v(xp5.N0)
meas tran period5 trig tap5 val=0 rise=1 td=200n targ tap5 val=0 rise=5 td=200n
meas tran pin5 avg i(v.xp5.vsense) from=200n to=330n
let f5_mhz = 4 / period5 / 1e6
let ictl5_ua = pin5 * 1e6
print f5_mhz ictl5_ua

let tap6 = v(xp6.P0) - v(xp6.N0)
meas tran period6 trig tap6 val=0 rise=1 td=200n targ tap6 val=0 rise=5 td=200n
meas tran pin6 avg i(v.xp6.vsense) from=200n to=330n
let f6_mhz = 4 / period6 / 1e6
let ictl6_ua = pin6 * 1e6
print f6_mhz ictl6_ua

let tap7 = v(xp7.P0) - v(xp7.N0)
meas tran period7 trig tap7 val=0 rise=1 td=200n targ tap7 val=0 rise=5 td=200n
meas tran pin7 avg i(v.xp7.vsense) from=200n to=330n
let f7_mhz = 4 / period7 / 1e6
let ictl7_ua = pin7 * 1e6
print f7_mhz ictl7_ua
.endc

.end
