* tspc stages 2 and 3, q follows a at the rising ck edge, held low while en is low
.subckt prescaler_tail_low a ck q enb en vdd vss
* precharged stage, wide pull-down so b falls before stage 3 can dip q
Xp2 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn2 b a m2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3 m2 ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output latch, pull-down kept narrow
Xp3 q b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xn4 q b m3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xn5 m3 ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

* enable clamps, minimum size, off while the prescaler runs
Xhb b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhq q enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends prescaler_tail_low

* the same stages held high while en is low, clamping the input node as well
.subckt prescaler_tail_high a ck q en vdd vss
* precharged stage, wide pull-down so b falls before stage 3 can dip q
Xp2 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn2 b a m2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3 m2 ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output latch, pull-down kept narrow
Xp3 q b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xn4 q b m3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xn5 m3 ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

* enable clamps, minimum size, off while the prescaler runs
Xha a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhq q en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends prescaler_tail_high

* gated shift stage, q = a and en at the rising ck edge, output inverted
.subckt prescaler_nand_stage d en ck qb vdd vss
Xnd a d x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xne x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xpe y en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xpck a ck y vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xt a ck qb en vdd vss prescaler_tail_high
.ends prescaler_nand_stage

* gated shift stage from an inverted input, q = not db and en
.subckt prescaler_nor_stage db enb en ck q vdd vss
Xnd a db vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xne a enb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* three-high pull-up
Xpe y1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xpd y2 db y1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xpck a ck y2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xt a ck q enb en vdd vss prescaler_tail_low
.ends prescaler_nor_stage

.subckt prescaler ck en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* enable inverter
* en low also clamps every tspc stage to the all-low ring pattern, so no node floats while ck is stopped
Xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

* ring input, d1 = en and not q8 and (q2 or not q3 and not q7), stored inverted
* the q2, q3, q7 term breaks every illegal ring pattern within 28 clocks after power-up
Xn1e a1 en x1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xn1l x1 q8b x2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xn1q2 x2 q2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xn1q3 x2 q3b x3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xn1q7 x3 q7b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
* three-high pull-up
Xp1e y1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xp1l y1 q8b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xp1q2 y2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xp1q3 y1 q3b y2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xp1q7 y1 q7b y2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xp1ck a1 ck y1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xt1 a1 ck q1b en vdd vss prescaler_tail_high

* shift chain, polarity alternates
Xs2 q1b enb en ck q2 vdd vss prescaler_nor_stage
Xs3 q2 en ck q3b vdd vss prescaler_nand_stage
Xs4 q3b enb en ck q4 vdd vss prescaler_nor_stage
Xs5 q4 en ck q5b vdd vss prescaler_nand_stage
Xs6 q5b enb en ck q6 vdd vss prescaler_nor_stage
Xs7 q6 en ck q7b vdd vss prescaler_nand_stage
Xs8 q7b enb en ck q8 vdd vss prescaler_nor_stage

* ring return inverter
Xpl q8b q8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
Xnl q8b q8 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

* output gates, ph forced low by en even if ck has stopped
* true outputs take nand and inverter, so ph1 ph3 ph5 ph7 trail by one gate
Xg0 q1b enb ph0 vdd vss prescaler_nor
Xg1 q2 en ph1b vdd vss prescaler_nand
Xi1 ph1b ph1 vdd vss prescaler_inv
Xg2 q3b enb ph2 vdd vss prescaler_nor
Xg3 q4 en ph3b vdd vss prescaler_nand
Xi3 ph3b ph3 vdd vss prescaler_inv
Xg4 q5b enb ph4 vdd vss prescaler_nor
Xg5 q6 en ph5b vdd vss prescaler_nand
Xi5 ph5b ph5 vdd vss prescaler_inv
Xg6 q7b enb ph6 vdd vss prescaler_nor
Xg7 q8 en ph7b vdd vss prescaler_nand
Xi7 ph7b ph7 vdd vss prescaler_inv

* wire estimate
Cw_ck ck vss 6f
* wire estimate
Cw_en en vss 3f
* wire estimate
Cw_enb enb vss 3f
* wire estimate
Cw_q8b q8b vss 2f
* wire estimate
Cw_q7b q7b vss 1.5f
* wire estimate
Cw_q2 q2 vss 1.5f
.ends prescaler

* output drivers, each sized for one kit cell input plus wire
.subckt prescaler_nand a b y vdd vss
Xna y a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnb x b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends prescaler_nand

.subckt prescaler_inv a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends prescaler_inv

.subckt prescaler_nor a b y vdd vss
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xpb x b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpa y a x vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends prescaler_nor
