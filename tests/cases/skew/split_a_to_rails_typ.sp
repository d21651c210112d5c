* arq_split_1, A to Q and Q_N at typ, the driver edge at 0.05 ns input transition, 5 fF on each rail
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 25
.include "{netlist}"

xsplit a q q_n vdd vss arq_split_1

vdd vdd 0 1.2
vss vss 0 0

* the driver waveform of the sign-off configuration written out at 1.2 V, its 20% to 80% time
* scaled to 0.05 ns; A rises at 0.3 ns and falls at 1.5 ns
va a 0 pwl(0n 0 0.3n 0 0.30435n 0.0432 0.30899n 0.0984 0.31362n 0.16128 0.31888n 0.24
+ 0.32443n 0.32928 0.3404n 0.59424 0.34504n 0.66756 0.34968n 0.7368 0.35483n 0.80772 0.35946n 0.86508
+ 0.3641n 0.9156 0.36888n 0.96 0.37285n 0.99096 0.37645n 1.0148 0.38057n 1.0376 0.38521n 1.0584
+ 0.38984n 1.075 0.395n 1.0894 0.40066n 1.1016 0.40736n 1.1126 0.45423n 1.1654 0.46865n 1.1782
+ 0.4805n 1.1836 0.53117n 1.2 1.5n 1.2 1.5044n 1.1568 1.509n 1.1016 1.5136n 1.0387
+ 1.5189n 0.96 1.5244n 0.87072 1.5404n 0.60576 1.545n 0.53244 1.5497n 0.4632 1.5548n 0.39228
+ 1.5595n 0.33492 1.5641n 0.2844 1.5689n 0.24 1.5729n 0.20904 1.5765n 0.18516 1.5806n 0.16236
+ 1.5852n 0.1416 1.5898n 0.12504 1.595n 0.11064 1.6007n 0.0984 1.6074n 0.08736 1.6542n 0.03456
+ 1.6686n 0.02184 1.6805n 0.01644 1.7312n 0)

cq q 0 5f
cq_n q_n 0 5f

* a 1 ps step bound, tighter than the bench's
.tran 1p 2.6n 0 1p

.meas tran a_rise_to_q trig v(a) val=0.6 rise=1 targ v(q) val=0.6 rise=1
.meas tran a_rise_to_q_n trig v(a) val=0.6 rise=1 targ v(q_n) val=0.6 fall=1
.meas tran a_fall_to_q trig v(a) val=0.6 fall=1 targ v(q) val=0.6 fall=1
.meas tran a_fall_to_q_n trig v(a) val=0.6 fall=1 targ v(q_n) val=0.6 rise=1

.end
