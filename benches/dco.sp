dco core bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/dco_core.spice

.param supply=1.8 band=18 fine=512
.temp 27
.options method=trap

Vdd vdd 0 {supply}
Vaux vaux 0 {supply}

* unit bias, 8 units at 0.25 uA
Ibias vaux nbias 2u
Xbiasdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* base and band current of band_dac
Xbase iband nbias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m={512+64*band} ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine code
Vfine0 fine0 0 {supply*(floor(fine/1)-2*floor(fine/2))}
Vfine1 fine1 0 {supply*(floor(fine/2)-2*floor(fine/4))}
Vfine2 fine2 0 {supply*(floor(fine/4)-2*floor(fine/8))}
Vfine3 fine3 0 {supply*(floor(fine/8)-2*floor(fine/16))}
Vfine4 fine4 0 {supply*(floor(fine/16)-2*floor(fine/32))}
Vfine5 fine5 0 {supply*(floor(fine/32)-2*floor(fine/64))}
Vfine6 fine6 0 {floor(fine/64) > 0 ? supply : 0}
Vfine7 fine7 0 {floor(fine/64) > 1 ? supply : 0}
Vfine8 fine8 0 {floor(fine/64) > 2 ? supply : 0}
Vfine9 fine9 0 {floor(fine/64) > 3 ? supply : 0}
Vfine10 fine10 0 {floor(fine/64) > 4 ? supply : 0}
Vfine11 fine11 0 {floor(fine/64) > 5 ? supply : 0}
Vfine12 fine12 0 {floor(fine/64) > 6 ? supply : 0}
Vfine13 fine13 0 {floor(fine/64) > 7 ? supply : 0}
Vfine14 fine14 0 {floor(fine/64) > 8 ? supply : 0}
Vfine15 fine15 0 {floor(fine/64) > 9 ? supply : 0}
Vfine16 fine16 0 {floor(fine/64) > 10 ? supply : 0}
Vfine17 fine17 0 {floor(fine/64) > 11 ? supply : 0}
Vfine18 fine18 0 {floor(fine/64) > 12 ? supply : 0}
Vfine19 fine19 0 {floor(fine/64) > 13 ? supply : 0}
Vfine20 fine20 0 {floor(fine/64) > 14 ? supply : 0}

* enable through a kit buffer
Ven enable 0 pulse(0 {supply} 0.5n 80p 80p 1u 2u)
Xenbuf enable 0 0 vaux vaux en sky130_fd_sc_hd__buf_2

Xdco fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20
+ iband nbias en ck vdd 0 dco_core

* wire estimate
Cw_ck ck 0 20f

* divider, prescaler and clock buffer inputs
Xload1 ck 0 0 vaux vaux load1 sky130_fd_sc_hd__inv_2
Xload2 ck 0 0 vaux vaux load2 sky130_fd_sc_hd__inv_2
Xload3 ck 0 0 vaux vaux load3 sky130_fd_sc_hd__inv_2

.control
* code sweep, ordered by total code
compose bands values 0 0 4 8 12 18 18 18 18 24 30 40 50 63 63
compose fines values 0 1023 0 0 0 0 256 768 1023 0 0 0 0 0 1023
let count = length(bands)
let codes = 4096 + 512*bands + fines
let freqs = codes*0
let powers = codes*0
let duties = codes*0
let i = 0
while i < count
  let b = bands[i]
  let f = fines[i]
  let t = codes[i]
  alterparam band = $&b
  alterparam fine = $&f
  reset

  * run length assumes half the nominal gain, so slow corners still give 21 edges after start-up
  let period = 1e-9/min(0.5*t/14000, 0.7)
  let tstop = 20e-9 + 22*period
  let tstep = 14000/(1.8*t)*1e-9/50
  tran $&tstep $&tstop 0 $&tstep
  set run = $curplot

  * ta and tb are preset because a failed measure keeps its old value
  let vmid = 0.5*v(vdd)[0]
  let ta = -1
  let tb = -1
  meas tran ta when v(ck)=$&vmid rise=1 td=20n
  meas tran tb when v(ck)=$&vmid rise=21 td=20n
  let fq = 0
  let dt = 0
  let pw = 0
  if ta > 0 and tb > ta
    meas tran ck_avg avg v(ck) from=$&ta to=$&tb
    meas tran vdd_avg avg i(vdd) from=$&ta to=$&tb
    let fq = 20/(tb - ta)*1e-9
    let dt = 100*ck_avg/(2*vmid)
    let pw = -vdd_avg*2*vmid*1e3
  end

  setplot const
  let freqs[i] = {$run}.fq
  let duties[i] = {$run}.dt
  let powers[i] = {$run}.pw
  destroy $run
  let fg = freqs[i]
  echo "f_ghz_T$&t = $&fg"
  let i = i + 1
end

* kdco from fine 256 and 768 of band 18
let kdco = (freqs[7] - freqs[6])/512*1e6
echo "kdco_khz_per_lsb = $&kdco"

* duty and power at the point nearest 1 ghz
let best = 0
let i = 0
while i < count
  if abs(freqs[i] - 1) < abs(freqs[best] - 1)
    let best = i
  end
  let i = i + 1
end
let fbest = freqs[best]
let dbest = duties[best]
let pbest = powers[best]
echo "f_ghz_nearest_1g = $&fbest"
echo "duty_pct = $&dbest"
echo "power_mw = $&pbest"

* bands holding 0.8 and 1.0 ghz, codes interpolated between sweep points
let targets = vector(2)
let targets[0] = 0.8
let targets[1] = 1.0
let k = 0
while k < 2
  let goal = targets[k]
  let tcross = -1
  let i = 1
  while i < count
    if tcross < 0 and freqs[i-1] <= goal and freqs[i] > goal
      let tcross = codes[i-1] + (goal - freqs[i-1])*(codes[i] - codes[i-1])/(freqs[i] - freqs[i-1])
    end
    let i = i + 1
  end
  let bandx = -1
  let tx = -1
  if tcross > 0
    let tx = floor(tcross + 0.5)
    let bandx = floor((tcross - 4096 - 512)/512 + 0.5)
    if bandx < 0
      let bandx = 0
    end
    if bandx > 63
      let bandx = 63
    end
  end
  if k = 0
    echo "t_0g8 = $&tx"
    echo "band_0g8 = $&bandx"
  else
    echo "t_1g0 = $&tx"
    echo "band_1g0 = $&bandx"
  end
  let k = k + 1
end
.endc
.end
