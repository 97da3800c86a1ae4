# bugalo

bugalo is a bang-bang digital PLL for SKY130 that makes the 0.8, 0.9 or 1.0 GHz forwarded clock of a die-to-die chiplet link from a 100 MHz reference. It runs from 1.8 V ±5 % between −40 and 105 °C. A three-stage current-starved ring is tuned by one thermometer array of 64-LSB current-steering cells, addressed by the total code of a coarse band and a fine code, and by six binary cells. At start-up a frequency counter finds the band, measures the DCO gain, presets the fine code and counts the DCO once more at the preset to correct it, so that the proportional step is 0.1 % of the output frequency at every rate and corner. The detector is a sense-amplifier flop with a retiming flop, and the filter is proportional-integral with a one-cycle proportional path.

```
 ref_clk ──┬───────────────────────────────────────────┐
           ▼                                           ▼
      ┌──────────┐ dec ┌──────────────────────────────────┐ cells[503:0] ┌──────────┐ iband
 fb ─▶│ detector │────▶│ bugalo_ctrl on ref_clk           │─────────────▶│ band_dac │──────┐
      └──────────┘     │ sequencer, freq_counter,         │              └──────────┘      ▼
           ▲           │ calibration, pi_filter,          │ fine[20:0]  ┌──────────────────┐
           │           │ drift_tracker, lock_detect,      │────────────▶│ dco_core         │
      ┌──────────┐     │ self_test, regs                  │   bias ────▶│ fine cells, ring,│
      │ divider  │     └──────────────────────────────────┘             │ level restorer   │
      │ ÷8/9/10  │◀── ck ─────────────┬───── ph[7:0] ▲                  └────────┬─────────┘
      └──────────┘                    │    ┌──────────┴┐                         │
                                      └───▶│ prescaler │◀──────── ck ────────────┤
                                           │ ÷16       │      clk_out ◀── clock_buffer
                                           └───────────┘
```

Array cell i conducts when i < 8·band + (fine >> 6). Cells 0 to 503 sit in band_dac and cells 504 to 518 in dco_core (fine[20:6]), with the binary cells of fine & 63 on fine[5:0]. A band hop with its 512-code fine change therefore moves no line.

## Results

Every figure names the run that made it and whether it comes from the model, the schematic or an extracted layout. No block is drawn yet, so every figure below is schematic (junction areas and estimated wire loads).

The figures in the first rows come from one `signoff run signoff/bugalo.toml` of 2026-12-21 on a clean clone (`.ci/run` with an empty HOME, 8 cores) of the commit that took model_agreement off the pending list, on the schematic. The whole `.ci/run` took about 118 minutes: pytest 10, the sign-off's rows 99.5 (5970 s) and its faults check 11.4 (684 s, with the detector slip then planted as a second fault). Model figures come from the model bench in the same run, with its parameters from schematic block benches at the corner. Figures marked as hand runs come from the benches named, run outside the sign-off run.

| figure | tt | ss | ff | limit | status |
|---|---|---|---|---|---|
| dco.fmin_ghz, band 0 fine 0 | 0.392 | 0.359 | 0.452 | at most 0.8 | met on the schematic; held on the extracted block once it is drawn |
| dco.fmax_ghz, band 63 fine 1023 | 1.629 | 1.249 | 2.123 | at least 1.0 | met on the schematic; held on the extracted block once it is drawn |
| dco.overlap_pct, bands 0 and 1, 62 and 63 | 48.9 | 49.2 | 50.3 | at least 25 | met on the schematic; held on the extracted block once it is drawn |
| detector.offset_ps, mean ± 3σ over 30 samples | +14.5, -12.2 | +23.6, -15.7 | +2.1, -18.1 | ±50 | met |
| loop.cal_band, cal_fine, cal_kp (calibration logic) | 19, 428, 20 | 28, 732, 37 | 13, 297, 14 | kp 8 to 63 | met |
| loop.preset_error_pct (transistor run, last prescaler pattern before release) | +0.0029 | +0.0225 | +0.0100 | within 0.05 (aim) | met |
| loop.deck_agreement_pct (transistor run against the preset run, same cycles after each ring's first edge) | -0.0100 | +0.0027 | +0.0156 | within 0.02 (aim) | met |
| loop.mirror_tau_ns (preset run) | 2.37 | 2.88 | 1.41 |  |  |
| loop.first_edge_ps (transistor run, reference 100 ps late) | +190 | +404 | +62 |  |  |
| loop.fb_duty_pct (transistor run) | 50.03 | 50.05 | 50.03 |  |  |
| loop.transistor_count_errors | 0 | 0 | 0 | 0 | met |
| loop.transistor_correction_ps, five cycles | +42 | +42 | +53 | toward zero | met |
| loop.lock_cycles (settling run) | 139 | 139 | 107 | at least 20 | met (lock_typical at tt, lock_every_corner) |
| loop.tie_pp_ps (settling run) | 39.3 | 38.2 | 41.5 | at most 60 | met |
| loop.settle_plus_cycles, settle_minus_cycles (settling run) | 23, 23 | 24, 24 | 22, 24 |  |  |
| loop.model_settle_plus_cycles, model_settle_minus_cycles (model from the settling run's state at each step) | 24, 22 | 25, 22 | 22, 25 |  |  |
| loop.model_detector_offset_ps (the loop bench's detector skew sweep) | -1.95 | -5.00 | +8.15 |  |  |
| loop.settle_error_pct, model against settling run, worse step | 4.3 | 8.3 | 4.2 | at most 20 | met (model_agreement) |
| power.total_mw (power bench) | 12.26 |  |  | at most 20 | met |
| logic.unknown_outputs after reset, Icarus | 0 |  |  | 0 | met |
| logic.failures, the RTL against the model's logic copy and plant over 14 cases | 0 |  |  | 0 | met |
| model.lock_us (model bench) | 29.93 | 29.93 | 29.93 | at most 40 | met |
| model.ramp_lol | 0 | 0 | 0 | 0 | met |
| model.ramp_phase_ps | 29.3 | 31.6 | 41.1 | at most 150 | met |
| model.kp_step_ps | 8.24 | 9.31 | 8.50 | 9 to 11 (stretch) | missed at tt and ff (stretch) |
| model.settle_fine512_cycles, settle_band32_cycles (dac step deck, to 0.02 %) | 15.5, 57.2 | 15.7, 63.2 | 14.2, 51.2 | gain windows wait 64 | met (64 at ss only just) |
| model.mirror_tau_ns (one-cell step in the ring deck) | 1.88 | 3.48 | 1.74 |  |  |
| model.nbias_tau_ns (dac step deck) | 147 | 173 | 124 |  |  |
| model.detector_offset_ps (skew sweep, nominal devices) | -1.9 | -5.0 | +8.2 |  |  |
| monitor.error_pct, hand runs of the monitor bench | 0.0098 (1.0 GHz, earlier form) | 0.0001 (earlier form) | 0.0001 | at most 0.3 | pending (not in the sign-off run) |

The preset is within 0.023 % of N·fref at every corner since the calibration counts the DCO once more at the preset (it was −0.059 % at tt when the preset was extrapolated past the gain codes, see doc/failures.rst), and the transistor run agrees with the dco deck at the same code within 0.016 %. The model, started from the settling run's registers and phase error at each step, settles within two cycles of it after each step (4.3, 8.3 and 4.2 % at tt, ss and ff).


## The loop bench

A closed loop of all seven blocks on transistors takes about 10 s of CPU for each simulated nanosecond, because the array's 519 cells, each behind its own kit inverter, bring the deck to about 4000 devices and 5 GB. Settling, two lock windows and 20 locked cycles would take hours, so the loop bench runs the two runs that the specification allows in its place. Both start from the DC operating point in a hold start: the d_cosim wrapper preloads the logic's registers and states at the preset, the deck holds the preset lines through the operating point, and the ring starts from an enable edge through a kit inverter four reference cycles before the divider is released.

| run | what runs | figures |
|---|---|---|
| characterisation | the dco deck (every block, the lines from sources, the divider in reset, the prescaler on) five coarse codes in two staircase runs that hold each code 20 ns, then six codes around the target, each in a run of its own from the operating point, read over whole 16-cycle prescaler patterns from 30 to 50 ns | the table that the calibration and the settling run use |
| calibration | the counter and calibration RTL in d_cosim, counting an XSPICE oscillator that follows that table through an XSPICE Johnson divide-by-16: six 128-cycle band-search windows, two 512-cycle gain windows at fine codes 256 and 768, and a 512-cycle window at the preset that moves it along the measured slope | loop.cal_band, cal_fine, cal_kp |
| preset | the dco deck at the preset, then one array cell switched on at 45 ns | loop.deck_frequency_ghz, deck_nbias, deck_iband, deck_power_mw, mirror_tau_ns |
| transistor | all seven blocks on transistors with the logic in d_cosim, every line through a kit inverter, four cycles before release and ten after it, the reference 100 ps late from release | loop.preset_error_pct (DCO against N·fref over the last 16-cycle prescaler pattern before release), deck_agreement_pct (against the preset run over the same cycles after its ring's first edge), first_edge_ps, fb_duty_pct, transistor_count_errors (fb periods that are not N DCO cycles), transistor_correction_ps (how far the phase error moved toward zero in five cycles) |
| settling | the transistor detector and the logic, with an oscillator that follows the table behind the measured mirror pole, and an XSPICE divider and prescaler; the reference 300 ps late from release, 200 ps later again after 220 cycles and back after 60 more | loop.lock_cycles, tie_pp_ps, phase_mean_ps, settle_plus_cycles, settle_minus_cycles |
| model | the loop model started from the settling run's registers and phase error at the first edge of each step, with the same table and mirror pole, and the detector's offset from a skew sweep of the transistor detector at the corner (the model bench's detector sweep) | loop.model_detector_offset_ps, model_settle_plus_cycles, model_settle_minus_cycles, settle_error_pct (the worse step's |model − run| / run) |

loop.lock_cycles is the number of reference cycles before the first 200 ps step with the lock flag high and the phase error at the detector within ±30 ps of its mean. loop.tie_pp_ps is the peak-to-peak residual of clk_out's edges from a straight line over those cycles. Settling is counted from each step to where the 10-cycle running mean of the phase error last enters ±20 ps of its final mean. The settling run's logic prints its registers (band, fine code, the integral with its fractional bits, kp and its rescale seeds, dec and lock) going into the first edge of each step, and the model runs from there over the same edges, so each step is compared on its own. Every deck that runs the ring uses trap integration and a 12.5 ps maximum step, chosen from the convergence run in doc/failures.rst. doc/plots/lock_transient.png shows the settling run at tt.

## Running

The set-up, the main job and the tests each take one command on a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make setup loop` | installs the Debian and Python packages, builds the logic for d_cosim, runs the loop bench at tt through `signoff sim`, prints its figures and writes doc/plots/lock_transient.png |
| `make crossings` | runs each block's shortest bench at the four crossings (ss at −40 °C and ff at 105 °C, both at 1.71 V, and each process against the other res and cap corner) and writes doc/crossings.rst, misses too (about 12 minutes) |
| `make setup test` | installs as above, then runs pytest and `signoff run` on every configuration in signoff/ |

`.ci/run` runs the second command. The project needs these tools on PATH: ngspice 45 with its XSPICE code models and vlnggen, Verilator, Icarus Verilog (iverilog and vvp), Yosys with read_slang, OpenSTA (sta), and `signoff`, the sign-off command of this machine. `signoff` judges every row of the specification against signoff/bugalo.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

Every ngspice run claims memory in a file under the system's temporary folder and waits while the machine's other runs hold too much, because a deck of the whole analog side takes 3 to 5 GB. The claims are counted against the machine's memory less 3 GB.

## Benches

| bench | what it runs | corners | wall time a corner in the sign-off run |
|---|---|---|---|
| dco | the dco deck in two staircase runs, both ends of bands 0, 1, 62 and 63, each code held 22 ns | tt, ss, ff | 20 to 37 min with the longer holds |
| detector | the detector between 50 ohm sources, offset found by bisection to 1 ps over ±512 ps of skew, 30 mismatch samples a corner | tt, ss, ff | 20 to 60 s a sample |
| loop | the runs above | tt, ss, ff | 79 to 95 min, much of it waiting for memory |
| power | the analog side on transistors near 1.0 GHz in lock with a meter on each block, and the logic synthesised onto sky130_fd_sc_hd, run through a preset start in Icarus and priced over 20 locked cycles | tt | about 23 min |
| model | block benches at the corner (a DC sweep of bias and band_dac, dco_core alone at six control currents, all at −40, 27 and 105 °C, the control mirror's step, the nbias tail after a 512-code and a 32-band step, a detector skew sweep and divider releases at N = 8, 9 and 10), then the loop model | tt, ss, ff | 10 to 21 min |
| logic | the reset test of bugalo_ctrl in Icarus, then bugalo_ctrl closed around the model's plant in Icarus and compared with the model's logic copy on every reference edge over 14 cases | none | about 1 min, once |

Planted faults are patches in tests/faults/ that the sign-off run applies to a copy of the project. Each must fail a row that passes without it:

| fault | slip | row it must fail | in the sign-off run |
|---|---|---|---|
| band_search_comparison.patch | the band search's comparison inverted in rtl/calibration.sv | logic_bench (logic.failures) | yes |
| detector_receiver_length.patch | the pull-up of the detector's second fb receiver drawn at l=0.7 instead of 0.15 | static_phase_error (3σ −387 ps at ss) and ramp_phase_error (329 ps at tt, hand run) | no: it failed static_phase_error in the faults check of the clean-clone run below, but its 90 detector samples took 684 s and brought `.ci/run` to about 118 of its 120 minutes |

These benches are recorded outside the sign-off run:

| bench | what it runs | figures |
|---|---|---|
| bugalo/monitor_bench.py | the transistor prescaler with its real load, clocked at 0.8, 0.9 and 1.0 GHz through kit inverters, and the counter RTL in d_cosim with four 1024-cycle windows a rate, one started across the Johnson wrap | monitor.error_pct 0.0001 % at 0.8 and 0.9 GHz at tt and ff, 0.0001 % at ss in an earlier form, and 0.0098 % (one count in 10240) at 1.0 GHz at tt in an earlier form with a 100 ps step; 31 to 40 minutes a corner on two cores, which keeps it out of the sign-off run |
| bugalo/dac_bench.py | the whole analog side with every line through a kit inverter: a +kp step, a ±kp toggle every 10 ns across the array boundary at fine 576, and a band hop, at band 18 | tt only, 10 ps step, re-analysed from 30 ns on: step error +0.0016 %, toggle error +0.0022 % (0.22 ps a reference cycle), hop error +0.0005 %, mirror time constant 3.0 ns. The committed bench measures from 30 ns on and has not been run in that form. |
| benches/divider.sp, benches/prescaler.sp | division at 1.0 and 1.25 GHz, fb high time, release, and ck parked low and high for 10 us | tt, ss, ff and ff at 105 °C, 1.71 V: no failure; parked inner nodes within 5 mV of their rails (the ports were not read in those runs; make crossings reads them, within 5.3 mV at the four crossings) |
| benches/band_dac.sp | bias and band_dac with dco_core's control mirror as load, over codes | tt: dump within 41 mV of iband, diode source-gate voltage 1.41 V at the top code |

The development deck benches/behavioural/loop_behavioural.sp closes the same RTL around XSPICE stand-ins for every analog block. It serves no row. pytest runs a cold start, a preset start and a hold start on it.

The loop model in bugalo/model runs per reference cycle: the DCO current summed from the array cells that conduct, each with its own fixed-seed draw, a frequency curve over −40, 27 and 105 °C, the control mirror's pole, the divider's release, the detector, and a Python copy of the logic. Its bench runs in the sign-off run at every corner and takes the DCO curve, the mirror's pole, the nbias tail, the detector's offset and decision delay and the divider's release from block benches at that corner. The cell draw (3 % sigma, fixed seed), the detector noise and the DCO's random walk are still defaults, and no noise source is extracted, so the bandwidth and jitter rows are not printed.

## Repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and bugalo_analog.spice, which wires them. band_dac.spice is generated by circuits/gen_band_dac.py |
| benches/ | plain ngspice decks of the blocks, and benches/behavioural/ with the development loop of XSPICE stand-ins |
| rtl/ | the logic in SystemVerilog, the d_cosim wrappers and their build (rtl/cosim.mk) |
| bugalo/ | measurements, the bench scripts that signoff runs, the loop model (bugalo/model) and plots |
| flow/ | the Yosys script that maps the logic onto sky130_fd_sc_hd for the power bench |
| tests/ | pytest and the cocotb benches of the logic, with tests/cases/ for inputs written here |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | register map, design review, failure notes and plots |

The rtl/cosim.mk build patches a copy of ngspice's Verilator shim, because the stock shim passes no plusargs, reads no port wider than 32 bits and frees the Verilator context too early. ngspice 45 fails on any XSPICE instance of about 400 ports, so the wrapper's output vector carries the rows and columns of the cell array, and an XSPICE stage rebuilds the 525 DAC lines. All Python packages named in the specification are served by PyPI and installed into .venv.
