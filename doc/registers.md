# bugalo registers

The register block sits on an APB slave clocked by ref_clk. paddr is a register index, not a byte address, and every register is 16 bits wide. pready is always high, so every access completes without wait states. Writes take effect at the access phase (psel and penable high). Unused addresses read as zero and ignore writes.

| index | name | access | bits | reset | function |
|---|---|---|---|---|---|
| 0x00 | control | rw | [0] enable, [1] start_from_presets, [2] integral_freeze, [3] selftest_start | 0 | enable starts the sequence and clearing it returns to idle. selftest_start is a write-one pulse and reads as zero. |
| 0x01 | ratio | rw | [3:0] N | 10 | Divide ratio 8, 9 or 10, driven on div_n as N − 8. Other values are ignored. A valid write while the sequence runs clears lock and restarts calibration or the preset load. |
| 0x02 | ki_shift | rw | [2:0] | 5 | ki = kp / 2^ki_shift, 3 to 7. Other values are ignored. |
| 0x03 | lock_window | rw | [11:0] | 128 | Decisions per lock-detector window, 4 to 4095. Other values are ignored. |
| 0x04 | preset_band | rw | [5:0] | 19 | Band loaded when start_from_presets is set. |
| 0x05 | preset_fine | rw | [9:0] | 512 | Integral code loaded when start_from_presets is set. |
| 0x06 | preset_kp | rw | [5:0] | 14 | kp loaded when start_from_presets is set. |
| 0x07 | power_wait | rw | [6:0] | 100 | Reference cycles from bias enable to release or calibration, 16 to 127. The ring starts 3 cycles before the end. Other values are ignored. |
| 0x08 | status | r, w1c | [0] lock, [1] loss_of_lock, [2] cal_done, [3] cal_fail, [4] selftest_done, [5] selftest_busy, [10:8] sequencer state | 0 | loss_of_lock is sticky and is cleared by writing 1 to bit 1. selftest_done clears when a new self-test starts. |
| 0x09 | band | r | [5:0] | 0 | Band code on the band DAC. |
| 0x0a | integral | r | [15:0] | 0x8000 | Integral code with 6 fractional bits. |
| 0x0b | kp | r | [5:0] | 0 | Active proportional step in fine LSBs. |
| 0x0c | fine | r | [9:0] | 512 | Fine code on the fine DAC. |
| 0x0d | hops | r | [7:0] up, [15:8] down | 0 | Band hops of the drift tracker since the loop was seeded, saturating at 255. |
| 0x0e | selftest_count | r | [15:0] | 0 | DCO cycles in the last 1024-cycle self-test window. |
| 0x0f | cal_count_low | r | [15:0] | 0 | Calibration count c1 at fine code 256 (512-cycle window). |
| 0x10 | cal_count_high | r | [15:0] | 0 | Calibration count c2 at fine code 768 (512-cycle window). |
| 0x11 | counter_reading | r | [15:0] | 0 | Free-running DCO cycle reading of the frequency counter, modulo 2^16. |

The sequencer state in status[10:8] is 0 idle, 1 bias and ring start, 2 calibration, 3 preset load, 4 running and 5 calibration failed.
