.subckt bias en nbias vdd vss

* enable inverter
Xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pmos mirror
* l=2 for output resistance, about 64 ua per core branch
Xmp1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmp2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.72 times the core current into the output diode, for 0.36 ua units at tt
Xmp3 nbias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=46 ad=0.58 as=0.58 pd=4.58 ps=4.58

* beta multiplier core
* core runs at 64 ua a branch, eight times the first cut, because at 8 ua its current noise, mirrored onto
* every dac unit, put the dco at -74 dbc/hz at 1 mhz and the model's random jitter at 17.5 ps at ss
* dac unit device so that i_u follows the core over corners
Xmn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=256 ad=0.145 as=0.145 pd=1.58 ps=1.58
* k=4
Xmn2 pgate ngate rtop vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=1024 ad=0.145 as=0.145 pd=1.58 ps=1.58
* eight folds of high-po in parallel, about 1.1k, because the kit's resistor ignores m and mult
Xr1a rtop vss vss sky130_fd_pr__res_high_po_0p69 l=17.8
Xr1b rtop vss vss sky130_fd_pr__res_high_po_0p69 l=17.8
Xr1c rtop vss vss sky130_fd_pr__res_high_po_0p69 l=17.8
Xr1d rtop vss vss sky130_fd_pr__res_high_po_0p69 l=17.8
Xr1e rtop vss vss sky130_fd_pr__res_high_po_0p69 l=17.8
Xr1f rtop vss vss sky130_fd_pr__res_high_po_0p69 l=17.8
Xr1g rtop vss vss sky130_fd_pr__res_high_po_0p69 l=17.8
Xr1h rtop vss vss sky130_fd_pr__res_high_po_0p69 l=17.8

* output diode
* 128 units at 0.36 ua each, 46 ua sets the final settling time constant on the dac gate load
Xmn3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=128 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 3.2 pf
Xcf nbias vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* start-up boost
* the replica sinks 7 units of nbias current against 9 units of core current, so the boost pfets source
* 50x the shortfall while nbias is below 89 % of target and are fully off once it passes
Xrep sense nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsen sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcmp boostg sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref boostg ngate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=9 ad=0.145 as=0.145 pd=1.58 ps=1.58
* short devices keep boostg fast to turn off, l=0.5 keeps the off leakage out of nbias
Xbdi boostg boostg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 110 ua at nbias=0 at tt
Xbst nbias boostg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* kick pulls pgate to vss until ngate rises. pulling pgate toward ngate instead locks up at ss -40 c 1.71 v, where vtn+vtp exceeds the supply
* weak pull-up, stacked because a single l=20 pfet fails the ss model checks
Xsup1 pullup enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsup2 kick enb pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 4 ua, far above the pull-up so kick stays low at every corner
Xsun kick ngate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
* l=4 softens the kick. with l=1 the core overshoots and the boost follows it to 2x the final current.
* m=8 for the eight-fold pgate, which a single device left 59 % short 1 us after enable at ss
Xsus pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
Xoffp pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoffg ngate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoffk kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoffb nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoffs sense en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoffq boostg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
