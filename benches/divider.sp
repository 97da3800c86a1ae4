* divider testbench, ratios 8 9 10 at 1.0 and 1.25 ghz, fmax, and ck parked in reset

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/divider.spice
.temp 27
.param vsup=1.8
.csparam vsup={vsup}
.options method=trap

* supplies, the divider on its own source for power
Vdut vdut 0 {vsup}
Vaux vaux 0 {vsup}

* clock through 50 ohm and two kit cells, hold parks ck high
Vck cksrc 0 pulse(0 {vsup} 0 60p 60p 440p 1n)
Rck cksrc ck0 50
Vhold holdsrc 0 pwl(0 0 1u 0)
Rhold holdsrc hold 50
Xck1 ck0 hold 0 0 vaux vaux ck1 sky130_fd_sc_hd__nor2_2
Xck2 ck1 0 0 vaux vaux ck sky130_fd_sc_hd__inv_4

* logic inputs through kit buffers, rst released 0.3 ns after a clock edge
Vrst rstsrc 0 pwl(0 {vsup} 20.3n {vsup} 20.36n 0)
Vn0 n0src 0 dc 0
Vn1 n1src 0 dc 0
Xbr rstsrc 0 0 vaux vaux rst sky130_fd_sc_hd__buf_2
Xb0 n0src 0 0 vaux vaux n0 sky130_fd_sc_hd__buf_2
Xb1 n1src 0 0 vaux vaux n1 sky130_fd_sc_hd__buf_2

Xdut ck rst n0 n1 fb vdut 0 divider

* detector input and wire
Cfb fb 0 10f
Xload fb 0 0 vaux vaux fbload sky130_fd_sc_hd__inv_1

.control
let vdd = vsup
set fails = 0

foreach freq 1.0 1.25
  let period = 1e-9 / $freq
  let half = period / 2 - 60e-12
  alter @vck[pulse] = [ 0 $&vdd 0 60p 60p $&half $&period ]
  foreach ratio 8 9 10
    if $ratio = 8
      alter vn0 dc = 0
      alter vn1 dc = 0
    end
    if $ratio = 9
      alter vn0 dc = $&vdd
      alter vn1 dc = 0
    end
    if $ratio = 10
      alter vn0 dc = 0
      alter vn1 dc = $&vdd
    end
    let tstep = period / 50
    tran $&tstep 90n
    let half_vdd = vdd / 2
    let trel = -1
    let tck1 = -1
    let tfb1 = -1
    let tfb2 = -1
    let tfb5 = -1
    let tfall2 = -1
    let iavg = 0
    meas tran trel when v(rst)=$&half_vdd fall=1
    meas tran tck1 when v(ck)=$&half_vdd rise=1 td=$&trel
    meas tran tfb1 when v(fb)=$&half_vdd rise=1 td=$&trel
    meas tran tfb2 when v(fb)=$&half_vdd rise=2 td=$&trel
    meas tran tfb5 when v(fb)=$&half_vdd rise=5 td=$&trel
    meas tran tfall2 when v(fb)=$&half_vdd fall=2 td=$&trel
    meas tran iavg avg i(vdut) from=$&tfb2 to=$&tfb5
    let fb_period = (tfb5 - tfb2) / 3
    let latency = floor((tfb1 - tck1) / period) + 1
    let high_cycles = floor((tfall2 - tfb2) / period + 0.5)
    let power = -iavg * vdd * 1e6
    let low_from = tfall2 + period / 2
    let low_to = tfall2 + 3.5 * period
    let high_from = tfb2 + period / 2
    let high_to = tfb2 + 3.5 * period
    meas tran low_peak max v(fb) from=$&low_from to=$&low_to
    meas tran high_dip min v(fb) from=$&high_from to=$&high_to
    meas tran reset_peak max v(fb) from=5n to=$&trel
    if abs(fb_period / period - $ratio) > 0.01
      let count = $fails + 1
      set fails = "$&count"
    end
    if tfb1 < 0
      let count = $fails + 1
      set fails = "$&count"
    end
    if latency <> $ratio
      let count = $fails + 1
      set fails = "$&count"
    end
    if high_cycles < 4
      let count = $fails + 1
      set fails = "$&count"
    end
    if high_cycles > 5
      let count = $fails + 1
      set fails = "$&count"
    end
    if $freq = 1.0
      let fb_period_ns = fb_period * 1e9
      echo "fb_period_ns_n$ratio = $&fb_period_ns"
      echo "fb_high_cycles_n$ratio = $&high_cycles"
      echo "release_latency_cycles_n$ratio = $&latency"
      echo "power_uw_n$ratio = $&power"
      echo "fb_low_peak_v_n$ratio = $&low_peak"
      echo "fb_high_dip_v_n$ratio = $&high_dip"
      echo "fb_reset_peak_v_n$ratio = $&reset_peak"
      if $ratio = 10
        echo "release_latency_cycles = $&latency"
      end
      if $ratio = 8
        echo "power_uw = $&power"
      end
    else
      let fb_period_ns = fb_period * 1e9
      echo "fb_period_ns_1g25_n$ratio = $&fb_period_ns"
      echo "fb_high_cycles_1g25_n$ratio = $&high_cycles"
      echo "release_latency_cycles_1g25_n$ratio = $&latency"
      echo "fb_low_peak_v_1g25_n$ratio = $&low_peak"
      echo "fb_high_dip_v_1g25_n$ratio = $&high_dip"
    end
  end
end

* release near a ck edge, inside the setup window of the reset retiming flops
* the first fb edge may come on edge N or N+1 here, but the count must be clean
alter vn0 dc = 0
alter vn1 dc = $&vdd
alter @vck[pulse] = [ 0 $&vdd 0 60p 60p 440p 1n ]
set step = 0
foreach tfall 20.93 20.95 20.97
  let t1 = $tfall * 1e-9
  let t2 = t1 + 60e-12
  alter @vrst[pwl] = [ 0 $&vdd $&t1 $&vdd $&t2 0 ]
  tran 20p 50n
  let half_vdd = vdd / 2
  let trel = -1
  let tck1 = -1
  let tfb1 = -1
  let tfb2 = -1
  let tfall1 = -1
  meas tran trel when v(rst)=$&half_vdd fall=1
  meas tran tck1 when v(ck)=$&half_vdd rise=1 td=$&trel
  meas tran tfb1 when v(fb)=$&half_vdd rise=1 td=$&trel
  meas tran tfb2 when v(fb)=$&half_vdd rise=2 td=$&trel
  meas tran tfall1 when v(fb)=$&half_vdd fall=1 td=$&trel
  let latency = floor((tfb1 - tck1) / 1e-9) + 1
  let high_cycles = floor((tfall1 - tfb1) / 1e-9 + 0.5)
  let margin_ps = (tck1 - trel) * 1e12
  let count = $step + 1
  set step = "$&count"
  if tfb2 < 0
    let count = $fails + 1
    set fails = "$&count"
  end
  if abs((tfb2 - tfb1) / 1e-9 - 10) > 0.01
    let count = $fails + 1
    set fails = "$&count"
  end
  if high_cycles <> 5
    let count = $fails + 1
    set fails = "$&count"
  end
  if latency < 10
    let count = $fails + 1
    set fails = "$&count"
  end
  if latency > 11
    let count = $fails + 1
    set fails = "$&count"
  end
  echo "late_release_rst_to_ck_ps_$step = $&margin_ps"
  echo "late_release_latency_cycles_$step = $&latency"
end

* ck stopped after 41 cycles, low or held high, for 10 us, rst raised mid-count with no ck edge after it
* the reset clamps alone must pull every node to a rail, and vdut then carries leakage only
* vdut is averaged over the first and the last microsecond, because trap rings on its samples at the long steps
alter vn0 dc = 0
alter vn1 dc = $&vdd
alter @vck[pulse] = [ 0 $&vdd 0 60p 60p 440p 1n 41 ]
alter @vrst[pwl] = [ 0 $&vdd 20.3n $&vdd 20.36n 0 40.3n 0 40.36n $&vdd ]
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
  foreach node xdut.rstb xdut.a0 xdut.run1 xdut.a8 xdut.rstq xdut.rsyncb xdut.rsync xdut.a1 xdut.q1 xdut.a2 xdut.q2b xdut.a3 xdut.q3 xdut.a4 xdut.q4b xdut.q4 xdut.a5 xdut.q5 xdut.a6 xdut.armed xdut.armedb xdut.a7 xdut.fbb fb xdut.a xdut.b xdut.nor01 xdut.xt0.b xdut.xt8.b xdut.xt1.b xdut.xt2.b xdut.xt3.b xdut.xt4.b xdut.xt5.b xdut.xt6.b xdut.xt7.b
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
  let ck_top = 0
  let ck_bottom = 0
  meas tran ck_top max v(ck) from=0.1u to=10.1u
  meas tran ck_bottom min v(ck) from=0.1u to=10.1u
  meas tran ipark avg i(vdut) from=9.1u to=10.1u
  meas tran iearly avg i(vdut) from=0.1u to=1.1u
  let worst_mv = worst * 1000
  let park_na = -ipark * 1e9
  let early_na = -iearly * 1e9
  let fb_v = v(fb)[length(v(fb)) - 1]
  if worst > 0.1 * vdd
    let count = $fails + 1
    set fails = "$&count"
  end
  if ck_top - ck_bottom > 0.1 * vdd
    let count = $fails + 1
    set fails = "$&count"
  end
  if fb_v > 0.1 * vdd
    let count = $fails + 1
    set fails = "$&count"
  end
  echo "park_worst_node_$parked: $worst_node"
  echo "park_worst_excursion_mv_$parked = $&worst_mv"
  echo "park_fb_v_$parked = $&fb_v"
  echo "park_supply_na_$parked = $&park_na"
  echo "park_supply_early_na_$parked = $&early_na"
end
alter @vhold[pwl] = [ 0 0 1u 0 ]
alter @vrst[pwl] = [ 0 $&vdd 20.3n $&vdd 20.36n 0 ]

* fmax at ratio 9, which has the slowest feedback gate
alter vn0 dc = $&vdd
alter vn1 dc = 0
set top_freq = 0
set broken = 0
foreach freq 1.25 1.5 1.6 1.7 1.8 1.9 2.0 2.2 2.4 2.6 2.8 3.0
  let period = 1e-9 / $freq
  let half = period / 2 - 40e-12
  alter @vck[pulse] = [ 0 $&vdd 0 40p 40p $&half $&period ]
  let tstep = period / 40
  tran $&tstep 60n
  let half_vdd = vdd / 2
  let tfb2 = -1
  let tfb4 = -1
  meas tran tfb2 when v(fb)=$&half_vdd rise=2 td=25n
  meas tran tfb4 when v(fb)=$&half_vdd rise=4 td=25n
  set pass = 0
  if tfb2 > 0
    if abs((tfb4 - tfb2) / 2 / period - 9) < 0.01
      set pass = 1
    end
  end
  if $pass = 0
    set broken = 1
  end
  if $broken = 0
    set top_freq = $freq
  end
end
echo "fmax_ghz = $top_freq"
echo "fails = $fails"
.endc

.end
