* limiter delay against its input amplitude, driven through the weighting array
* The body of the deck that benches/lamp.tcl runs. The script puts the header, the cells, benches/lib/mirror.spice
* and the parameters tap_amp and tap_cm (stage 0's amplitude a side and common mode at f_op, from a run of the ring
* and the array at the corner) in front of it.
.param scale = 1
.csparam fop = {f_op}
.csparam supply = {vdd}

* bias pins fed by pfet mirrors on the bench supply
xiref IREF VDDB bench_mirror_w20_l1 current={iref}
xictl ICTL VDDB bench_mirror_w20_l1 current={ictl_lo}
xbias VDD VSS ICTL IREF PD VBN_R VBN_W VB_IN dp_bias

* stage 0 drive, a sine through the ring's output resistance into a ring-like node
vsp src_p 0 sin({tap_cm} {tap_amp*scale} {f_op} 0 0 0)
vsn src_n 0 sin({tap_cm} {tap_amp*scale} {f_op} 0 0 180)
rsp src_p P0 2k
rsn src_n N0 2k
cp0 P0 0 25f
cn0 N0 0 25f

* other taps held at their dc level
vcm tap_dc 0 {tap_cm}
rs1p tap_dc P1 2k
rs1n tap_dc N1 2k
rs2p tap_dc P2 2k
rs2n tap_dc N2 2k
rs3p tap_dc P3 2k
rs3n tap_dc N3 2k
cp1 P1 0 25f
cn1 N1 0 25f
cp2 P2 0 25f
cn2 N2 0 25f
cp3 P3 0 25f
cn3 N3 0 25f

* logic inputs through 1 kohm: awake, I at +15, Q at 0, output enabled
vpd pd_drive 0 0
rpd pd_drive PD 1k
ven en_drive 0 {vdd}
ren en_drive EN 1k
vmi mi_drive 0 {vdd}
rmi3 mi_drive MI3 1k
rmi2 mi_drive MI2 1k
rmi1 mi_drive MI1 1k
rmi0 mi_drive MI0 1k
rsi SI VSS 1k
rsq SQ VSS 1k
rmq3 MQ3 VSS 1k
rmq2 MQ2 VSS 1k
rmq1 MQ1 VSS 1k
rmq0 MQ0 VSS 1k

* cells under test
xdeci VDD VSS PD SI MI3 MI2 MI1 MI0 GI11 GI10 GI9 GI8 GI7 GI6 GI5 GI4 GI3 GI2 GI1 GI0 dp_wdec
xdecq VDD VSS PD SQ MQ3 MQ2 MQ1 MQ0 GQ11 GQ10 GQ9 GQ8 GQ7 GQ6 GQ5 GQ4 GQ3 GQ2 GQ1 GQ0 dp_wdec
xarray VDD VSS P0 N0 P1 N1 P2 N2 P3 N3 VBN_W VB_IN
+ GI11 GI10 GI9 GI8 GI7 GI6 GI5 GI4 GI3 GI2 GI1 GI0
+ GQ11 GQ10 GQ9 GQ8 GQ7 GQ6 GQ5 GQ4 GQ3 GQ2 GQ1 GQ0 SUM_P SUM_N dp_warray
xlim VDD VSS SUM_P SUM_N VBN_W VB_IN PD EN CLK_INT OUT dp_lim

* the logic's clock pins: the first clock inverters of its 37 flops, merged
* Against the whole logic held in reset this moved OUT's delay by 0.1 deg and its duty by 0.1 % at tt, at a
* tenth of the run time.
xclk_p CLK_B CLK_INT VDD VDD sky130_fd_pr__pfet_01v8_hvt w=23.68 l=0.15 ad=6.87 as=6.87 pd=47.94 ps=47.94
xclk_n CLK_B CLK_INT VSS VSS sky130_fd_pr__nfet_01v8 w=15.54 l=0.15 ad=4.51 as=4.51 pd=31.66 ps=31.66
cclk_b CLK_B VSS 100f

* wires between blocks as in dp_core, and the tree
cw_sum_p SUM_P VSS 5f
cw_sum_n SUM_N VSS 5f
cw_vbn_w VBN_W VSS 15f
cw_vb_in VB_IN VSS 15f
cw_clk CLK_INT VSS 10f
cw_out OUT VSS 5f
rtree OUT TREE {r_tree}
ctree TREE 0 {c_tree}

.save v(SUM_P) v(SUM_N) v(OUT) v(CLK_INT) v(xlim.xcore.X) v(xlim.xcore.AP) v(xlim.xcore.AN)
.save v(xlim.xcore.BP) v(xlim.xcore.BN)

.control
let half = supply / 2
let period = 1 / fop
let settle = 12 * period
let stop = settle + 7 * period
let scales = vector(3)
let scales[0] = 0.96
let scales[1] = 1
let scales[2] = 1.04
let delays = vector(3)
let stage_delays = vector(3)
let duties = vector(3)
let clock_duties = vector(3)
let sums = vector(3)
let preamps = vector(3)
let limits = vector(3)
set resultplot = $curplot
let index = 0
while index < 3
  let value = scales[index]
  alterparam scale = $&value
  reset
  tran 10p $&stop 0 10p
  let sum = v(SUM_P) - v(SUM_N)
  let x = v(xlim.xcore.X)
  meas tran x_mean avg x from=$&settle to=$&stop

* six cycles from the sum's rising zero crossing: OUT's rising edge and the stage's falling X
  let delay = 0
  let stage_delay = 0
  let high = 0
  let clock_high = 0
  let cycle = 1
  while cycle < 7
    meas tran reference when sum=0 rise=$&cycle td=$&settle
    meas tran rising when v(OUT)=$&half rise=1 td=$&reference
    meas tran falling when v(OUT)=$&half fall=1 td=$&rising
    meas tran next when v(OUT)=$&half rise=1 td=$&falling
    meas tran x_falling when x=$&x_mean fall=1 td=$&reference
    meas tran clock_rising when v(CLK_INT)=$&half rise=1 td=$&reference
    meas tran clock_falling when v(CLK_INT)=$&half fall=1 td=$&clock_rising
    meas tran clock_next when v(CLK_INT)=$&half rise=1 td=$&clock_falling
    let delay = delay + (rising - reference) / 6
    let stage_delay = stage_delay + (x_falling - reference) / 6
    let high = high + (falling - rising) / (next - rising) / 6
    let clock_high = clock_high + (clock_falling - clock_rising) / (clock_next - clock_rising) / 6
    let cycle = cycle + 1
  end

* amplitudes a side
  meas tran sum_peak max sum from=$&settle to=$&stop
  meas tran sum_trough min sum from=$&settle to=$&stop
  let preamp = v(xlim.xcore.AP) - v(xlim.xcore.AN)
  meas tran preamp_peak max preamp from=$&settle to=$&stop
  meas tran preamp_trough min preamp from=$&settle to=$&stop
  let limit = v(xlim.xcore.BP) - v(xlim.xcore.BN)
  meas tran limit_peak max limit from=$&settle to=$&stop
  meas tran limit_trough min limit from=$&settle to=$&stop

  let {$resultplot}.delays[index] = 360 * delay / period
  let {$resultplot}.stage_delays[index] = 360 * stage_delay / period
  let {$resultplot}.duties[index] = 100 * high
  let {$resultplot}.clock_duties[index] = 100 * clock_high
  let {$resultplot}.sums[index] = 1000 * (sum_peak - sum_trough) / 4
  let {$resultplot}.preamps[index] = 1000 * (preamp_peak - preamp_trough) / 4
  let {$resultplot}.limits[index] = 1000 * (limit_peak - limit_trough) / 4
  destroy all
  setplot $resultplot
  let index = index + 1
end

let delay_low_deg = delays[0]
let delay_mid_deg = delays[1]
let delay_high_deg = delays[2]
let ampm_deg = vecmax(delays) - vecmin(delays)
let ampm_stage_deg = vecmax(stage_delays) - vecmin(stage_delays)
let duty_pct = duties[1]
let clock_duty_pct = clock_duties[1]
let sum_mv = sums[1]
let preamp_mv = preamps[1]
let limit_mv = limits[1]
echo "sum_mv = $&sum_mv"
echo "preamp_mv = $&preamp_mv"
echo "limit_mv = $&limit_mv"
echo "delay_low_deg = $&delay_low_deg"
echo "delay_mid_deg = $&delay_mid_deg"
echo "delay_high_deg = $&delay_high_deg"
echo "ampm_stage_deg = $&ampm_stage_deg"
echo "ampm_deg = $&ampm_deg"
echo "duty_pct = $&duty_pct"
echo "clock_duty_pct = $&clock_duty_pct"
.endc
