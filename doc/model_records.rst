Records on the channel model
============================

This note is written by ``benches/model/records.py`` (``make records``), from the model card that the
model bench derived at tt. The card came from the model bench of commit 971d68e.

The ECG-like record is 10 s of beats at 72 per minute with a 1.2 mV R wave and a 5 mV, 2 ms pacing
pulse before every fourth beat, on a 300 mV electrode offset and 100 mV of 50 Hz common mode, through
10 kOhm and 47 nF a side. It is judged from 1 s on. The residual is the output less the fitted gain
times the input, referred to the input. Most of it lies within 10 ms of the pacing pulses, whose
edges the upper corner rounds, more so in low-power mode. The noise is that of the op-amp's own fit (white and
flicker), so it leaves out the pseudo-resistor and junction noise that the transistor noise bench
adds, and reads below that bench's figures. The model has no overload recovery: it never closes
the settle switches by itself, so an input that drives the transistor channel out of recover's
window is not modelled after it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ecg_wb_fitted_gain_db
     - 39.94
   * - ecg_wb_residual_uv_input
     - 8.206
   * - ecg_wb_r_wave_error_pct
     - 0.5332
   * - ecg_wb_pace_peak_v
     - 0.5031
   * - ecg_wb_output_low_v
     - 0.8765
   * - ecg_wb_output_high_v
     - 1.403
   * - ecg_lp_fitted_gain_db
     - 39.84
   * - ecg_lp_residual_uv_input
     - 22.67
   * - ecg_lp_r_wave_error_pct
     - 1.511
   * - ecg_lp_pace_peak_v
     - 0.5023
   * - ecg_lp_output_low_v
     - 0.8765
   * - ecg_lp_output_high_v
     - 1.402
   * - model_noise_0p5_250_uv
     - 2.019
   * - model_noise_0p5_2k_uv
     - 2.712
   * - model_noise_0p5_20k_uv
     - 5.361
   * - model_noise_0p05_100k_uv
     - 10.95
   * - model_density_10hz_nv
     - 247.8
   * - model_density_1khz_nv
     - 41.76
