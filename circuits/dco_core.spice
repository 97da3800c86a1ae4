.subckt dco_core fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10
+ fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 iband nbias en ck ck_div ck_pre vdd vss

* fine dac binary cells
* current-steering cells as in band_dac, with a dump regulator of their own
* the kit models stop at l=20, so the l=64 source of fine0 is four l=16 in series and the l=32 source of fine1 two
Xsrc0 tail0 nbias stack0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsrc0b stack0 nbias stack0b vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsrc0c stack0b nbias stack0c vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsrc0d stack0c nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xon0 iband fine0 tail0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump0 dump off0 tail0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoffp0 off0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn0 off0 fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc1 tail1 nbias stack1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsrc1b stack1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xon1 iband fine1 tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump1 dump off1 tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoffp1 off1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn1 off1 fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xon2 iband fine2 tail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump2 dump off2 tail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoffp2 off2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn2 off2 fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc3 tail3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xon3 iband fine3 tail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump3 dump off3 tail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoffp3 off3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn3 off3 fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc4 tail4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xon4 iband fine4 tail4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump4 dump off4 tail4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoffp4 off4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn4 off4 fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc5 tail5 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
Xon5 iband fine5 tail5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump5 dump off5 tail5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoffp5 off5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn5 off5 fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc6 tail6 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
Xon6 iband fine6 tail6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdump6 dump off6 tail6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoffp6 off6 fine6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn6 off6 fine6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* array cells 504 to 518, 128 lsb each
Xsrc7 tail7 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
Xon7 iband fine7 tail7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump7 dump off7 tail7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp7 off7 fine7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn7 off7 fine7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc8 tail8 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
Xon8 iband fine8 tail8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump8 dump off8 tail8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp8 off8 fine8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn8 off8 fine8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc9 tail9 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
Xon9 iband fine9 tail9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump9 dump off9 tail9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp9 off9 fine9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn9 off9 fine9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc10 tail10 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
Xon10 iband fine10 tail10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump10 dump off10 tail10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp10 off10 fine10 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn10 off10 fine10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc11 tail11 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
Xon11 iband fine11 tail11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump11 dump off11 tail11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp11 off11 fine11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn11 off11 fine11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc12 tail12 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
Xon12 iband fine12 tail12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump12 dump off12 tail12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp12 off12 fine12 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn12 off12 fine12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc13 tail13 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
Xon13 iband fine13 tail13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump13 dump off13 tail13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp13 off13 fine13 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn13 off13 fine13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc14 tail14 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
Xon14 iband fine14 tail14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump14 dump off14 tail14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp14 off14 fine14 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn14 off14 fine14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc15 tail15 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
Xon15 iband fine15 tail15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump15 dump off15 tail15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp15 off15 fine15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn15 off15 fine15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc16 tail16 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
Xon16 iband fine16 tail16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump16 dump off16 tail16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp16 off16 fine16 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn16 off16 fine16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc17 tail17 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
Xon17 iband fine17 tail17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump17 dump off17 tail17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp17 off17 fine17 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn17 off17 fine17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc18 tail18 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
Xon18 iband fine18 tail18 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump18 dump off18 tail18 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp18 off18 fine18 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn18 off18 fine18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc19 tail19 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
Xon19 iband fine19 tail19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump19 dump off19 tail19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp19 off19 fine19 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn19 off19 fine19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc20 tail20 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
Xon20 iband fine20 tail20 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump20 dump off20 tail20 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp20 off20 fine20 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn20 off20 fine20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsrc21 tail21 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
Xon21 iband fine21 tail21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdump21 dump off21 tail21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffp21 off21 fine21 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xoffn21 off21 fine21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump regulator
* a native follower holds dump at iband's voltage, so a steered unit source keeps its drain voltage.
* the keep units hold the follower on when every cell steers into iband
Xsrckeep tailkeep nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
Xdumpkeep dump vdd tailkeep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsenseref senseref iband vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsensedump sensedump dump vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmirref senseref senseref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmirdump sensedump senseref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcomp sensedump vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xfollow vdd sensedump dump vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* control mirror
* low-vt devices keep iband's headroom for the dac: the standard pfet needed 1.45 v at the top code at
* ss, -40 c. at the top code this diode reads 0.81 to 0.99 v, and 1.13 v at ss with low res and cap
Xdiode iband iband vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* replica runs at half the diode current to save power
Xreplica nmirror iband vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xnmirror nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* starving devices, 2.4 times the diode current on the p side and 2.5 times on the n side
* keep these narrow, because a large phead or nfoot capacitance bypasses the starving device and
* lets the ring fall into a small-swing mode at low codes. at 170 um the bottom code at ff, 105 c
* ran 2.1 ghz in that mode, at 120 um the mode starts below 0.75 of the bottom code's current
Xpstarve1 phead1 iband vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpstarve2 phead2 iband vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpstarve3 phead3 iband vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xnstarve1 nfoot1 nmirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xnstarve2 nfoot2 nmirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xnstarve3 nfoot3 nmirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ring stage 1, gated by en
* min length, 1.6 times the first cut's width so that the top code runs 1.46 ghz at ss, -40 c
Xp1 ring1 ring3 phead1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn1 ring1 ring3 ngate1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
* twice the inverter width so the series gate costs little delay
Xgate1 ngate1 en nfoot1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xhold1 ring1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ring stages 2 and 3
Xp2 ring2 ring1 phead2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn2 ring2 ring1 nfoot2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp3 ring3 ring2 phead3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn3 ring3 ring2 nfoot3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ring load
* linear 64 ff per node. with 128 ff the ring's own delay held the top code to 1.07 ghz at ss, -40 c
Xload1 ring1 vss sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66
Xload2 ring2 vss sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66
Xload3 ring3 vss sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66

* level restorer
* ac coupled and self biased at its own trip point, which keeps the duty near 50 %
Xcouple ring3 restore_in sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xbiasp restore_out restore_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbiasn restore_out restore_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long feedback gate keeps the bias corner far below the ring frequency
Xfeedn restore_in en restore_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfeedp restore_in en_b restore_out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* parks the input high while disabled, so ck rests low and no current flows
Xpark restore_in en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock taps
* one buffer for each clock load, because the tspc divider and prescaler draw
* a different charge at each edge and put their patterns on every load of a
* shared node. at the tt preset with both running, clk_out's periods scatter by
* 0.03 ps rms against 2.2 ps with one shared buffer. the first stages hold
* restore_out's load to 5.2 um of gate, against 3 um before

* ck to the clock buffer's 3.3 um input, rises in 54 ps and falls in 40 ps (20 to 80 %, tt, 1 ghz)
* restore_out's edges are slow, so the first stage's ratio sets ck's duty: its
* 0.9 um pfet gives 53.7 % at tt as the shared buffer did, and 1.05 um gave
* 1.5 points less than 0.84 um at ss
Xckp1 ck_b restore_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
Xckn1 ck_b restore_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xckp2 ck ck_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xckn2 ck ck_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ck_div to the divider's 35 um of clock gates, fanout 4 into the last stage
* rises in 93 ps and falls in 63 ps, against 157 and 97 ps on the shared ck before
Xdivp1 ck_div_b restore_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
Xdivn1 ck_div_b restore_out vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xdivp2 ck_div ck_div_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdivn2 ck_div ck_div_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* ck_pre to the prescaler's 33 um of clock gates, sized as ck_div
* rises in 89 ps and falls in 62 ps
Xprep1 ck_pre_b restore_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
Xpren1 ck_pre_b restore_out vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xprep2 ck_pre ck_pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpren2 ck_pre ck_pre_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* enable inverter
Xenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimate
Cw_iband iband vss 10f
Cw_nbias nbias vss 10f
Cw_dump dump vss 5f
Cw_nmirror nmirror vss 5f
Cw_ring1 ring1 vss 2f
Cw_ring2 ring2 vss 2f
Cw_ring3 ring3 vss 3f
Cw_ck ck vss 2f
Cw_ck_div ck_div vss 2f
Cw_ck_pre ck_pre vss 2f
.ends dco_core
