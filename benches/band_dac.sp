band dac with bias, dco control mirror as load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/band_dac.spice
.param supply=1.8
.temp 27
.options method=trap

* supplies
vdd vdd 0 {supply}
vddl vddl 0 {supply}
ven ens 0 {supply}
ren ens en 50

* blocks under test
xbias en nbias vdd 0 bias
xdac
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13 band14 band15
+ band16 band17 band18 band19 band20 band21 band22 band23 band24 band25 band26 band27 band28 band29 band30 band31
+ band32 band33 band34 band35 band36 band37 band38 band39 band40 band41 band42 band43 band44 band45 band46 band47
+ band48 band49 band50 band51 band52 band53 band54 band55 band56 band57 band58 band59 band60 band61 band62 
+ nbias iband vdd 0 band_dac

* dco control mirror
* lvt keeps iband between 1.23 v and 0.91 v over the bands. a pfet_01v8 of the same size drops iband to 0.38 v at band 63, where the units lose 5 %
xload iband iband vddl vddl sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* fine dac gate load, about 136 units at mid code
xfine fine nbias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=136 ad=0.145 as=0.145 pd=1.58 ps=1.58
vfine fine 0 0.9

* band codes
vband0 bands0 0 0
rband0 bands0 band0 50
vband1 bands1 0 0
rband1 bands1 band1 50
vband2 bands2 0 0
rband2 bands2 band2 50
vband3 bands3 0 0
rband3 bands3 band3 50
vband4 bands4 0 0
rband4 bands4 band4 50
vband5 bands5 0 0
rband5 bands5 band5 50
vband6 bands6 0 0
rband6 bands6 band6 50
vband7 bands7 0 0
rband7 bands7 band7 50
vband8 bands8 0 0
rband8 bands8 band8 50
vband9 bands9 0 0
rband9 bands9 band9 50
vband10 bands10 0 0
rband10 bands10 band10 50
vband11 bands11 0 0
rband11 bands11 band11 50
vband12 bands12 0 0
rband12 bands12 band12 50
vband13 bands13 0 0
rband13 bands13 band13 50
vband14 bands14 0 0
rband14 bands14 band14 50
vband15 bands15 0 0
rband15 bands15 band15 50
vband16 bands16 0 0
rband16 bands16 band16 50
vband17 bands17 0 0
rband17 bands17 band17 50
vband18 bands18 0 0
rband18 bands18 band18 50
vband19 bands19 0 0
rband19 bands19 band19 50
vband20 bands20 0 0
rband20 bands20 band20 50
vband21 bands21 0 0
rband21 bands21 band21 50
vband22 bands22 0 0
rband22 bands22 band22 50
vband23 bands23 0 0
rband23 bands23 band23 50
vband24 bands24 0 0
rband24 bands24 band24 50
vband25 bands25 0 0
rband25 bands25 band25 50
vband26 bands26 0 0
rband26 bands26 band26 50
vband27 bands27 0 0
rband27 bands27 band27 50
vband28 bands28 0 0
rband28 bands28 band28 50
vband29 bands29 0 0
rband29 bands29 band29 50
vband30 bands30 0 0
rband30 bands30 band30 50
vband31 bands31 0 0
rband31 bands31 band31 50
vband32 bands32 0 0
rband32 bands32 band32 50
vband33 bands33 0 0
rband33 bands33 band33 50
vband34 bands34 0 0
rband34 bands34 band34 50
vband35 bands35 0 0
rband35 bands35 band35 50
vband36 bands36 0 0
rband36 bands36 band36 50
vband37 bands37 0 0
rband37 bands37 band37 50
vband38 bands38 0 0
rband38 bands38 band38 50
vband39 bands39 0 0
rband39 bands39 band39 50
vband40 bands40 0 0
rband40 bands40 band40 50
vband41 bands41 0 0
rband41 bands41 band41 50
vband42 bands42 0 0
rband42 bands42 band42 50
vband43 bands43 0 0
rband43 bands43 band43 50
vband44 bands44 0 0
rband44 bands44 band44 50
vband45 bands45 0 0
rband45 bands45 band45 50
vband46 bands46 0 0
rband46 bands46 band46 50
vband47 bands47 0 0
rband47 bands47 band47 50
vband48 bands48 0 0
rband48 bands48 band48 50
vband49 bands49 0 0
rband49 bands49 band49 50
vband50 bands50 0 0
rband50 bands50 band50 50
vband51 bands51 0 0
rband51 bands51 band51 50
vband52 bands52 0 0
rband52 bands52 band52 50
vband53 bands53 0 0
rband53 bands53 band53 50
vband54 bands54 0 0
rband54 bands54 band54 50
vband55 bands55 0 0
rband55 bands55 band55 50
vband56 bands56 0 0
rband56 bands56 band56 50
vband57 bands57 0 0
rband57 bands57 band57 50
vband58 bands58 0 0
rband58 bands58 band58 50
vband59 bands59 0 0
rband59 bands59 band59 50
vband60 bands60 0 0
rband60 bands60 band60 50
vband61 bands61 0 0
rband61 bands61 band61 50
vband62 bands62 0 0
rband62 bands62 band62 50

.control
op
let measured = v(vdd)
set supply = $&measured
setplot const
set units = ( 0 1 2 3 31 32 62 63 )
let current = vector(64)
let previous = 0

* thermometer codes, one operating point each
foreach code $units
  let i = previous
  while i < $code
    alter vband$&i dc = $supply
    let i = i + 1
  end
  let previous = $code
  op
  let measured = -i(vddl)
  set value = $&measured
  if $code = 0
    let measured = -i(vdd) * v(vdd)
    set bias_power = $&measured
    let measured = v(xbias.kick)
    set kick = $&measured
  end
  let measured = v(iband)
  set iband_v = $&measured
  setplot const
  let current[$code] = $value
end

* figures
let iunit_na = current[0] / 512 * 1e9
let iband_ua_b0 = current[0] * 1e6
let iband_ua_b63 = current[63] * 1e6
let steps = vector(5)
let steps[0] = current[1] - current[0]
let steps[1] = current[2] - current[1]
let steps[2] = current[3] - current[2]
let steps[3] = current[32] - current[31]
let steps[4] = current[63] - current[62]
let lsb_step_err_pct = 100 * vecmax(abs(steps / mean(steps) - 1))
let power_uw = $bias_power * 1e6
let kick_v = $kick
let iband_v_b63 = $iband_v
print iunit_na iband_ua_b0 iband_ua_b63 lsb_step_err_pct power_uw kick_v iband_v_b63
.endc
.end
