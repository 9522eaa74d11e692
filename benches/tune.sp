ring tuning range, bias and ring with the weighting array as load, ICTL at ictl_lo and ictl_hi side by side
.option klu
.include $ROOT/benches/lib/mirror.spice

vdd VDD 0 {vdd}
vss VSS 0 0
vbench VDDB 0 {vdd}
vring VDDR 0 {vdd}

* control currents, pmos mirrors on the bench supply
xictl_lo ICTL_LO VDDB bench_mirror_w40_l05 current={ictl_lo}
xictl_hi ICTL_HI VDDB bench_mirror_w40_l05 current={ictl_hi}

* reference currents
iref ref_diode 0 dc {2*iref}
xmref_diode ref_diode ref_diode VDDB VDDB sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmref_lo IREF_LO ref_diode VDDB VDDB sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cref_lo IREF_LO 0 1p
xmref_hi IREF_HI ref_diode VDDB VDDB sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cref_hi IREF_HI 0 1p

* released at 5 ns through 1 kohm
vpd pd_drive 0 pwl(0 {vdd} 4.95n {vdd} 5.05n 0)
rpd pd_drive PD 1k

* low control current
xbias_lo VDD VSS ICTL_LO IREF_LO PD VBN_R_LO VBN_W_LO VB_IN_LO dp_bias
xlo VDD VSS VBN_R_LO PD P0L N0L P1L N1L P2L N2L P3L N3L dp_ring
* both cells dump, the state in which every sum carries half of both tails
xarray_lo VDD VSS P0L N0L P1L N1L P2L N2L P3L N3L VBN_W_LO VB_IN_LO
+ VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS
+ VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS
+ SUM_P_LO SUM_N_LO dp_warray
* taps to the array, 60 um at 0.1 fF/um
cw_p0l P0L VSS 6f
cw_n0l N0L VSS 6f
cw_p1l P1L VSS 6f
cw_n1l N1L VSS 6f
cw_p2l P2L VSS 6f
cw_n2l N2L VSS 6f
cw_p3l P3L VSS 6f
cw_n3l N3L VSS 6f

* high control current
xbias_hi VDD VSS ICTL_HI IREF_HI PD VBN_R_HI VBN_W_HI VB_IN_HI dp_bias
xhi VDDR VSS VBN_R_HI PD P0H N0H P1H N1H P2H N2H P3H N3H dp_ring
xarray_hi VDD VSS P0H N0H P1H N1H P2H N2H P3H N3H VBN_W_HI VB_IN_HI
+ VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS
+ VDD VDD VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS
+ SUM_P_HI SUM_N_HI dp_warray
* taps to the array, 60 um at 0.1 fF/um
cw_p0h P0H VSS 6f
cw_n0h N0H VSS 6f
cw_p1h P1H VSS 6f
cw_n1h N1H VSS 6f
cw_p2h P2H VSS 6f
cw_n2h N2H VSS 6f
cw_p3h P3H VSS 6f
cw_n3h N3H VSS 6f

.save i(vring) v(P0L) v(N0L) v(P0H) v(N0H) v(P2H) v(N2H) v(ICTL_HI)
+ v(xhi.x0.T) v(xhi.x1.T) v(xhi.x2.T) v(xhi.x3.T)

.control
* A 50 ps step gave the tuning figures within 0.15 %, the ring tail Vds within 0.2 mV and the I/Q skew within
* 0.01 deg of a 20 ps step (tt, -20 C), at 45 % of its run time.
tran 50p 330n
let i_lo = v(P0L)-v(N0L)
let i_hi = v(P0H)-v(N0H)
let q_hi = v(P2H)-v(N2H)

* frequency over four periods after 200 ns
meas tran per_lo trig i_lo val=0 rise=1 td=200n targ i_lo val=0 rise=5 td=200n
meas tran per_hi trig i_hi val=0 rise=1 td=200n targ i_hi val=0 rise=5 td=200n
let f_low_mhz = 4/per_lo/1e6
let f_high_mhz = 4/per_hi/1e6
print f_low_mhz f_high_mhz

* pin and tail headroom at the high current
meas tran v_ictl_hi_v avg v(ICTL_HI) from=200n to=330n
meas tran vds0 min v(xhi.x0.T) from=200n to=330n
meas tran vds1 min v(xhi.x1.T) from=200n to=330n
meas tran vds2 min v(xhi.x2.T) from=200n to=330n
meas tran vds3 min v(xhi.x3.T) from=200n to=330n
let tail_vds_min_v = vds0
if vds1 < tail_vds_min_v
  let tail_vds_min_v = vds1
end
if vds2 < tail_vds_min_v
  let tail_vds_min_v = vds2
end
if vds3 < tail_vds_min_v
  let tail_vds_min_v = vds3
end
print tail_vds_min_v
meas tran i_ring avg i(vring) from=200n to=330n
let i_ring_hi_ma = -i_ring*1e3
print i_ring_hi_ma

* quadrature of the taps at the high current
meas tran t_i when i_hi=0 rise=1 td=250n
meas tran t_q when q_hi=0 rise=1 td=250n
let lag = 360*(t_q-t_i)/(per_hi/4)
let iq_skew_hi_deg = lag - 360*floor(lag/360) - 90
print iq_skew_hi_deg
.endc

.end
