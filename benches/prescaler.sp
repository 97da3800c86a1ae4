* prescaler testbench, divide by 16 at 1.0 and 1.25 ghz, and ck parked with en low

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/prescaler.spice
.temp 27
.param vsup=1.8
.csparam vsup={vsup}
.options method=trap

* supplies, the prescaler on its own source for power
Vdut vdut 0 {vsup}
Vaux vaux 0 {vsup}

* clock through 50 ohm and two kit cells, hold parks ck high
Vck cksrc 0 pulse(0 {vsup} 0 60p 60p 440p 1n)
Rck cksrc ck0 50
Vhold holdsrc 0 pwl(0 0 1u 0)
Rhold holdsrc hold 50
Xck1 ck0 hold 0 0 vaux vaux ck1 sky130_fd_sc_hd__nor2_2
Xck2 ck1 0 0 vaux vaux ck sky130_fd_sc_hd__inv_4

* enable through a kit buffer, on at 10.3 ns and off at 62.3 ns
Ven ensrc 0 pwl(0 0 10.3n 0 10.36n {vsup} 62.3n {vsup} 62.36n 0)
Xben ensrc 0 0 vaux vaux en sky130_fd_sc_hd__buf_2

Xdut ck en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdut 0 prescaler

* one kit cell input and wire on every phase
Xl0 ph0 0 0 vaux vaux l0 sky130_fd_sc_hd__inv_1
Xl1 ph1 0 0 vaux vaux l1 sky130_fd_sc_hd__inv_1
Xl2 ph2 0 0 vaux vaux l2 sky130_fd_sc_hd__inv_1
Xl3 ph3 0 0 vaux vaux l3 sky130_fd_sc_hd__inv_1
Xl4 ph4 0 0 vaux vaux l4 sky130_fd_sc_hd__inv_1
Xl5 ph5 0 0 vaux vaux l5 sky130_fd_sc_hd__inv_1
Xl6 ph6 0 0 vaux vaux l6 sky130_fd_sc_hd__inv_1
Xl7 ph7 0 0 vaux vaux l7 sky130_fd_sc_hd__inv_1
C0 ph0 0 2f
C1 ph1 0 2f
C2 ph2 0 2f
C3 ph3 0 2f
C4 ph4 0 2f
C5 ph5 0 2f
C6 ph6 0 2f
C7 ph7 0 2f

.control
let vdd = vsup
let half_vdd = vdd / 2
set fails = 0

foreach freq 1.0 1.25
  let period = 1e-9 / $freq
  let half = period / 2 - 60e-12
  alter @vck[pulse] = [ 0 $&vdd 0 60p 60p $&half $&period ]
  let tstep = period / 50
  tran $&tstep 70n

  meas tran ten when v(en)=$&half_vdd rise=1
  meas tran tck1 when v(ck)=$&half_vdd rise=1 td=$&ten
  meas tran ref_rise when v(ph0)=$&half_vdd rise=2 td=$&ten
  meas tran ref_next when v(ph0)=$&half_vdd rise=3 td=$&ten
  meas tran first_rise when v(ph0)=$&half_vdd rise=1 td=$&ten
  let ph0_period = (ref_next - ref_rise) / period
  let en_latency = floor((first_rise - tck1) / period) + 1

  * every phase rises i clocks after ph0 and falls 8 clocks after it rises
  let order_ok = 1
  foreach i 0 1 2 3 4 5 6 7
    let trise = -1
    let tfall = -1
    let tnext = -1
    meas tran trise when v(ph$i)=$&half_vdd rise=2 td=$&ten
    meas tran tfall when v(ph$i)=$&half_vdd fall=2 td=$&ten
    meas tran tnext when v(ph$i)=$&half_vdd rise=3 td=$&ten
    let rise_slot = (trise - ref_rise) / period
    let high_slots = (tfall - trise) / period
    let ph_period = (tnext - trise) / period
    if abs(rise_slot - $i) > 0.3
      let order_ok = 0
    end
    if abs(high_slots - 8) > 0.3
      let order_ok = 0
    end
    if abs(ph_period - 16) > 0.01
      let order_ok = 0
    end
  end

  * all phases low with en off
  let off_peak = 0
  let idle_from = ten - 5e-9
  let stop_from = 64e-9
  foreach i 0 1 2 3 4 5 6 7
    meas tran before max v(ph$i) from=1n to=$&idle_from
    meas tran after max v(ph$i) from=$&stop_from to=70n
    if before > off_peak
      let off_peak = before
    end
    if after > off_peak
      let off_peak = after
    end
  end

  meas tran iavg avg i(vdut) from=$&ref_rise to=$&ref_next
  let power_uw = -iavg * vdd * 1e6

  if order_ok = 0
    let count = $fails + 1
    set fails = "$&count"
  end
  if abs(ph0_period - 16) > 0.01
    let count = $fails + 1
    set fails = "$&count"
  end
  if off_peak > 0.1 * vdd
    let count = $fails + 1
    set fails = "$&count"
  end

  if $freq = 1.0
    let ph0_period_ns = ph0_period * period * 1e9
    echo "ph0_period_ns = $&ph0_period_ns"
    echo "order_ok = $&order_ok"
    echo "en_latency_cycles = $&en_latency"
    echo "off_peak_v = $&off_peak"
    echo "power_uw = $&power_uw"
  else
    echo "ph0_period_cycles_1g25 = $&ph0_period"
    echo "order_ok_1g25 = $&order_ok"
    echo "en_latency_cycles_1g25 = $&en_latency"
    echo "power_uw_1g25 = $&power_uw"
  end
end

* ck stopped after 41 cycles, low or held high, for 10 us, en dropped mid-count with no ck edge after it
* the enable clamps alone must pull every node to a rail, and vdut then carries leakage only
* vdut is averaged over the first and the last microsecond, because trap rings on its samples at the long steps
alter @vck[pulse] = [ 0 $&vdd 0 60p 60p 440p 1n 41 ]
alter @ven[pwl] = [ 0 0 10.3n 0 10.36n $&vdd 40.3n $&vdd 40.36n 0 ]
foreach level 0 1
  if $level = 0
    set parked = ck_low
    alter @vhold[pwl] = [ 0 0 1u 0 ]
  else
    set parked = ck_high
    alter @vhold[pwl] = [ 0 0 40.2n 0 40.26n $&vdd ]
  end
  tran 20p 10.1u 0 2n
  let worst = 0
  set worst_node = none
  * ports are read on their nets, because v(xdut.PORT) does not exist
  foreach node xdut.enb xdut.a1 xdut.q1b xdut.xs2.a xdut.q2 xdut.xs3.a xdut.q3b xdut.xs4.a xdut.q4 xdut.xs5.a xdut.q5b xdut.xs6.a xdut.q6 xdut.xs7.a xdut.q7b xdut.xs8.a xdut.q8 xdut.q8b ph0 xdut.ph1b ph1 ph2 xdut.ph3b ph3 ph4 xdut.ph5b ph5 ph6 xdut.ph7b ph7 xdut.xt1.b xdut.xs2.xt.b xdut.xs3.xt.b xdut.xs4.xt.b xdut.xs5.xt.b xdut.xs6.xt.b xdut.xs7.xt.b xdut.xs8.xt.b
    meas tran top max v($node) from=0.1u to=10.1u
    meas tran bottom min v($node) from=0.1u to=10.1u
    let excursion = top
    if vdd - bottom < top
      let excursion = vdd - bottom
    end
    if excursion > worst
      let worst = excursion
      set worst_node = $node
    end
  end
  meas tran ck_top max v(ck) from=0.1u to=10.1u
  meas tran ck_bottom min v(ck) from=0.1u to=10.1u
  meas tran ipark avg i(vdut) from=9.1u to=10.1u
  meas tran iearly avg i(vdut) from=0.1u to=1.1u
  let worst_mv = worst * 1000
  let park_na = -ipark * 1e9
  let early_na = -iearly * 1e9
  if worst > 0.1 * vdd
    let count = $fails + 1
    set fails = "$&count"
  end
  if ck_top - ck_bottom > 0.1 * vdd
    let count = $fails + 1
    set fails = "$&count"
  end
  echo "park_worst_node_$parked: $worst_node"
  echo "park_worst_excursion_mv_$parked = $&worst_mv"
  echo "park_supply_na_$parked = $&park_na"
  echo "park_supply_early_na_$parked = $&early_na"
end
echo "fails = $fails"
.endc

.end
