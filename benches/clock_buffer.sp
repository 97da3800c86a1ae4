clock buffer bench, 1.0 GHz into the 0.5 pF link load
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/clock_buffer.spice

.param supply=1.8
.temp 27
.options method=trap

Vdriver vdriver 0 {supply}
Vcell vcell 0 {supply}

* ck source
* the pulse is 20 ps shorter than half a period so that ck leaves the inv_2 at 50 % duty
Vgen gen 0 pulse(0 {supply} 0 80p 80p 400p 1n)
Rgen gen ck_in 50
Xdriver ck_in 0 0 vdriver vdriver ck sky130_fd_sc_hd__inv_2

Xdut ck out vcell 0 clock_buffer
Cload out 0 0.5p

.tran 2p 12n

.control
run

let vmid = 0.5*mean(v(vcell))
let vlow = 0.2*mean(v(vcell))
let vhigh = 0.8*mean(v(vcell))
let pcell = -v(vcell)*i(vcell)

* sentinels, so a failed measurement shows
let t_delay = -1
let t_rise = -1
let t_fall = -1
let out_rise = -1
let out_fall = -1
let out_next = -1
let ck_rise = -1
let ck_fall = -1
let ck_next = -1
let p_avg = -1

* settled cycle 6
meas tran t_delay trig v(ck) val=$&vmid rise=6 targ v(out) val=$&vmid rise=6
meas tran t_rise trig v(out) val=$&vlow rise=6 targ v(out) val=$&vhigh rise=6
meas tran t_fall trig v(out) val=$&vhigh fall=6 targ v(out) val=$&vlow fall=6
meas tran out_rise when v(out)=$&vmid rise=6
meas tran out_fall when v(out)=$&vmid fall=7
meas tran out_next when v(out)=$&vmid rise=7
meas tran ck_rise when v(ck)=$&vmid rise=6
meas tran ck_fall when v(ck)=$&vmid fall=7
meas tran ck_next when v(ck)=$&vmid rise=7
meas tran p_avg avg pcell from=5n to=11n

let failed = (t_delay lt 0) + (t_rise lt 0) + (t_fall lt 0) + (out_fall lt out_rise) + (out_next lt out_fall) + (ck_fall lt ck_rise) + (p_avg lt 0)
let delay_ps = t_delay*1e12
let rise_ps = t_rise*1e12
let fall_ps = t_fall*1e12
let duty_pct = 100*(out_fall - out_rise)/(out_next - out_rise)
let duty_ck_pct = 100*(ck_fall - ck_rise)/(ck_next - ck_rise)
let power_mw = p_avg*1e3
echo "delay_ps = $&delay_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
echo "duty_ck_pct = $&duty_ck_pct"
echo "power_mw = $&power_mw"
echo "failed_meas = $&failed"
.endc

.end
