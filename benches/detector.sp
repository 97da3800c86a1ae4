detector offset, clock to dec and power

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/detector.spice

.param vsup={vdd}
.csparam vsup={vsup}
.options method=trap

* supplies
Vdd vdd 0 {vsup}
Vload vload 0 {vsup}

* ref, rising at 1.04, 11.04 and 21.04 ns
Vref ref_source 0 pulse(0 {vsup} 1n 80p 80p 4.92n 10n)
Rref ref_source ref 50

* fb, 4.5 ns high, first edge held back so that edge 1 always decides late
Vfb fb_source 0 pulse(0 {vsup} 11n 80p 80p 4.42n 10n)
Rfb fb_source fb 50

Xdut ref fb dec vdd 0 detector

* next stage load
Xload dec 0 0 vload vload dec_load sky130_fd_sc_hd__buf_2

.control
let tstep = 10p
let tstop = 31n
let edge2 = 11.04n

* search range in ps
* fb is moved with alter, not alterparam, because a reset would redraw the mismatch samples
let lo = -512
let hi = 512
let dec_lo = 0
let dec_hi = 0

* check both ends
let delay = 11n + lo * 1p
alter @vfb[pulse] = [ 0 $&vsup $&delay 80p 80p 4.42n 10n ]
tran $&tstep $&tstop
meas tran dec_at_lo find v(dec) at=30.5n
let dec_lo = dec_at_lo
destroy all
let delay = 11n + hi * 1p
alter @vfb[pulse] = [ 0 $&vsup $&delay 80p 80p 4.42n 10n ]
tran $&tstep $&tstop
meas tran dec_at_hi find v(dec) at=30.5n
let dec_hi = dec_at_hi
destroy all
if dec_lo > vsup/2 or dec_hi < vsup/2
  echo "offset_ps = failed"
  quit
end

* bisection to 1 ps
let hysteresis = 0
while hi - lo > 1
  let mid = floor((lo + hi) / 2)
  let delay = 11n + mid * 1p
  alter @vfb[pulse] = [ 0 $&vsup $&delay 80p 80p 4.42n 10n ]
  tran $&tstep $&tstop
  meas tran dec_edge2 find v(dec) at=20.5n
  meas tran dec_edge3 find v(dec) at=30.5n
  if abs(dec_edge2 - dec_edge3) > vsup/2
    let hysteresis = hysteresis + 1
  end
  if dec_edge3 > vsup/2
    let hi = mid
  else
    let lo = mid
  end
  destroy all
end
let offset = (lo + hi) / 2

* timing and power just early of the flip
* dec falls after edge 2 because edge 1 decided late
let skew = lo - 20
let delay = 11n + skew * 1p
alter @vfb[pulse] = [ 0 $&vsup $&delay 80p 80p 4.42n 10n ]
tran $&tstep $&tstop
meas tran dec_fall when v(dec)=0.18 fall=1 td=12n
meas tran early_rise when v(xdut.early)=0.9 rise=1 td=11n
meas tran supply_current avg i(vdd) from=11.04n to=21.04n
let clk_to_dec = (dec_fall - edge2) / 1n
let clk_to_latch = (early_rise - edge2) / 1n
let power = -supply_current * vsup / 1u

echo "offset_ps = $&offset"
echo "clk_to_dec_ns = $&clk_to_dec"
echo "clk_to_latch_ns = $&clk_to_latch"
echo "power_uw = $&power"
echo "hysteresis_steps = $&hysteresis"
quit
.endc

.end
