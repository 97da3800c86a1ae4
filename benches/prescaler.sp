* prescaler testbench, divide by 16 at 1.0 ghz

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/prescaler.spice
.temp 27
.param vsup=1.8
.options method=trap

* supplies, the prescaler on its own source for power
Vdut vdut 0 {vsup}
Vaux vaux 0 {vsup}

* clock through 50 ohm and two kit inverters
Vck cksrc 0 pulse(0 {vsup} 0 60p 60p 440p 1n)
Rck cksrc ck0 50
Xck1 ck0 0 0 vaux vaux ck1 sky130_fd_sc_hd__inv_2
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
let vdd = 1.8
let period = 1e-9
let half_vdd = vdd / 2
tran 20p 70n

meas tran ten when v(en)=$&half_vdd rise=1
meas tran tck1 when v(ck)=$&half_vdd rise=1 td=$&ten
meas tran ref_rise when v(ph0)=$&half_vdd rise=2 td=$&ten
meas tran ref_next when v(ph0)=$&half_vdd rise=3 td=$&ten
meas tran first_rise when v(ph0)=$&half_vdd rise=1 td=$&ten
let ph0_period_ns = (ref_next - ref_rise) * 1e9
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

echo "ph0_period_ns = $&ph0_period_ns"
echo "order_ok = $&order_ok"
echo "en_latency_cycles = $&en_latency"
echo "off_peak_v = $&off_peak"
echo "power_uw = $&power_uw"
.endc

.end
