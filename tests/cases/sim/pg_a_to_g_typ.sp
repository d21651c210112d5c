* arq_pg_dcvspg_1, A to G at typ, 0.05 ns input transition, 2 fF on every output
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.include "{netlist}"

xpg a a_n b b_n g g_n p p_n vdd vss arq_pg_dcvspg_1

vdd vdd 0 1.2
vss vss 0 0

* the driver waveform of the sign-off configuration with 0.05 ns from 20% to 80%; A rises at 0.2 ns and falls at 1.2 ns
va a 0 pwl(0 0 0.2n 0 0.20435n 0.0432 0.208985n 0.0984 0.21362n 0.16128 0.218875n 0.24
+ 0.224435n 0.32928 0.2404n 0.59424 0.24504n 0.66756 0.249675n 0.7368 0.254825n 0.80772 0.25946n 0.86508
+ 0.264095n 0.9156 0.268875n 0.96 0.27285n 0.99096 0.276455n 1.01484 0.280575n 1.03764 0.28521n 1.0584
+ 0.289845n 1.07496 0.295n 1.08936 0.300665n 1.1016 0.30736n 1.11264 0.35423n 1.16544 0.36865n 1.17816
+ 0.380495n 1.18356 0.431175n 1.2 1.2n 1.2 1.20435n 1.1568 1.208985n 1.1016 1.21362n 1.03872
+ 1.218875n 0.96 1.224435n 0.87072 1.2404n 0.60576 1.24504n 0.53244 1.249675n 0.4632 1.254825n 0.39228
+ 1.25946n 0.33492 1.264095n 0.2844 1.268875n 0.24 1.27285n 0.20904 1.276455n 0.18516 1.280575n 0.16236
+ 1.28521n 0.1416 1.289845n 0.12504 1.295n 0.11064 1.300665n 0.0984 1.30736n 0.08736 1.35423n 0.03456
+ 1.36865n 0.02184 1.380495n 0.01644 1.431175n 0)
va_n a_n 0 pwl(0 1.2 0.2n 1.2 0.20435n 1.1568 0.208985n 1.1016 0.21362n 1.03872 0.218875n 0.96
+ 0.224435n 0.87072 0.2404n 0.60576 0.24504n 0.53244 0.249675n 0.4632 0.254825n 0.39228 0.25946n 0.33492
+ 0.264095n 0.2844 0.268875n 0.24 0.27285n 0.20904 0.276455n 0.18516 0.280575n 0.16236 0.28521n 0.1416
+ 0.289845n 0.12504 0.295n 0.11064 0.300665n 0.0984 0.30736n 0.08736 0.35423n 0.03456 0.36865n 0.02184
+ 0.380495n 0.01644 0.431175n 0 1.2n 0 1.20435n 0.0432 1.208985n 0.0984 1.21362n 0.16128
+ 1.218875n 0.24 1.224435n 0.32928 1.2404n 0.59424 1.24504n 0.66756 1.249675n 0.7368 1.254825n 0.80772
+ 1.25946n 0.86508 1.264095n 0.9156 1.268875n 0.96 1.27285n 0.99096 1.276455n 1.01484 1.280575n 1.03764
+ 1.28521n 1.0584 1.289845n 1.07496 1.295n 1.08936 1.300665n 1.1016 1.30736n 1.11264 1.35423n 1.16544
+ 1.36865n 1.17816 1.380495n 1.18356 1.431175n 1.2)
vb b 0 1.2
vb_n b_n 0 0

cg g 0 2f
cg_n g_n 0 2f
cp p 0 2f
cp_n p_n 0 2f

.tran 1p 2.4n 0 2p

.meas tran a_to_g_rise trig v(a) val=0.6 rise=1 targ v(g) val=0.6 rise=1
.meas tran a_to_g_fall trig v(a) val=0.6 fall=1 targ v(g) val=0.6 fall=1

.end
