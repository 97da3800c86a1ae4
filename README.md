# bugalo

bugalo is a bang-bang digital PLL for SKY130 that makes the 0.8, 0.9 or 1.0 GHz forwarded clock of a die-to-die chiplet link from a 100 MHz reference. It runs from 1.8 V ±5 % between −40 and 105 °C. A three-stage current-starved ring is tuned by one thermometer array of 128-LSB current-steering cells, addressed by the total code of a coarse band and a fine code, and by seven binary cells. Its schematic spans at most 0.7 GHz at the lowest code and at least 1.4 GHz at the highest usable code at every corner and crossing, so that a drawn ring that loses a quarter of its speed still reaches 1.0 GHz cold on a slow die. At start-up a frequency counter finds the band, measures the DCO gain, presets the fine code and counts the DCO once more at the preset to correct it, so that the proportional step is 0.1 % of the output frequency at every rate and corner. The detector is a sense-amplifier flop with a retiming flop, and the filter is proportional-integral, its proportional step reaching the DAC lines on the falling reference edge, 1.5 reference cycles after the detector's edge.

```
 ref_clk ──┬───────────────────────────────────────────┐
           ▼                                           ▼
      ┌──────────┐ dec ┌──────────────────────────────────┐ cells[503:0] ┌──────────┐ iband
 fb ─▶│ detector │────▶│ bugalo_ctrl on ref_clk           │─────────────▶│ band_dac │──────┐
      └──────────┘     │ sequencer, freq_counter,         │              └──────────┘      ▼
           ▲           │ calibration, pi_filter,          │ fine[21:0]  ┌───────────────────┐
           │           │ drift_tracker, lock_detect,      │────────────▶│ dco_core          │
           │           │ self_test, regs                  │   bias ────▶│ fine cells, ring, │
           │           └──────────────────────────────────┘             │ level restorer,   │
           │                             ▲ ph[7:0]                      │ three clock taps  │
           │                        ┌────┴──────┐                       └──┬──────┬──────┬──┘
      ┌──────────┐                  │ prescaler │◀─────── ck_pre ──────────┘      │      │
      │ divider  │◀─────────────────┼───────────┼──────── ck_div ─────────────────┘      │ ck
      │ ÷8/9/10  │                  │ ÷16       │                                        ▼
      └──────────┘                  └───────────┘                    clk_out ◀── clock_buffer
```
Array cell i conducts when i < 8·band + (fine >> 7). Cells 0 to 503 sit in band_dac and cells 504 to 518 in dco_core (fine[21:7]), with the binary cells of fine & 127 on fine[6:0]. The total code is 4096 + 1024·band + fine, the base being 256 units of 16 LSB. A band hop with its 1024-code fine change therefore moves no line. Every constant of this code map derives from the number of binary cells in rtl/code_map_pkg.sv, and bugalo/code_map.py derives the same in Python. The level restorer drives one tap buffer for each clock load (ck to the clock buffer, ck_div to the divider, ck_pre to the prescaler), so the TSPC loads' patterns stay off clk_out.

## Results

The figures below come from the clean-clone sign-off run of commit f08c7ec on 2026-12-22, on the schematic, which took 20.0 minutes on 8 cores and 5842 CPU-seconds in its benches, the three faults' included, and ended SIGNOFF OPEN.

| figure | tt | ss | ff | limit | status |
|---|---|---|---|---|---|
| dco.fmin_ghz, band 0 fine 0 | 0.401 | 0.346 | 0.501 | at most 0.8 | met on the schematic |
| dco.fmax_ghz, band 63 fine 2047 | 2.236 | 1.771 | 2.839 | at least 1.0 | met on the schematic |
| dco.overlap_pct, bands 0 and 1, 62 and 63 | 49.94 | 50.47 | 49.77 | at least 25 | met on the schematic |
| detector.offset_ps, mean + 3σ and mean − 3σ over 30 samples, ref and fb from 50 Ω sources with 80 ps edges (0 to 100 %) | +14.96, −12.33 | +24.06, −15.23 | +2.47, −18.20 | ±50 | met |
| loop.cal_band, cal_fine, cal_kp (calibration logic) | 11, 1079, 25 | 15, 925, 29 | 7, 1158, 18 | kp 8 to 255 | met |
| loop.preset_error_pct (transistor run, last prescaler pattern before release) | +0.0185 | −0.0036 | +0.0017 | within 0.05 (aim) | met |
| loop.open_loop_error_pct (transistor run, preset code after release) | +0.0116 | −0.0320 | +0.0020 |  |  |
| loop.deck_agreement_pct (transistor run against the preset run, same cycles after each ring's first edge) | +0.0022 | −0.0035 | −0.0084 | within 0.02 (aim) | met |
| loop.mirror_tau_ns (preset run) | 1.32 | 1.33 | 1.21 |  |  |
| loop.first_edge_ps, settling_first_edge_ps | +424.27, +424.25 | +638.05, +638.07 | +352.32, +352.32 | within 20 ps of each other | met (first_edge_gap_ps −0.016, +0.021, +0.002; gates the bench) |
| loop.fb_duty_pct (transistor run) | 50.08 | 50.10 | 50.09 |  |  |
| loop.transistor_count_errors | 0 | 0 | 0 | 0 | met (gates the bench) |
| loop.transistor_initial_error_ps, transistor_correction_ps over five cycles | 523, +50.1 | 741, +20.5 | 452, +43.5 |  |  |
| loop.transistor_step_ps, transistor_drift_ps (open-loop drift over five cycles from preset_error_pct) | 9.77, +9.26 | 8.44, −1.81 | 9.31, +0.84 |  |  |
| loop.transistor_margin_steps, correction less drift in proportional steps | 4.18 | 2.65 | 4.59 | at least 1.5 | met (gates the bench) |
| loop.transistor_model_error_ps, the model's correction from the transistor run's registers against the run's own, each less its own open-loop line | 0.87 | 4.56 | 0.91 | two proportional steps | met (gates the bench) |
| loop.transistor_model_phase_ps, the same as absolute phases | 2.73 | 8.25 | 2.52 |  |  |
| loop.lock_cycles (settling run) | 155 | 123 | 171 | at least 20 | met (lock_typical at tt, lock_every_corner) |
| loop.settling_tie_pp_ps (settling run) | 51.80 | 43.24 | 49.53 |  |  |
| loop.fixed_code_tie_ps (preset code, divider dividing and prescaler running, 160 cycles) | 0.35 | 1.37 | 0.14 | 1 (plan's budget) | over at ss (pending as fixed_code_tie_ss) |
| loop.tie_pp_ps, the two above added | 52.15 | 44.61 | 49.67 | at most 60 | met |
| loop.settle_plus_cycles, settle_minus_cycles (settling run) | 21, 25 | 25, 27 | 23, 22 |  |  |
| loop.model_settle_plus_cycles, model_settle_minus_cycles (model from the settling run's state at each step) | 22, 25 | 26, 25 | 23, 22 |  |  |
| loop.settle_error_pct, model against settling run, worse step | 4.76 | 7.41 | 0.00 | at most 20 | met (model_agreement) |
| power.total_mw, the analog side on transistors at the calibrated presets plus the logic priced from the kit's tt Liberty with the activity of an Icarus run at the same presets, its clock-only flops simulated on the kit's schematic cell netlists, which carry no layout parasitics and which the kit's Liberty prices at over twice their power there; no clock tree, because the logic is not placed | 13.88 |  |  | at most 20 | met |
| power.analog_mw (bias_mw), logic_mw | 9.003 (0.320), 4.876 |  |  |  |  |
| power.cal_band, cal_fine, cal_kp (calibration logic on the power bench's own dco decks) | 11, 1079, 25 |  |  |  |  |
| logic.unknown_outputs after reset, Icarus | 0 |  |  | 0 | met |
| logic.failures, the RTL against the model's logic copy and plant | 0 |  |  | 0 | met |
| model.lock_us (model bench) | 29.96 | 29.96 | 29.96 | at most 40 | met |
| model.ramp_lol | 0 | 0 | 0 | 0 | met |
| model.ramp_phase_ps | 36.4 | 37.9 | 44.7 | at most 150 | met |
| model.rj_ps, rj_tone_ps (the corner's noise, N = 10, 10 kHz to 50 MHz, ideal reference) | 15.19, 15.22 | 14.01, 14.03 | 18.64, 18.66 | at most 12 at ss | missed (pending as random_jitter) |
| model.bandwidth_mhz (the corner's noise) | 6.42 | 6.80 | 6.55 | under 10 | met |
| model.bandwidth_noise_x0.5_mhz, bandwidth_noise_x2_mhz (half and twice the noise power) | 6.60, 6.85 | 7.24, 6.37 | 7.00, 5.23 |  |  |
| model.line_delay_0p00_bandwidth_mhz, line_delay_0p00_rj_ps (the one-cycle proportional path, same noise) | 8.62, 12.22 | 9.18, 11.06 | 8.53, 15.20 |  | not built (the RTL takes the lines on the falling edge) |
| model.pn_1mhz_dbc, free-running DCO at 1 MHz | −78.0 | −79.7 | −75.8 |  |  |
| model.pn_1mhz by group: ring, starving, mirror, dac (bias block and units) | −101.6, −92.8, −81.9, −80.5 | −101.9, −96.9, −86.5, −80.9 | −98.4, −89.1, −78.3, −79.9 |  |  |
| model.detector_noise_ps (detector's input-referred noise) | 0.092 | 0.119 | 0.081 |  |  |
| model.noise_frequency_ghz (where the noise decks ran) | 1.0094 | 1.0047 | 1.0142 | 1.0 | off by up to 1.4 % (pending as noise_code_frequency) |
| model.ramp_n8_kp_least, ramp_n10_kp_extracted_max (the ramp's least kp at N = 8, its largest at N = 10 times 1.35) | 14, 45 | 21, 76 | 10, 26 | 8 to 255 | met |
| model.kp_step_ps | 10.83 | 11.10 | 11.25 | 9 to 11 (stretch) | missed at ss and ff (stretch, pending as kp_step_reading) |
| model.settle_fine512_cycles, settle_band32_cycles (dac step deck, a 1024-code and a 32-band step, to 0.02 %) | 0.51, 24.6 | 0.61, 33.0 | 0.48, 18.7 | gain windows wait 64 | met |
| model.mirror_tau_ns (one-cell step in the ring deck) | 0.974 | 1.077 | 0.821 |  |  |
| model.nbias_tau_ns (dac step deck) | 109 | 138 | 90 |  |  |
| model.detector_offset_ps (skew sweep, nominal devices) | −1.95 | −5.00 | +7.40 |  |  |
| monitor.error_pct, worst of four 64-cycle windows at each of 0.8, 0.9 and 1.0 GHz, one a rate across the prescaler's wrap | 0.0001 | 0.0001 | 0.0001 | at most 0.3 | met (every count exact, and 0.0001 is the 0.9 GHz clock's rounded period) |

No block is drawn yet, so every figure is schematic (junction areas and estimated wire loads). Model figures come from the model bench in the same run, with its parameters from schematic block benches at the corner. The ff figures moved slightly from earlier runs because every run folder now sets ng_nomodcheck, which keeps the kit's ff model parameters unclamped (the detector's ff bound went from −18.59 to −18.20 ps).

The static phase error holds for a ref edge at the detector's pin of 80 ps (0 to 100 %) or faster. A slower edge delays the ref receiver more than the fb path and moves the offset positive, and ref driven by a kit clkbuf_1 fails the limit at ss.

Since the run of 7a050dc the DAC lines take the code on the falling reference edge, 1.5 cycles after the detector's edge, which keeps model.bandwidth_mhz near 6.5 MHz with the corners' own noise and put loop.tie_pp_ps at 44.6 to 52.1 ps against 37.3 to 40.0 before. The bias block's core now runs at eight times its current, which cut the model's random jitter at ss from 17.5 ps (model bench hand run of 969573f, schematic block benches) to 14.0 ps and added about 0.2 mW (power.total_mw 13.68 in a power bench hand run at tt on the falling-edge line bank before the change, schematic). model.rj_ps still misses its limit at ss. Any noise breaks up the limit cycle, so its 10.7 ps rms at ss stays in the figure, and the one-cycle proportional path, which the model's line-delay record puts at 11.1 ps at ss, would take the bandwidth to 9.2 MHz (doc/failures.rst). doc/plots/phase_noise.png draws the free-running DCO's phase noise by device group and doc/plots/jitter_transfer.png the model's jitter transfer, both at ss from the run above. The Noise section says how these figures are estimated.

At the four crossings the schematic DCO spans 0.207 to 0.603 GHz at its lowest code and 1.464 to 2.732 GHz at its usable top, with kp of 9 to 39 at N = 8 and 13 to 56 at N = 10 (make crossings, doc/crossings.rst). doc/plots/tuning_curves.png draws the dco bench's measured codes at tt, ss and ff from the run above.

The preset is within 0.02 % of N·fref at every corner, because the calibration counts the DCO once more at the preset. The schematic decks hold no mismatch, so the loop bench's comparisons take no cell spread and start the model from its own lock code (doc/failures.rst).

The loop bench also ran at N = 8 at tt on the new DCO, by hand through `signoff sim` with BUGALO_RATIO set as `make loop N=8` does, on the schematic with the code of 7a050dc. It locked, with these figures:

| figure | tt, N = 8 |
|---|---|
| loop.cal_band, cal_fine, cal_kp, release_cycle | 6, 1447, 17, 5 |
| loop.preset_error_pct, deck_agreement_pct | −0.0133, −0.0099 |
| loop.first_edge_ps, settling_first_edge_ps | −548, −228 |
| loop.transistor_count_errors, transistor_margin_steps | 0, 4.29 |
| loop.transistor_model_error_ps | 2.96 |
| loop.lock_cycles, settling_tie_pp_ps, fixed_code_tie_ps, tie_pp_ps | 107, 37.71, 0.10, 37.80 |
| loop.settle_plus_cycles, settle_minus_cycles, model's | 21, 24 and 22, 24 |
| loop.settle_error_pct | 4.76 |
| loop.mirror_tau_ns (preset run) | 0.002, a fit at its lower bound (pending as mirror_fit_n8) |

The preset run's one-cell step at N = 8 shows a pole near 0.6 ns in its single periods, but the fit settled at its lower bound, so this settling run ran its XSPICE oscillator without the mirror's pole. The runs at N = 9 were made on the six-binary-cell DCO (commit 7228cec) and have not been repeated on the new one.

Every clean-clone run, with its cost, is listed in doc/runs.rst.

## The loop bench

A closed loop of all seven blocks on transistors would need settling, two lock windows and 20 locked cycles, which runs for hours, so the loop bench runs the two runs that the specification allows in its place. Both start from the DC operating point in a hold start. The d_cosim wrapper preloads the logic's registers and states at the preset, the deck holds the preset lines through the operating point, and the ring starts from an enable edge through a kit inverter four reference cycles before the divider is released (five below 1 GHz). N is 10 in the sign-off run, and BUGALO_RATIO sets it for a hand run.

The DAC array dominates every deck that holds it, because each kit transistor instance carries its own model (about 0.77 MB and 5 µs an evaluation) and band_dac holds 2529 of the analog side's 2883 transistors. band_dac is therefore built from one cell subcircuit, band_dac_cell, and every deck whose lines are static or move together runs the cells as one instance a group, with m set to the group's size, and with one kit driver of the same size where the deck has kit drivers. Cells stay on their own only where their lines move on their own. On the new DCO the grouped and full dco decks agree within 0.0003 % in frequency and 0.15 µV in nbias and iband at tt, ss and ff, and the grouped transistor run agrees with the full one within 0.0036 % in preset frequency and 2.3 µV at every corner (`make equivalence`, doc/equivalence.rst, code of 1b76849, schematic). Its first five fb edges miss the run's own 0.5 ps bound at every corner, by up to 1.64 ps at ff (pending as equivalence_transistor_corners). A group's kit driver is the kit inverter's devices with m on each device line, because ngspice leaves a kit cell instanced with m at one cell's strength (doc/failures.rst).

The ring decks of the model and loop benches and the loop bench's characterisation decks put the divider's ck pins as one 46.7 fF capacitor on ck_div and the prescaler's as one 45.2 fF capacitor on ck_pre, the charge each drew a cycle at tt, in place of the two blocks. `make ring-loads` compares that form with the blocks themselves (doc/ring_loads.rst). The dco, power, preset and transistor decks keep the two blocks.

| run | what runs | figures |
|---|---|---|
| characterisation | the grouped dco deck in its pins form (every block but the divider and the prescaler, whose ck pins are one capacitor on each tap, with fb held low and the lines from sources): five coarse codes in two staircase runs that hold each code 20 ns, then six codes around the target, each in a run of its own from the operating point, read 30 ns after the enable edge over one 16-cycle prescaler pattern and four spare cycles at the frequency the coarse codes predict | the table that the calibration and the settling run use |
| calibration | the counter and calibration RTL in d_cosim, counting an XSPICE oscillator that follows that table (its code summed from the logic's row and column lines, as each array cell's gate decodes them) through an XSPICE Johnson divide-by-16: six 128-cycle band-search windows, two 512-cycle gain windows at fine codes 512 and 1536, and a 512-cycle window at the preset that moves it along the measured slope | loop.cal_band, cal_fine, cal_kp |
| preset | the grouped dco deck at the preset, then one array cell switched on, and the dco deck at the preset with the divider dividing by N and the prescaler running for two whole divider-and-prescaler patterns (160 DCO cycles at N = 10) | loop.deck_frequency_ghz, deck_nbias, deck_iband, deck_power_mw, mirror_tau_ns, fixed_code_tie_ps (clk_out's TIE over those patterns, detrended by the fitted period) |
| transistor | all seven blocks on transistors with the logic in d_cosim, four cycles before release and ten after it, the reference 100 ps early from release. The array cells within (cycles + 4)·kp codes of the preset's boundary and the binary cells keep their own lines and kit drivers, and the other cells run as two groups held at their preset levels. The deck stops with an error if an outer reached cell moves | loop.preset_error_pct (DCO against N·fref over the last prescaler pattern before release), deck_agreement_pct (against the preset run over the same cycles after its ring's first edge), open_loop_ghz and open_loop_error_pct (the preset code with the divider running, over the prescaler pattern between release and the first code change), first_edge_ps, fb_duty_pct, transistor_count_errors, transistor_correction_ps, transistor_step_ps, transistor_drift_ps, transistor_margin_steps |
| blocks | the model bench's block benches at the corner's own temperature (model_bench.corner_parameters): dco_core at six control currents with the clock buffer on ck and the divider's and prescaler's ck pins as one capacitor on each tap, the unit sweep, the control mirror's step, the nbias tail, the detector's skew sweep and the divider's releases | the model's parameter set, the divider's timing and the nbias tail for the settling run |
| settling | the transistor detector and the logic, with an XSPICE oscillator that follows the table (its code summed from the row and column lines as in the calibration run) behind the measured mirror pole and the nbias tail as a second pole, and an XSPICE divider and prescaler whose count, delay, fb edge and high time come from the divider bench. A short first run of the same deck, with the oscillator free from time zero, places the full run: its oscillator starts at the phase that puts fb's first edge where the transistor run's fell, and its divider's release is delayed so that the ck edge that raises that fb edge comes half a ck period after the release. Which ck edge a release close to one catches turns on a few ps that the behavioural latch does not share with the transistor divider. The reference is 300 ps late from release, 200 ps later again after 220 cycles and back after 60 more | loop.settling_free_first_edge_ps (the first run), settling_start_phase_deg, settling_release_delay_ps, settling_first_edge_ps, first_edge_gap_ps (against the transistor run), lock_cycles, settling_tie_pp_ps, phase_mean_ps, settle_plus_cycles, settle_minus_cycles |
| model | the loop model with the blocks' parameter set (no cell spread, because the schematic decks hold none), started from the settling run's registers at each step and from the transistor run's registers after release | loop.model_detector_offset_ps, transistor_model_error_ps (the largest difference of the two corrections, each trace less its own open-loop line, over the edges up to the transistor run's first decision flip; the model's line comes from its DCO at the preset code moved as its start was, the transistor run's from open_loop_ghz), transistor_model_edges (those edges), transistor_model_phase_ps (the largest difference of the phases themselves), model_settle_plus_cycles, model_settle_minus_cycles, settle_error_pct (the worse step's abs(model − run) / run) |

The transistor run gates the bench. It fails when any fb period is not N DCO cycles, when it starts within eight proportional steps plus the detector's offset of the detector's flip point, or when its correction over five cycles, less the open-loop drift that its own preset error predicts, is under 1.5 proportional steps of its own table. The bench also fails when the model's correction from the transistor run's registers stands more than two proportional steps from the run's own, or when the two runs' first fb edges lie more than 20 ps apart. The model's correction is not compared as an absolute phase, because the table and the transistor deck may differ by 0.02 %, which is 20 ps over ten cycles. The transistor run's line is read after release, because in the window before release its ring is still settling, and at ss it ran 0.03 % fast of its rate after release (fixed-code and transistor runs at ss, code of ecd73a8). loop.lock_cycles is the number of reference cycles before the first 200 ps step with the lock flag high and the phase error at the detector within ±30 ps of its mean. loop.settling_tie_pp_ps is the peak-to-peak residual of clk_out's edges from a straight line over those cycles, and loop.tie_pp_ps adds fixed_code_tie_ps to it, because the settling run's oscillator carries no clock-load pattern. Settling is counted from each step to where the 10-cycle running mean of the phase error last enters ±20 ps of its final mean. The settling run's logic prints its registers (band, fine code, the integral with its fractional bits, kp and its rescale seeds, dec and lock) going into the first edge of each step, and the model runs from there over the same edges, so each step is compared on its own. Window means of power, nbias and iband are time-weighted. Every deck that runs the ring uses trap integration and a 12.5 ps maximum step, chosen from the convergence run in doc/failures.rst. doc/plots/lock_transient.png shows the settling run at tt.

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so random jitter and phase noise are estimates from simulated sensitivities and device noise. The model bench makes them at each corner in three steps, at the code where its DCO curve puts the ring at 1.0 GHz (in the clean-clone run of f08c7ec the decks read 1.0094, 1.0047 and 1.0142 GHz there at tt, ss and ff, because the curve interpolates between six ring codes).

The ring's impulse sensitivity comes from one transient of the ring deck with 36 charge kicks of 4 fC, 12 into each ring node in turn, a little over six cycles apart, so that each node's kicks step through the cycle by a golden-ratio fraction of it. Each kick's shift is read from ck's rising edges a few cycles later against a fit of the edges before it, and divided by its charge. The deck runs at a 5 ps maximum step, because at the ring decks' 12.5 ps the sensitivity moved by 10 to 16 %. `make isf-check` repeats the run at ss with half the charge and half the step, and the three agree within 2.2 % (doc/isf_check.rst, schematic, code of 3d71beb).

The noise sources come from one ngspice process that holds the three ring nodes at their voltages at 24 points of one cycle, through zero-volt ammeters, and runs a noise analysis at each point, stepped with alter. The output is the sum of the three node currents, each weighted by its node's impulse sensitivity at that point, so each device's part of it is that device's share of the rate at which the ring's edges move. Devices whose noise reaches a ring node directly (the ring's inverters, the starving devices, the level restorer and clock taps) give white FM from their thermal density at 1 MHz, averaged over the points, and flicker FM from their flicker density. The control path (the control mirror, the bias block and the DAC's unit sources) reaches the ring through nodes whose poles sit far below the ring's frequency, so its noise holds over a cycle, and each of its devices gives its whole spectrum from 1 kHz to 100 MHz. In this deck the sink that stands for band_dac takes its gates from the bias block's nbias, with the array's other units' gates on it, as band_dac does. Flicker and the control path are combined over the points with one sign for the whole cycle, which is an upper bound. The detector's input-referred noise comes from its own noise analyses: each receiver inverter held at its trip point, over its input slope, and the sense amplifier's pair over the differential slope at sampling. It reads 0.08 to 0.12 ps rms at the three corners in the clean-clone run of f08c7ec (schematic).

The loop model draws each source as a seeded sequence, one value a reference cycle (white FM as a timing step, flicker FM and the control path's spectra as fractional frequency, the detector as noise on its decisions). The reference is ideal. It runs in lock at N = 10 for 2^19 cycles and integrates the phase of clk_out at the fb edges from 10 kHz to 50 MHz. The limit-cycle tone is the spectral lines of the same run without noise, one FFT bin either side. model.rj_ps leaves them out and model.rj_tone_ps keeps them. Any noise breaks up the limit cycle, so the notch removes little, and the noiseless limit cycle's own 10.7 ps rms at ss stays in model.rj_ps. model.bandwidth_mhz is the unity-gain frequency of the linearised open loop, with the detector gain 2·pdf(0) of the phase error plus detector noise over the same run, and the bench also prints it at 0.5 and 2 times the noise power. A line-delay record gives bandwidth, rj and the noiseless TIE with the DAC lines taking the code 0, 0.25, 0.5 and 0.75 of a cycle after the filter. doc/plots/phase_noise.png draws the free-running DCO's phase noise by group at ss, and doc/plots/jitter_transfer.png the model's jitter transfer at 5, 20 and 50 ps of reference modulation beside the linearised loop's.

`make noise-check` checks the method once, outside the sign-off run: the ring deck at ss with seeded white (trrandom) and flicker (seeded PWL) current sources in the ring nodes, sized from the same noise analysis, against the impulse-sensitivity estimate of the accumulated jitter over 1 to 100 cycles (doc/noise_check.rst). On the code of 787ffd0 the run read 1.007, 1.019 and 0.963 times the estimate at 1, 10 and 100 cycles. Its sources are stationary at each node's mean density over the cycle, so it checks the sensitivity and the step from it to jitter, not the weighting of a density that moves over the cycle.

## Running

The set-up, the main job and the tests each take one command on a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make setup loop` | installs the Debian and Python packages, builds the logic for d_cosim, runs the loop bench at tt through `signoff sim`, prints its figures and writes doc/plots/lock_transient.png in about 15 minutes. `make loop N=8` runs it at N = 8 |
| `make crossings` | runs each block's shortest bench at the four crossings (ss at −40 °C and ff at 105 °C, both at 1.71 V, and each process against the other res and cap corner), with the DCO's lowest code, usable top, kp at N = 8 and 10 and the control diode's headroom, and writes doc/crossings.rst, misses too (about 10 minutes) |
| `make prescaler` | counts the transistor prescaler at the DCO's top code frequency plus 10 % and parks it, at tt, ss, ff and the four crossings (about 3 minutes) |
| `make prescaler-ceiling` | sweeps the prescaler's count from 1.0 to 6.0 GHz in 0.1 GHz steps at the same seven places and gives the highest rate it counts exactly (about 1400 CPU-seconds) |
| `make tuning-curves` | draws doc/plots/tuning_curves.png from the dco bench's records of the last `signoff run` |
| `make ring-loads` | runs the ring decks and the dco deck with the divider and prescaler on ck and with their pins' charge in their place, at every corner (the ring decks at the model's three temperatures and six codes, with the mirror step), and writes doc/ring_loads.rst, misses too (about 45 minutes at two runs at a time, 16 at five with `python -m bugalo.ring_loads --workers 5`) |
| `make equivalence` | runs the full and the grouped array decks side by side (the dco deck at tt, ss and ff and at the top code, the dac step deck, and the transistor run at tt) and writes doc/equivalence.rst, misses too (about 32 minutes) |
| `make isf-check` | repeats the ring's impulse-sensitivity run at ss with half the kick charge and with half the maximum step, and writes doc/isf_check.rst, misses too (about 7 minutes) |
| `make noise-check` | runs the ring deck at ss with seeded noise sources in the ring nodes and compares its accumulated jitter with the impulse-sensitivity estimate, and writes doc/noise_check.rst, misses too |
| `make phase-noise jitter-transfer` | draws doc/plots/phase_noise.png and doc/plots/jitter_transfer.png from the model bench's record at ss in the last `signoff run` |
| `make setup test` | installs as above, then runs pytest and `signoff run` on every configuration in signoff/ side by side |

`.ci/run` runs the last command. The project needs these tools on PATH: ngspice 45 with its XSPICE code models and vlnggen, Verilator, Icarus Verilog (iverilog and vvp), Yosys with read_slang, OpenSTA (sta), and `signoff`, the sign-off command of this machine. `signoff` judges every row of the specification against signoff/bugalo.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

A plain deck in benches/ runs by hand from its own folder, for example `cd benches && ngspice -b clock_buffer.sp`. Such a run needs the committed .spiceinit there (or the one at the root, for a deck run from the root), which sets the kit's compatibility mode and model checks (`ngbehavior=hsa`, `ng_nomodcheck`) and one thread, as signoff does. Without hsa the grouped dco deck at the tt preset runs at half its frequency, and without ng_nomodcheck ngspice clamps a model parameter of over a hundred ff devices. The bench scripts write the same lines into every run folder.

Every ngspice run claims memory and one core in a file under the system's temporary folder, and waits while the machine's other runs hold too much memory or every core (the core count is the process's CPU affinity, or BUGALO_CORES). Each claim is the measured peak of its deck kind plus 10 % (0.6 GB for the grouped analog side, 2.6 GB for a full dco deck and 3.35 GB for a full transistor run), counted against the machine's memory less 3 GB.

## Benches

Each bench prints its own CPU-seconds (cpu_s, its processes and their children). The figures below come from the clean-clone run of commit f08c7ec named under Results, with the plan's budget by bench beside them. A bench's wall time includes its waits for core and memory claims, and its time-out in signoff/bugalo.toml is at least three times its slowest recorded wall time, with that run named beside it.

| bench | what it runs | corners | CPU-seconds tt, ss, ff | wall time a corner | CPU-seconds in all | budget |
|---|---|---|---|---|---|---|
| loop | the runs above | tt, ss, ff | 549, 536, 598 | 5.7 to 7.5 min | 1683 | 2400 |
| model | block benches at the corner (a DC sweep of bias and band_dac grouped by sweep step, dco_core at six control currents with the clock buffer on ck and the divider's and prescaler's ck pins as one capacitor on each tap, all at −40, 27 and 105 °C, the control mirror's step, the nbias tail after a 1024-code and a 32-band step with the array grouped, a detector skew sweep and divider releases at N = 8, 9 and 10), the ring's impulse-sensitivity transient and its noise analyses at 24 bias points in one process at the 1.0 GHz code, and the detector's noise analyses, then the loop model | tt, ss, ff | 344, 307, 342 | 4.7 to 5.1 min | 993 | 1800 |
| dco | the grouped dco deck in two staircase runs, both ends of bands 0, 1, 62 and 63, each code held 22 ns | tt, ss, ff | 107, 93, 120 | 1.1 to 2.3 min | 320 | 600 |
| detector | the detector between 50 ohm sources into a kit buffer, with each sample's offset from a coarse skew sweep over ±512 ps and a fine sweep in 1 ps steps up and down through the flip point, one reference cycle a step, 30 mismatch samples a corner | tt, ss, ff | 170, 152, 210 | at most 4.8 min a sample, waits included | 533 | 900 |
| power | the grouped dco deck at the four codes that the calibration counts near 1.0 GHz, the calibration logic on them, the grouped analog side at those presets with a meter on each block, and the logic synthesised onto sky130_fd_sc_hd, run from a preset start at the same presets in Icarus and priced over 20 locked cycles | tt | 336 | 9.4 min | 336 | 400 |
| logic | the reset test of bugalo_ctrl in Icarus, then bugalo_ctrl closed around the model's plant in Icarus and compared with the model's logic copy on every reference edge over 14 cases | none | 31 | 0.7 min, once | 31 | 120 |
| faults | the logic fault (logic bench), the detector slip (detector bench at every corner) and the detector's clock fault (model bench at every corner) on patched copies | as their benches | 46, 622, 936 | 6.7 min for the three | 1604 | 2200 |
| monitor | the transistor prescaler and its phase receivers, clocked from a 50 ohm pulse source with the ring's own ramps (150 ps rise, 100 ps fall) at 25 time steps a cycle, the three rates at once, and the counter RTL in d_cosim with four 64-cycle windows a rate at 0.8, 0.9 and 1.0 GHz, each starting one reference edge after the last, one a rate across the Johnson wrap | tt, ss, ff | 118, 109, 115 | 4.9 to 5.7 min, waits included | 343 | 900 |
| total |  |  |  |  | 5842 | 10,000 |

Every bench kept its share in this run. The noise decks took the model bench from 570 CPU-seconds in the run of 7a050dc to 993 (ring_noise_cpu_s 73 to 88 and detector_noise_cpu_s 4 to 6 a corner), and the faults check's model bench at three corners from 682 to 936. The rows took 12.5 minutes of the sign-off run and the faults 6.7, beside 9.2 minutes of pytest. `python -m bugalo.spice costs FOLDER` lists each ngspice run's own CPU-seconds under a bench's folder.

Planted faults are patches in tests/faults/ that the sign-off run applies to a copy of the project. Each must fail a row that passes without it:

| fault | slip | row it must fail | in the sign-off run |
|---|---|---|---|
| band_search_comparison.patch | the band search's comparison inverted in rtl/calibration.sv | logic_bench (logic.failures 125 in the clean-clone run) | yes |
| detector_receiver_length.patch | the pull-up of the detector's second fb receiver drawn at l=0.7 instead of 0.15 | static_phase_error (3σ bounds from −384.9 to −204.8 ps over the three corners in the clean-clone run's faults check) | yes |
| detector_clock_length.patch | the pull-up of the detector's second ref receiver stage, which drives the sense amplifier's clock, drawn at l=0.7 instead of 0.15 | ramp_phase_error (187.2 to 293.5 ps over the three corners in the clean-clone run's faults check, 293.5 at ss) | yes (the model bench at three corners, 936 CPU-seconds) |

These benches are recorded outside the sign-off run:

| bench | what it runs | figures |
|---|---|---|
| bugalo/equivalence.py (`make equivalence`) | the full and grouped dco decks at tt, ss and ff and at the top code, the dac step deck at every corner, and the transistor run at tt, ss and ff | doc/equivalence.rst, on the schematic, run on the new DCO with the code of 1b76849 (three runs at a time, 25.7 minutes). Frequency, nbias and iband agree within their bounds in every deck, but the transistor run's first five fb edges miss the 0.5 ps bound at every corner, by up to 1.64 ps at ff (pending as equivalence_transistor_corners) |
| bugalo/ring_loads.py (`make ring-loads`) | the ring decks and the mirror step with the divider and prescaler on their taps (blocks) and with their ck pins as one capacitor on each tap (pins, as the model and loop benches run them), at tt, ss and ff, −40, 27 and 105 °C and the six ring codes, and the dco deck in both forms at each corner's preset and at band 0, fine 1024 | doc/ring_loads.rst, on the schematic, run on the new DCO with the code of 1b76849 (three runs at a time, 15.2 minutes). The pins form runs within 0.009 % in frequency and 0.0016 % in sink current of the blocks form, but iband differs by up to 13 µV against 5 µV and the mirror pole by up to 3.1 % against 1 % (pending as ring_loads_pins). The dco decks agree within 0.0026 % and 2.9 µV. The 63 pins decks took 519 CPU-seconds against 2045 |
| bugalo/dac_bench.py | the whole analog side with every line through a kit inverter: a +kp step, a ±kp toggle every 10 ns across the array boundary, and a band hop | on the six-binary-cell DCO before its redesign, at tt only, 10 ps step, re-analysed from 30 ns on: step error +0.0016 %, toggle error +0.0022 % (0.22 ps a reference cycle), hop error +0.0005 %, mirror time constant 3.0 ns. It has not been run on the new DCO, nor in its committed form, which measures from 30 ns on |
| benches/divider.sp, benches/prescaler.sp | division at 1.0 and 1.25 GHz, fb high time, release, and ck parked low and high for 10 us | No failure at tt, ss, ff and ff at 105 °C, 1.71 V, and parked inner nodes within 5 mV of their rails. The ports were not read in those runs, and make crossings reads them within 5.3 mV at the four crossings |
| benches/band_dac.sp | bias and band_dac with dco_core's control mirror as load, over codes | At tt on the new DCO (commit e612ec0) the dump is within 36.8 mV of iband, and the diode's source-gate voltage is 0.930 V at the top code |
| bugalo/prescaler_bench.py (`make prescaler`, `make prescaler-ceiling`) | the transistor prescaler from a 50 ohm pulse clock with the ring's edge shares, 32 cycles counted from the first ck edge, and the park | On the schematic with the code of 512dba2, every place counts 32 of 32 cycles at the new DCO's top code plus 10 % (1.61 GHz at ss, −40 °C to 3.13 GHz at ff), parked nodes within 0.2 mV of their rails. The ceiling sweep (d904003, the prescaler unchanged since) counts up to 3.0 GHz at ss, −40 °C, 3.1 at ss, 4.1 at tt, 4.5 at ff, 105 °C, 1.71 V and 5.3 at ff |

The development deck benches/behavioural/loop_behavioural.sp closes the same RTL around XSPICE stand-ins for every analog block. It serves no row. pytest runs a cold start, a preset start and a hold start on it.

The loop model in bugalo/model runs per reference cycle: the DCO current summed from the array cells that conduct, each with its own fixed-seed draw, a frequency curve over −40, 27 and 105 °C, the control mirror's pole, the divider's release, the detector, and a Python copy of the logic. Its bench runs in the sign-off run at every corner and takes the DCO curve, the mirror's pole, the nbias tail, the detector's offset and decision delay and the divider's release from block benches at that corner. The cell draw (3 % sigma, fixed seed) is still a default. The noise figures come from the corner's own noise decks (see Noise), and bandwidth_default_noise_mhz, with the model's default 1 ps walk and 1 ps detector noise, is printed beside them for comparison with earlier runs.

## Repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and bugalo_analog.spice, which wires them. band_dac.spice (band_dac_cell and band_dac, which instances it 504 times) is generated by circuits/gen_band_dac.py |
| benches/ | plain ngspice decks of the blocks, and benches/behavioural/ with the development loop of XSPICE stand-ins |
| rtl/ | the logic in SystemVerilog, the d_cosim wrappers and their build (rtl/cosim.mk) |
| bugalo/ | measurements, the bench scripts that signoff runs, the loop model (bugalo/model) and plots |
| flow/ | the Yosys script that maps the logic onto sky130_fd_sc_hd for the power bench |
| tests/ | pytest and the cocotb benches of the logic, with tests/cases/ for inputs written here |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | register map, design review, failure notes, the crossings and equivalence pages, and plots |

The rtl/cosim.mk build patches a copy of ngspice's Verilator shim, because the stock shim passes no plusargs, reads no port wider than 32 bits and frees the Verilator context too early. ngspice 45 fails on any XSPICE instance of about 400 ports, so the wrapper's output vector carries the rows and columns of the cell array, and an XSPICE stage rebuilds the 525 DAC lines. All Python packages named in the specification are served by PyPI and installed into .venv.
