.subckt bugalo_analog ref
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11
+ band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23
+ band24 band25 band26 band27 band28 band29 band30 band31 band32 band33 band34 band35
+ band36 band37 band38 band39 band40 band41 band42 band43 band44 band45 band46 band47
+ band48 band49 band50 band51 band52 band53 band54 band55 band56 band57 band58 band59
+ band60 band61 band62
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20
+ bias_en dco_en presc_en div_rst n0 n1 dec fb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck clk_out supply ground

xbias bias_en nbias supply ground bias
xband_dac band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11
+ band12 band13 band14 band15 band16 band17 band18 band19 band20 band21 band22 band23
+ band24 band25 band26 band27 band28 band29 band30 band31 band32 band33 band34 band35
+ band36 band37 band38 band39 band40 band41 band42 band43 band44 band45 band46 band47
+ band48 band49 band50 band51 band52 band53 band54 band55 band56 band57 band58 band59
+ band60 band61 band62
+ nbias iband supply ground band_dac
xdco_core fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20
+ iband nbias dco_en ck supply ground dco_core
xdivider ck div_rst n0 n1 fb supply ground divider
xprescaler ck presc_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 supply ground prescaler
xclock_buffer ck clk_out supply ground clock_buffer
xdetector ref fb dec supply ground detector

* wire estimates
cw_ck ck ground 15f
cw_fb fb ground 5f
cw_iband iband ground 20f
.ends bugalo_analog
