quadrature error, codes 0 and 8, bias ring array decoders and limiter without the logic
* code 0 is I alone at +15, code 8 is Q alone at +15; the decoders' inputs are driven as the logic would
.include $ROOT/circuits/dp_top.spice
.include $ROOT/benches/lib/mirror.spice
* control current for about f_op at tt, from the rot bench's search with the extracted array
.param ictl_run = 82.35u
.csparam supply = {vdd}
.csparam fop = {f_op}
* a 100 ps step with the default truncation tolerance puts OUT's edge 2 to 3 deg off
.option trtol=3 klu

vdd VDD 0 {vdd}
vss VSS 0 0
vbench VDDB 0 {vdd}

* control and reference currents, pmos mirrors on the bench supply
xictl ICTL VDDB bench_mirror_w100_l1 current={ictl_run}
xiref IREF VDDB bench_mirror_w20_l1 current={iref}

* released at 5 ns, code 0 until 240 ns, then code 8; enable high, weights through 1 kohm
* Both codes run in one transient, so they share one mismatch sample.
vpd pd_drive 0 pwl(0 {vdd} 4.95n {vdd} 5.05n 0)
rpd pd_drive PD 1k
ven en_drive 0 {vdd}
ren en_drive EN 1k
vsi si_drive 0 pwl(0 0 239.95n 0 240.05n {vdd})
rsi si_drive SI 1k
vmi mi_drive 0 pwl(0 {vdd} 239.95n {vdd} 240.05n 0)
rmi3 mi_drive MI3 1k
rmi2 mi_drive MI2 1k
rmi1 mi_drive MI1 1k
rmi0 mi_drive MI0 1k
rsq SQ VSS 1k
vmq mq_drive 0 pwl(0 0 239.95n 0 240.05n {vdd})
rmq3 mq_drive MQ3 1k
rmq2 mq_drive MQ2 1k
rmq1 mq_drive MQ1 1k
rmq0 mq_drive MQ0 1k

xcore VDD VSS ICTL IREF PD EN SI MI3 MI2 MI1 MI0 SQ MQ3 MQ2 MQ1 MQ0 CLK_INT OUT dp_core
rtree OUT TREE {r_tree}
ctree TREE 0 {c_tree}

.save v(xcore.P0) v(xcore.N0) v(OUT)
.control
let half = supply / 2
tran 100p 410n
let i_tap = v(xcore.P0) - v(xcore.N0)

* mean delay of OUT after the I tap over four cycles at the end of each code
let windows = vector(2)
let windows[0] = 200n
let windows[1] = 370n
let phases = vector(2)
let frequencies = vector(2)
let code = 0
while code < 2
  let start = windows[code]
  let delay = 0
  let cycle = 1
  while cycle < 5
    meas tran reference when i_tap=0 rise=$&cycle td=$&start
    meas tran edge when v(OUT)=$&half rise=1 td=$&reference
    if edge < reference
      echo "error: no OUT edge after the I-tap edge at $&reference s"
      quit 1
    end
    let delay = delay + (edge - reference) / 4
    let cycle = cycle + 1
  end
  meas tran first when i_tap=0 rise=1 td=$&start
  meas tran last when i_tap=0 rise=5 td=$&start
  let phases[code] = 360 * delay / ((last - first) / 4)
  let frequencies[code] = 4 / (last - first)
  let code = code + 1
end

* the control current is fixed, so a circuit change that moves the ring must not pass unseen
let f_itap_mhz = frequencies[0] / 1e6
echo "f_itap_mhz = $&f_itap_mhz"
let f_off = abs(frequencies[0] / fop - 1)
if f_off > 0.06
  echo "error: I-tap frequency $&f_itap_mhz MHz is more than 6 % from f_op"
  quit 1
end

let phase_i = phases[0]
let phase_q = phases[1]
let difference = phase_q - phase_i - 90
let iq_err_deg = difference - 360 * floor((difference + 180) / 360)
echo "phase_i_deg = $&phase_i"
echo "phase_q_deg = $&phase_q"
echo "iq_err_deg = $&iq_err_deg"
.endc
.end
