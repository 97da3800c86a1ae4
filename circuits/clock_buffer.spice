.subckt clock_buffer ck out vdd vss

* first stage, gate width of one inv_2, which keeps dco_core's ck tap small
Xn1 stage1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
Xp1 stage1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* taper 3.3, p/n 2.7
* mult repeats m so that the kit mismatch term shrinks with the finger count
Xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 mult=2 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* taper 3.5, p/n 2.8 to offset the skew of the last stage
Xn3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 mult=4 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xp3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 mult=4 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58

* last stage, taper 3 and fanout near 3 into the link load
* p/n 3 gives equal edges at out with the 0.5 pF
Xn4 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 mult=8 m=8 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xp4 out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 mult=8 m=8 ad=3.045 as=3.045 pd=21.58 ps=21.58

Cw_stage2 stage2 vss 2f $ wire estimate
Cw_stage3 stage3 vss 3f $ wire estimate
Cw_out out vss 5f $ wire estimate

.ends
