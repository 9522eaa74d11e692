pin voltages of ICTL and IREF against their currents, bias block awake and asleep
.option klu

vdd VDD 0 {vdd}
vss VSS 0 0
vawake PD_AWAKE 0 0
vasleep PD_ASLEEP 0 {vdd}

* ideal sources through ammeters
* The pin's voltage at a given current is the figure here, so the sources are ideal rather than mirrors.
vmctl VDD CTL_M 0
ipin_ctl CTL_M ICTL_A dc 80u
vmref VDD REF_M 0
ipin_ref REF_M IREF_A dc {iref}
xawake VDD VSS ICTL_A IREF_A PD_AWAKE VBN_R_A VBN_W_A VB_IN_A dp_bias

* the same currents into a copy asleep
fctl VDD ICTL_S vmctl 1
fref VDD IREF_S vmref 1
xasleep VDD VSS ICTL_S IREF_S PD_ASLEEP VBN_R_S VBN_W_S VB_IN_S dp_bias

.control
* ICTL over its range and a quarter beyond, IREF at its value
dc ipin_ctl 10u 252u 2u
meas dc ictl_20u_v find v(ICTL_A) at=20u
meas dc ictl_200u_v find v(ICTL_A) at=200u
meas dc ictl_250u_v find v(ICTL_A) at=250u
meas dc ictl_20u_asleep_v find v(ICTL_S) at=20u
meas dc ictl_200u_asleep_v find v(ICTL_S) at=200u

* IREF from half to twice its value, ICTL at 80 uA
dc ipin_ref 9u 41u 1u
meas dc iref_10u_v find v(IREF_A) at=10u
meas dc iref_20u_v find v(IREF_A) at=20u
meas dc iref_40u_v find v(IREF_A) at=40u
meas dc iref_20u_asleep_v find v(IREF_S) at=20u
meas dc vb_in_10u_v find v(VB_IN_A) at=10u
meas dc vb_in_20u_v find v(VB_IN_A) at=20u
meas dc vb_in_40u_v find v(VB_IN_A) at=40u
.endc

.end
