.subckt detector ref fb dec vdd vss

* ref receiver
* input stage keeps the load on ref near 3 fF
Xref1n ref_n ref vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
Xref1p ref_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14
* drives the tail, the precharge gates and the flop clock inverter, about 15 fF
Xref2n clock ref_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref2p clock ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fb receiver
* two inverters like the ref path, but weaker so the fb edge reaches the pair about 25 ps
* later, which centres the sense amp decision point on zero skew at every corner
Xfb1n fb_n fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xfb1p fb_n fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xfb2n fb_pos fb_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xfb2p fb_pos fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* complement for the negative input
* lags fb_pos by one inverter, which only moves the crossing by half that delay
Xfb3n fb_neg fb_pos vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfb3p fb_neg fb_pos vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* strongarm sense amp
* wide tail for a short integration window
Xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, vth mismatch stays well under 1 ps of skew
Xinpos drain_pos fb_pos tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinneg drain_neg fb_neg tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* regenerative pairs, small for low output load
Xregnpos early_n late_n drain_pos vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xregnneg late_n early_n drain_neg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xregppos early_n late_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xregpneg late_n early_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge of outputs and pair drains
* the drains are reset too, so no charge from the last decision biases the next one
Xpreopos early_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xpreoneg late_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xpredpos drain_pos clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpredneg drain_neg clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nand sr latch
* minimum gates, equal load on early_n and late_n
Xlate1n late late_n late_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xlate2n late_s early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xlate1p late late_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xlate2p late early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xearly1n early early_n early_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xearly2n early_s late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xearly1p early early_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xearly2p early late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* retiming flop, master open while ref is high
* flop clock local inverter
Xfcn flop_clock_n clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xfcp flop_clock_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* clock and flop_clock_n overlap by one inverter delay at each edge, which is safe
* because late only moves about 0.2 ns after the rising edge and never near the falling one
Xmpassn late clock master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xmpassp late flop_clock_n master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xminvn master_n master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xminvp master_n master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* keeper, long channel so the pass gate always wins
Xmkeepn master_keep master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xmkeepp master_keep master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xmholdn master_keep flop_clock_n master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xmholdp master_keep clock master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slave open while ref is low
Xspassn master_n flop_clock_n slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xspassp master_n clock slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsinvn slave_n slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsinvp slave_n slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* keeper, long channel so the pass gate always wins
Xskeepn slave_keep slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xskeepp slave_keep slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsholdn slave_keep clock slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsholdp slave_keep flop_clock_n slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output driver
* sized for one kit cell input plus the route to the logic
Xoutn dec slave vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
Xoutp dec slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

* wire loads
* fb and ref receivers must be laid out as matched copies
Cw_clock clock vss 4f $ wire estimate
Cw_flop_clock_n flop_clock_n vss 2f $ wire estimate
Cw_fb_pos fb_pos vss 1f $ wire estimate
Cw_fb_neg fb_neg vss 1f $ wire estimate
Cw_late late vss 2f $ wire estimate
Cw_dec dec vss 3f $ wire estimate

.ends detector
