bugalo behavioural loop, cold start of the rtl at n = 10

.param n = 10
.param high_cycles = {floor(n / 2)}
.param hz_per_kilocode = {1e12 / 14000}

* logic in d_cosim
acosim [ref rst_n dec ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0]
+ [band62 band61 band60 band59 band58 band57 band56 band55 band54 band53 band52 band51 band50 band49 band48 band47
+  band46 band45 band44 band43 band42 band41 band40 band39 band38 band37 band36 band35 band34 band33 band32 band31
+  band30 band29 band28 band27 band26 band25 band24 band23 band22 band21 band20 band19 band18 band17 band16 band15
+  band14 band13 band12 band11 band10 band9 band8 band7 band6 band5 band4 band3 band2 band1 band0
+  fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6
+  fine5 fine4 fine3 fine2 fine1 fine0
+  bias_en dco_en presc_en div_rst div_n1 div_n0 lock fail] logic
* numparam splits a string holding {n} into several arguments, so +n is written
* out and must be kept equal to n
.model logic d_cosim simulation="build/cosim/bugalo_cosim.so" delay=100p queue_size=512
+ sim_args=["+n=10" "+mode=0" "+lock_window=128"]

* reference and reset
vref_control ref_control 0 0
aref ref_control ref reference
.model reference d_osc cntl_array=[-1 1] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p

vrst rst_a 0 pwl(0 0 52n 0 52.05n 1)
arst [rst_a] [rst_n] reset_bridge
.model reset_bridge adc_bridge in_low=0.4 in_high=0.6 rise_delay=10p fall_delay=10p

* code dacs
aband_dac [band62 band61 band60 band59 band58 band57 band56 band55 band54 band53 band52 band51 band50 band49 band48 band47
+  band46 band45 band44 band43 band42 band41 band40 band39 band38 band37 band36 band35 band34 band33 band32 band31
+  band30 band29 band28 band27 band26 band25 band24 band23 band22 band21 band20 band19 band18 band17 band16 band15
+  band14 band13 band12 band11 band10 band9 band8 band7 band6 band5 band4 band3 band2 band1 band0]
+ [band_a62 band_a61 band_a60 band_a59 band_a58 band_a57 band_a56 band_a55 band_a54 band_a53 band_a52 band_a51
+  band_a50 band_a49 band_a48 band_a47 band_a46 band_a45 band_a44 band_a43 band_a42 band_a41 band_a40 band_a39
+  band_a38 band_a37 band_a36 band_a35 band_a34 band_a33 band_a32 band_a31 band_a30 band_a29 band_a28 band_a27
+  band_a26 band_a25 band_a24 band_a23 band_a22 band_a21 band_a20 band_a19 band_a18 band_a17 band_a16 band_a15
+  band_a14 band_a13 band_a12 band_a11 band_a10 band_a9 band_a8 band_a7 band_a6 band_a5 band_a4 band_a3
+  band_a2 band_a1 band_a0] code_bridge
afine_dac [fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6
+  fine5 fine4 fine3 fine2 fine1 fine0]
+ [fine_a20 fine_a19 fine_a18 fine_a17 fine_a16 fine_a15 fine_a14 fine_a13 fine_a12 fine_a11 fine_a10 fine_a9
+  fine_a8 fine_a7 fine_a6 fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0] code_bridge
.model code_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

aband_sum [band_a62 band_a61 band_a60 band_a59 band_a58 band_a57 band_a56 band_a55 band_a54 band_a53 band_a52 band_a51
+  band_a50 band_a49 band_a48 band_a47 band_a46 band_a45 band_a44 band_a43 band_a42 band_a41 band_a40 band_a39
+  band_a38 band_a37 band_a36 band_a35 band_a34 band_a33 band_a32 band_a31 band_a30 band_a29 band_a28 band_a27
+  band_a26 band_a25 band_a24 band_a23 band_a22 band_a21 band_a20 band_a19 band_a18 band_a17 band_a16 band_a15
+  band_a14 band_a13 band_a12 band_a11 band_a10 band_a9 band_a8 band_a7 band_a6 band_a5 band_a4 band_a3
+  band_a2 band_a1 band_a0] band_code band_sum
.model band_sum summer
afine_sum [fine_a20 fine_a19 fine_a18 fine_a17 fine_a16 fine_a15 fine_a14 fine_a13 fine_a12 fine_a11 fine_a10 fine_a9
+  fine_a8 fine_a7 fine_a6 fine_a5 fine_a4 fine_a3 fine_a2 fine_a1 fine_a0] fine_code fine_sum
.model fine_sum summer in_gain=[64 64 64 64 64 64 64 64 64 64 64 64 64 64 64 32 16 8 4 2 1]

* total code in thousands of lsb
btotal total 0 v = (4096 + 512 * v(band_code) + v(fine_code)) / 1000

* dco
adco total osc dco
* the table is flat below 1000 lsb because the first dc iteration sees 0 V on
* total and d_osc rejects a zero frequency. every real code is above 4096.
.model dco d_osc cntl_array=[0 1 20] freq_array=[{hz_per_kilocode} {hz_per_kilocode} {20 * hz_per_kilocode}]
+ duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p

aenable [osc dco_en bias_en] ck gate
.model gate d_and rise_delay=10p fall_delay=10p

* divider
adiv_release div_rst div_run inverter
.model inverter d_inverter rise_delay=10p fall_delay=10p
adiv_gate [ck div_run] ck_div gate
adiv ck_div fb divider
.model divider d_fdiv div_factor={n} high_cycles={high_cycles} i_count=1 rise_delay=10p fall_delay=10p

* prescaler
apresc_gate [ck presc_en] ck_presc gate
aph0 ph7_n ck_presc null null ph0 ph0_n flop
aph1 ph0 ck_presc null null ph1 ph1_n flop
aph2 ph1 ck_presc null null ph2 ph2_n flop
aph3 ph2 ck_presc null null ph3 ph3_n flop
aph4 ph3 ck_presc null null ph4 ph4_n flop
aph5 ph4 ck_presc null null ph5 ph5_n flop
aph6 ph5 ck_presc null null ph6 ph6_n flop
aph7 ph6 ck_presc null null ph7 ph7_n flop
.model flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p

* detector
asample fb ref null null fb_sampled fb_sampled_n flop
aref_invert ref ref_n inverter
aretime fb_sampled_n ref_n null null dec dec_n flop

* observation
aobserve [ref fb lock] [ref_a fb_a lock_a] observe_bridge
.model observe_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

.save v(ref_a) v(fb_a) v(lock_a) v(band_code) v(fine_code) v(total)
.options method=trap

.control
set num_threads=1
let tend = 42u
tran 100p $&tend 0 1n

let lock_time = -1
meas tran lock_time when v(lock_a)=0.5 rise=1
if lock_time < 0
  echo lock_us = failed
else
  let lock_us = lock_time * 1e6
  echo lock_us = $&lock_us
end

let tread = tend - 1n
meas tran band_out find v(band_code) at=$&tread
meas tran fine_out find v(fine_code) at=$&tread
echo band_out = $&band_out
echo fine_out = $&fine_out

* phase error at the detector
let cycles = 8
let index = 0
let error_sum = 0
let error_min = 1e6
let error_max = -1e6
while index < cycles
  let window = tend - (cycles - index + 0.25) * 10n
  let ref_edge = -1
  meas tran ref_edge when v(ref_a)=0.5 rise=1 td=$&window
  let fb_window = ref_edge - 5n
  let fb_edge = -1
  meas tran fb_edge when v(fb_a)=0.5 rise=1 td=$&fb_window
  if ref_edge < 0 | fb_edge < 0
    echo phase_error_ps = failed
  else
    let error = (fb_edge - ref_edge) * 1e12
    echo phase_error_ps = $&error
    let error_sum = error_sum + error
    if error < error_min
      let error_min = error
    end
    if error > error_max
      let error_max = error
    end
  end
  let index = index + 1
end
let error_mean = error_sum / cycles
let error_span = error_max - error_min
echo phase_mean_ps = $&error_mean
echo phase_span_ps = $&error_span
.endc

.end
