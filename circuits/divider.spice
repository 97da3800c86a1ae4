* tspc stages 2 and 3, q follows a at the rising ck edge, held low by rst
.subckt divider_tail_low a ck q hold holdb vdd vss
* precharged stage, wide pull-down so b falls before stage 3 can dip q
Xp2 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn2 b a m2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3 m2 ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output latch, pull-down kept narrow
Xp3 q b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xn4 q b m3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xn5 m3 ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

* reset clamps, minimum size, off while the divider runs
Xhb b holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhq q hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends divider_tail_low

* the same stages held high by rst, clamping the input node as well
.subckt divider_tail_high a ck q holdb vdd vss
* precharged stage, wide pull-down so b falls before stage 3 can dip q
Xp2 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn2 b a m2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3 m2 ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output latch, pull-down kept narrow
Xp3 q b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xn4 q b m3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xn5 m3 ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

* reset clamps, minimum size, off while the divider runs
Xha a holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhq q holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends divider_tail_high

.subckt divider ck rst n0 n1 fb vdd vss

* ratio decode, a selects q4 and b selects q5 in the feedback
* n1 n0 = 11 decodes like 10 and divides by 10
Xpa a n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xna a n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpo1 x0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpo2 nor01 n1 x0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xno1 nor01 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xno2 nor01 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpb b nor01 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xnb b nor01 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset clamps
* rst also holds every tspc stage at its reset value without ck, so nothing floats while the dco is off
* the clamped values are the ones the retimed reset gives, so the release still comes through the flops
Xprc rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnrc rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset retiming, two flops on ck
* the counter is released only through these, so every stage sees one release just after a ck edge
* one flop was not enough, a release inside a 0.3 ps window left rsync near mid-rail at the next edge
Xp0r y0 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xp0ck a0 ck y0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xn0r a0 rst vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xt0 a0 ck run1 rst rstb vdd vss divider_tail_low
Xp8r y13 run1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xp8ck a8 ck y13 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xn8r a8 run1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xt8 a8 ck rstq rstb vdd vss divider_tail_high

* reset buffers, static so the reset lines do not float while ck is low
* wider, rsyncb fans out to two stages and the second buffer
Xprb rsyncb rstq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xnrb rsyncb rstq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xprs rsync rsyncb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xnrs rsync rsyncb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

* stage 1, d1 = rsync | not(a q4 | b q5), reset value 1
* 1.26 um to offset the three-high pull-down
Xn1r a1 rsyncb x1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xn1a x1 a x2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xn1q4 x2 q4 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xn1b x1 b x3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xn1q5 x3 q5 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
* clock-gated pull-up, three high
Xp1a y1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xp1q4 y1 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xp1b y2 b y1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xp1q5 y2 q5 y1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xp1r y2 rsyncb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xp1ck a1 ck y2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xt1 a1 ck q1 rstb vdd vss divider_tail_high

* stage 2, q2 inverted, no reset
* stages 1 and 3 are forced to 1 and stages 2 and 4 copy them, so the counter leaves reset from q1..q5 = 11110
* that state is two counts ahead to absorb the retiming flops, and the first fb edge still comes on ck edge N
* rst must be held for at least two ck cycles, which fb already needs
Xn2q a2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xp2q y4 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xp2ck a2 ck y4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xt2 a2 ck q2b rst rstb vdd vss divider_tail_low

* stage 3, reset to 1
Xn3q a3 q2b x5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn3r x5 rsyncb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xp3q y5 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xp3r y5 rsyncb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xp3ck a3 ck y5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xt3 a3 ck q3 rstb vdd vss divider_tail_high

* stage 4, q4 inverted, no reset
Xn4q a4 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xp4q y7 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xp4ck a4 ck y7 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xt4 a4 ck q4b rst rstb vdd vss divider_tail_low

* true q4 for the feedback gate
Xp4i q4 q4b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xn4i q4 q4b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

* stage 5, reset to 0
Xn5q a5 q4b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xn5r a5 rsync vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xp5r y8 rsync vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xp5q y9 q4b y8 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xp5ck a5 ck y9 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xt5 a5 ck q5 rst rstb vdd vss divider_tail_low

* first-lap mask, armed = not rsync and (armed or not q1)
* reset leaves q1 high, so fb must skip that first high phase
Xnar a6 rsync vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xnam a6 armedb x10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnaq x10 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpam y10 armedb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xpaq y10 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xpar y11 rsync y10 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xpack a6 ck y11 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xt6 a6 ck armed rst rstb vdd vss divider_tail_low
Xpai armedb armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xnai armedb armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output retiming, fb = q1 and armed one cycle late
Xnfq a7 q1 x12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnfa x12 armed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpfq y12 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xpfa y12 armed vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xpfck a7 ck y12 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xt7 a7 ck fbb rstb vdd vss divider_tail_high

* fb driver, sized for 10 fF plus wire and one cell input
Xpo fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
Xno fb fbb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* wire estimate
Cw_ck ck vss 4f
* wire estimate
Cw_rst rst vss 2f
* wire estimate
Cw_rsync rsync vss 2f
* wire estimate
Cw_rstb rstb vss 3f
* wire estimate
Cw_rsyncb rsyncb vss 2f
* wire estimate
Cw_q1 q1 vss 1.5f
* wire estimate
Cw_q4 q4 vss 1.5f
* wire estimate
Cw_q5 q5 vss 1.5f
.ends divider
