# Whole transistor settle

This file is written by `benches/loop_full_results.py` from the run folders of `make loop-full`
(bench `loop_full`, schematic, commit 9ac2697). Do not edit it by hand.

## 1. Figures

The figures of each corner are given in the table below, as the bench printed them.

| Figure | typical | slow | fast |
|---|---|---|---|
| `locked` | 0 | missing | missing |
| `lock_flag_held` | 0 | missing | missing |
| `start_error_ps` | 182.56 | missing | missing |
| `settle_us` | 0.05 | missing | missing |
| `final_error_ps` | 4.13247 | missing | missing |
| `phase_rms_ps` | 23.3463 | missing | missing |
| `phase_peak_ps` | 56.6801 | missing | missing |
| `frequency_error_ppm` | -29.0174 | missing | missing |
| `codes_move` | 1 | missing | missing |
| `divider_errors` | 0 | missing | missing |
| `divider_cycles` | 119 | missing | missing |
| `power_730_mw` | 5.73205 | missing | missing |
| `tdc_step_ps` | 33.3216 | missing | missing |
| `realised_gain` | 0.890302 | missing | missing |
| `k_static_khz` | 113.174 | missing | missing |
| `k_local_khz` | 105.026 | missing | missing |
| `preset_band` | 13 | missing | missing |
| `preset_fine` | 559 | missing | missing |
| `kp_code` | 63 | missing | missing |
| `ki_code` | 47 | missing | missing |
| `cpu_s` | 6800.45 | missing | missing |
| `wall_s` | 7381.93 | missing | missing |

## 2. Failures

The lines below were printed by corners that failed or left a figure out.

- typical: `loop_full bench: no value for lock_rise_us`
- slow: `loop_full bench failed: ngspice failed on loop (exit -15):`
- fast: `loop_full bench failed: ngspice failed on loop (exit -15):`
