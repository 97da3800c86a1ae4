# bugalo

bugalo is a bang-bang digital PLL for SKY130 that makes the 0.8, 0.9 or 1.0 GHz forwarded clock of a die-to-die chiplet link from a 100 MHz reference. It runs from 1.8 V ±5 % between −40 and 105 °C. A three-stage current-starved ring is tuned by a coarse band DAC and a fine current DAC. At start-up a frequency counter finds the band, measures the DCO gain and presets the fine code, so that the proportional step is 0.1 % of the output frequency at every rate and corner. The detector is a sense-amplifier flop with a retiming flop, and the filter is proportional-integral with a one-cycle proportional path.

```
 ref_clk ──┬───────────────────────────────────────────┐
           ▼                                           ▼
      ┌──────────┐ dec ┌──────────────────────────────────┐ band[62:0] ┌──────────┐ iband
 fb ─▶│ detector │────▶│ bugalo_ctrl on ref_clk           │───────────▶│ band_dac │──────┐
      └──────────┘     │ sequencer, freq_counter,         │            └──────────┘      ▼
           ▲           │ calibration, pi_filter,          │ fine[20:0]  ┌──────────────────┐
           │           │ drift_tracker, lock_detect, regs │────────────▶│ dco_core         │
      ┌──────────┐     └──────────────────────────────────┘  bias ────▶│ fine DAC, ring,  │
      │ divider  │◀── ck ─────────────┬───── ph[7:0] ▲                  │ level restorer   │
      │ ÷8/9/10  │                    │    ┌──────────┴┐                └────────┬─────────┘
      └──────────┘                    └───▶│ prescaler │◀──────── ck ───────────┤
                                           │ ÷16       │      clk_out ◀── clock_buffer
                                           └───────────┘
```

## Results

Every figure names the run that made it and whether it comes from the model, the schematic or an extracted layout. No block is drawn yet.

The figures come from one `signoff run signoff/bugalo.toml` of 2026-12-20, which took 27.5 minutes on 8 cores, on the schematic (junction areas and estimated wire loads, no layout).

| figure | tt | ss | ff | limit | status |
|---|---|---|---|---|---|
| dco.fmin_ghz, band 0 fine 0 | 0.389 | 0.358 | no value, the ring does not start | at most 0.8 | pending |
| dco.fmax_ghz, band 63 fine 1023 | 1.617 | 1.243 | no value | at least 1.0 | pending |
| dco.overlap_pct, bands 0, 19 and 62 | 50.5 | 50.6 | no value | at least 25 | pending |
| detector.offset_ps, worst of mean ± 3σ over 30 samples | within ±23.6 at every corner (worst at ss) | | | ±50 | met |
| loop calibration: band, preset fine, kp | 19, 554, 22 | 29, 459, 42 | 13, 358, 15 | kp 8 or more | |
| loop.first_edge_ps, first fb edge after release | +265 | +664 | +111 | | |
| loop.fb_duty_pct | 50.04 | 50.08 | 50.04 | | |
| loop.lock_cycles | 0 | 0 | 0 | at least 20 | pending |
| loop.tie_pp_ps | no value, no lock | no value | no value | at most 60 | pending |
| logic.unknown_outputs after reset, Icarus | 0 | | | 0 | met |

The transistor loop does not lock yet. The reference steps 300 ps late after release, the loop pulls fb through zero within 8 cycles and then drifts early by about 20 ps a cycle, because the DCO runs about 0.17 % fast of the preset that the characterisation runs predict and the integral moves it too slowly. doc/plots/lock_transient.png shows the tt run. Every row not met is listed with its reason in signoff/pending, which every sign-off run prints.

| bench | wall time a corner in that run | minutes setting |
|---|---|---|
| dco | 1.5 to 2.3 min | 5 |
| detector | 17 to 40 s a sample, 30 samples a corner | 3 |
| loop | 20 to 23 min | 30 |
| logic | 2 s, once | 2 |

## Running

The set-up, the main job and the tests each take one command on a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make setup loop` | installs the Debian and Python packages, builds the logic for d_cosim, runs the transistor loop at tt through `signoff sim`, prints its figures and writes doc/plots/lock_transient.png |
| `make setup test` | installs as above, then runs pytest and `signoff run` on every configuration in signoff/ |

`.ci/run` runs the second command. The project needs these tools on PATH: ngspice 45 with its XSPICE code models and vlnggen, Verilator, Icarus Verilog, Yosys, and `signoff`, the sign-off command of this machine. `signoff` judges every row of the specification against signoff/bugalo.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

## Benches

| bench | what it runs | cells |
|---|---|---|
| dco | bias, band_dac and dco_core with the divider, prescaler and clock buffer as loads, both ends of bands 0, 1, 19, 20, 62 and 63 | six analog cells |
| detector | the detector between 50 ohm sources, offset found by bisection to 1 ps, 30 mismatch samples a corner | detector |
| loop | the bands it needs at the corner, the calibration logic on the counts of that DCO, then the whole transistor loop at N = 10 from the presets with a 300 ps reference step after release | all seven |
| logic | the reset test of bugalo_ctrl in Icarus | none |

The loop bench measures the DCO at 13 codes through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. An XSPICE oscillator that follows those frequencies and an XSPICE Johnson divide-by-16 then feed the real counter and calibration RTL in d_cosim, which returns band, preset fine code and kp. The transistor run programs them through the APB registers, with lock_window at 16 and power_wait at 72 cycles, and runs 80 reference cycles past release. Every logic output reaches its block through a kit inverter (sky130_fd_sc_hd__inv_1), and every logic input is taken through one. The figures follow the plan's definitions: loop.lock_cycles is the number of final reference cycles with the lock flag high and the phase error at the detector within ±30 ps of its mean, and loop.tie_pp_ps is the peak-to-peak residual of clk_out's edges from a straight line over those cycles.

The development deck benches/behavioural/loop_behavioural.sp closes the same RTL around XSPICE stand-ins for every analog block. It serves no row. pytest runs one whole cold start on it (reset, band search, gain normalisation, preset, release and lock) and one start from presets.

## Repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and bugalo_analog.spice, which wires them. band_dac.spice is generated by circuits/gen_band_dac.py |
| benches/ | plain ngspice decks of the blocks, and benches/behavioural/ with the development loop of XSPICE stand-ins |
| rtl/ | the logic in SystemVerilog, the d_cosim wrapper and its build (rtl/cosim.mk) |
| bugalo/ | measurements, the bench scripts that signoff runs, and plots |
| tests/ | pytest and the cocotb benches of the logic, with tests/cases/ for inputs written here |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | register map, design review, failure notes and plots |

The rtl/cosim.mk build patches a copy of ngspice's Verilator shim, because the stock shim passes no plusargs, reads no port wider than 32 bits and frees the Verilator context too early. All Python packages named in the specification are served by PyPI and installed into .venv.
