power-down current of the macro, logic included, bench currents excluded
.include $ROOT/circuits/dp_top.spice
.include $ROOT/benches/lib/mirror.spice

* control current near f_op at tt, from an early search of the rot bench; the searches of the CI run of b1af72b
* give 82.34 uA there
.param ictl_run = 79.8u
.option klu

vdd VDD 0 {vdd}
vss VSS 0 0
vbench VDDB 0 {vdd}

* control and reference currents, pmos mirrors on the bench supply
xictl ICTL VDDB bench_mirror_w100_l1 current={ictl_run}
xiref IREF VDDB bench_mirror_w20_l1 current={iref}

* awake from 5 ns, asleep again from 205 ns
vpd pd_drive 0 pwl(0 {vdd} 4.95n {vdd} 5.05n 0 204.95n 0 205.05n {vdd})
rpd pd_drive PD 1k
rph4 PH4 VSS 1k
rph3 PH3 VSS 1k
rph2 PH2 VSS 1k
rph1 PH1 VSS 1k
rph0 PH0 VSS 1k

xdut VDD VSS ICTL IREF PD PH4 PH3 PH2 PH1 PH0 OUT RDY dp_top
rtree OUT TREE {r_tree}
ctree TREE 0 {c_tree}

.save i(vdd)
.control
* Asleep nothing moves fast, so the step may grow to 1 ns there; awake the ring's own error control keeps it short.
tran 100p 2.21u 0 1n
meas tran sleeping avg i(vdd) from=1.705u to=2.205u
let i_pd_ua = -sleeping * 1e6
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
