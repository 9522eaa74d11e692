power-down current of the macro, logic included, bench currents excluded
.include $ROOT/circuits/dp_top.spice

* control current near f_op at tt, from an early search of the rot bench; the searches of the CI run of b1af72b
* give 82.34 uA there
.param ictl_run = 79.8u
.option klu

vdd VDD 0 {vdd}
vss VSS 0 0
vbench VDDB 0 {vdd}

* control and reference currents, pmos mirrors on the bench supply
ictl ictl_diode 0 dc {ictl_run}
xmictl_diode ictl_diode ictl_diode VDDB VDDB sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xmictl_out ICTL ictl_diode VDDB VDDB sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=205.8 ps=205.8
cictl_pin ICTL 0 1p
iiref iref_diode 0 dc {iref}
xmiref_diode iref_diode iref_diode VDDB VDDB sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
xmiref_out IREF iref_diode VDDB VDDB sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
ciref_pin IREF 0 1p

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
