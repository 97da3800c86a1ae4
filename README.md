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

Every figure below names the run that made it and whether it comes from the model, the schematic or an extracted layout. No block is drawn yet, so every transistor figure is from the schematic, with junction areas and estimated wire loads.

RESULTS_TABLE

The rows of the specification that are not met yet, and the parts not yet built, are listed with their reasons in signoff/pending, which every sign-off run prints.

## Running

The set-up, the main job and the tests each take one command on a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make setup loop` | installs the Debian and Python packages, builds the logic for d_cosim, runs the transistor loop at tt through `signoff sim`, prints its figures and writes doc/plots/lock_transient.png |
| `make setup test` | installs as above, then runs pytest and `signoff run` on every configuration in signoff/ |

`.ci/run` runs the second command. The project needs these tools on PATH: ngspice 45 with its XSPICE code models and vlnggen, Verilator, Icarus Verilog, Yosys and `signoff`, the sign-off command of this machine. `signoff` judges every row of the specification against signoff/bugalo.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and bugalo_analog.spice, which wires them |
| benches/ | plain ngspice decks of the blocks, and benches/behavioural/ with the development loop of XSPICE stand-ins |
| rtl/ | the logic in SystemVerilog, the d_cosim wrapper and its build (rtl/cosim.mk) |
| bugalo/ | measurements, the bench scripts that signoff runs, and plots |
| tests/ | pytest, the cocotb benches of the logic, tests/cases/ for inputs written here |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | register map, design review, failure notes and plots |
