wcell: one weighting cell, fundamental phase and gain against gain code
* 100 points a period: against 200 at tt every phase moved by at most 0.011 deg, the gain errors by 0.0004 %
* and the 3rd harmonic by 0.012 dB, at about half the run time
.csparam points_per_period = 100
.option klu
.include $ROOT/benches/lib/mirror.spice

* supply
VDD vdd 0 {vdd}

* bias from dp_bias, pins fed by pfet mirrors on VDD
XIREF iref_pin vdd bench_mirror_w4_l1 current={iref}
XICTL ictl_pin vdd bench_mirror_w4_l1 current={ictl_lo}
xbias vdd 0 ictl_pin iref_pin pd vbn_r vbn_w vb_in dp_bias

* logic inputs through 1 kohm, 100 ps edges
VPD pd_s 0 0
RPD pd_s pd 1k
VSI si_s 0 0
RSI si_s si 1k
VSQ sq_s 0 0
RSQ sq_s sq 1k
VMI3 mi3_s 0 PULSE(0 {vdd*b3} 0.2n 100p 100p 1 2)
VMI2 mi2_s 0 PULSE(0 {vdd*b2} 0.2n 100p 100p 1 2)
VMI1 mi1_s 0 PULSE(0 {vdd*b1} 0.2n 100p 100p 1 2)
VMI0 mi0_s 0 PULSE(0 {vdd*b0} 0.2n 100p 100p 1 2)
RMI3 mi3_s mi3 1k
RMI2 mi2_s mi2 1k
RMI1 mi1_s mi1 1k
RMI0 mi0_s mi0 1k
VMQ2 mq_on_s 0 PULSE(0 {vdd} 0.2n 100p 100p 1 2)
RMQ3 0 mq3 1k
RMQ2 mq_on_s mq2 1k
RMQ1 mq_on_s mq1 1k
RMQ0 mq_on_s mq0 1k

* decoders
xdeci vdd 0 pd si mi3 mi2 mi1 mi0 gi11 gi10 gi9 gi8 gi7 gi6 gi5 gi4 gi3 gi2 gi1 gi0 dp_wdec
xdecq vdd 0 pd sq mq3 mq2 mq1 mq0 gq11 gq10 gq9 gq8 gq7 gq6 gq5 gq4 gq3 gq2 gq1 gq0 dp_wdec

.include $ROOT/benches/lib/cell_sweep.spice

.end
