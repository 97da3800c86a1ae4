# bugalo registers

The register block sits on an APB slave clocked by ref_clk. paddr is a register index, not a byte address, and every register is 16 bits wide. pready is always high, so every access completes without wait states. Writes take effect at the access phase (psel and penable high). Unused addresses read as zero and ignore writes, and so do unused bits.

Codes, widths and limits on this page are those of seven binary cells under each 128-LSB array cell, 1024 LSB a band. Every one of them is derived from BINARY_BITS in rtl/code_map_pkg.sv, and bugalo/code_map.py derives the same values for the model and the benches.

## Register map

| index | name | access | bits | reset | function |
|---|---|---|---|---|---|
| 0x00 | control | rw | [0] enable, [1] start_from_presets, [2] integral_freeze, [3] selftest_start | 0 | Setting enable starts the sequence and clearing it returns to idle. selftest_start is a write-one pulse and reads as zero. |
| 0x01 | ratio | rw | [3:0] N | 10 | Divide ratio 8, 9 or 10, driven on div_n as N − 8. Other values are ignored. A valid write while the sequence runs clears lock and restarts calibration or the preset load. |
| 0x02 | ki_shift | rw | [2:0] | 5 | ki = kp / 2^ki_shift, 3 to 7. Other values are ignored. |
| 0x03 | lock_window | rw | [11:0] | 128 | Reference cycles per lock-detector window, 4 to 4095. Other values are ignored. A valid write restarts the current window. |
| 0x04 | preset_band | rw | [5:0] | 19 | Band loaded when start_from_presets is set. |
| 0x05 | preset_fine | rw | [10:0] | 1024 | Integral code loaded when start_from_presets is set. |
| 0x06 | preset_kp | rw | [7:0] | 28 | kp loaded when start_from_presets is set. |
| 0x07 | power_wait | rw | [6:0] | 100 | Reference cycles from bias enable to release or calibration, 16 to 127. The ring starts 3 cycles before the end. Other values are ignored. |
| 0x08 | status | r, w1c | see below | 0 | Loop and self-test status. |
| 0x09 | band | r | [5:0] | 0 | Band code. |
| 0x0a | integral | r | [15:0] | 0x8000 | Integral code with 5 fractional bits. |
| 0x0b | kp | r | [7:0] | 0 | Active proportional step in fine LSBs. |
| 0x0c | fine | r | [10:0] | 1024 | Fine code registered by the pi filter, which the DAC lines take half a cycle later. |
| 0x0d | hops | r | [7:0] up, [15:8] down | 0 | Band hops of the drift tracker since the loop was seeded, saturating at 255. |
| 0x0e | selftest_count | r | [15:0] | 0 | DCO cycles in the last self-test window. |
| 0x0f | cal_count_low | r | [15:0] | 0 | Calibration count c1 at fine code 512 (512-cycle window). |
| 0x10 | cal_count_high | r | [15:0] | 0 | Calibration count c2 at fine code 1536 (512-cycle window). |
| 0x11 | counter_reading | r | [15:0] | 0 | Free-running DCO cycle reading of the frequency counter, modulo 2^16. |
| 0x12 | selftest_result | r | [0] pass, [1] frequency_fail, [2] balance_fail, [3] lock_fail | 0 | Flags of the last completed self-test. |
| 0x13 | selftest_ups | r | [10:0] | 0 | Up decisions in the last self-test window. |

## Status

| bit | name | meaning |
|---|---|---|
| 0 | lock | Loop locked. |
| 1 | loss_of_lock | Sticky. Set when lock is lost, cleared by writing 1 to this bit. A write of N does not set it. |
| 2 | cal_done | Calibration finished, with or without success. |
| 3 | cal_fail | Calibration failed. The loop stays open. |
| 4 | selftest_done | A self-test has finished since the last start. |
| 5 | selftest_busy | A self-test window is running. |
| 6 | selftest_pass | The last self-test passed. |
| 7 | selftest_refused | The last selftest_start came outside lock and was ignored. |
| 10:8 | state | Sequencer state: 0 idle, 1 bias and ring start, 2 calibration, 3 preset load, 4 running, 5 calibration failed. |

A disable, a write of N or a start from presets clears cal_done, cal_fail and the self-test flags, so no flag outlives its run. The fail output is high while cal_fail is set or while the last self-test has failed.

## DAC lines

The pi filter registers its codes on the rising edge of ref_clk, and the DAC lines (cells and fine) take them from a register bank on the following falling edge. dec settles from the detector's decision at one reference edge and is registered on the next rising edge, so a decision reaches the lines 1.5 reference cycles after the detector's edge. The extra half cycle keeps the loop bandwidth under 10 MHz. Calibration codes, presets and band hops reach the lines the same way, and the lines reset to the registers' reset code (band 0, fine 1024).

## Lock and self-test

The lock detector counts the up decisions of each lock_window and, over the same window, the DCO cycles read from the frequency counter. A window qualifies when the imbalance between up and down decisions is at most a quarter of the window and the DCO count is within 0.3 % of N × lock_window, or within one count, which is the counter's resolution. Lock is declared after two qualifying windows in a row. Loss of lock follows a window whose imbalance exceeds three quarters of the window or whose count leaves that range, and a drift tracker that runs out of bands. The prescaler therefore runs whenever the loop is closed.

A self-test runs one 1024-cycle counter window in lock and then sets its flags. It passes when the count is within 0.3 % of N × 1024, the imbalance between up and down decisions is at most 50 % of the window, and lock held through the window. A start while the loop is not locked is refused and sets selftest_refused.

## Calibration and tracking

Calibration searches the band over six 128-cycle windows at fine code 1024, counts two 512-cycle windows at fine codes 512 and 1536 (cal_count_low and cal_count_high), and divides them into kp and a preset fine code. A preset outside 512 to 1535 moves the band by one and the code by 1024. A third 512-cycle window then counts the DCO at the preset, and the preset moves by that count's distance from N × 512 along the slope of the first two, because the chord through codes 512 and 1536 misses the curve when the preset lies outside them.

Calibration fails when the measured gain gives kp outside 8 to 255, when the target lies outside band 0 or 63, or when the preset at band 0 is below 384 + kp or at band 63 is above 1664 − kp, because the drift tracker would then report the loop out of band. A band-search window starts 8 reference cycles after the last code change in the pi filter's registers (the SEARCH_SETTLE_CYCLES parameter of bugalo_ctrl) and a gain or preset window 64 cycles after it (SETTLE_CYCLES), because nbias settles with a time constant of about 150 ns after a code step. The lines move half a cycle after the registers, so the DAC settles for 7.5 and 63.5 cycles.

At every band hop kp is rescaled to round(kp0 × T / T0), where T is the total code 4096 + 1024 × band + integral code after the hop, and kp0 and T0 are the kp and total code that the loop was seeded with. The result is held to 1 to 255.

The lower kp limit scales with the LSB (KP_MIN = 4 × BAND_CODE / 512, which is 8 at 1024 LSB a band). The upper limit of 255 is the width of kp, its preset and the rescaled value. The reset values of preset_kp and preset_fine scale the same way (28 and 1024).
