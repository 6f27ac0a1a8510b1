Whole channel with its mode register, transient gain in both modes and with the inputs shorted
* MODELS AND CELLS
.include ../spice/biopreamp.spice
.include channel_powered.inc

* LOGIC INPUTS
* Wide-band until 127.5 ms, then low-power, inputs shorted from 262.5 ms. No rst_n pulse follows
* the mode change: the mode edge starts recover's hold, which settles the channel at the new bias.
vmodesrc modesrc 0 pwl(0 0 20u {vdd} 127.5m {vdd} 127.500001m 0)
vrstsrc rstsrc 0 pwl(0 0 220u 0 220.001u {vdd})
xshort clksrc 0 datasrc 0 frame start=262.5m settle=0 mode1=1 mode0=0

* ELECTRODES
* 50 uV differential at 40 Hz on the common mode
vp ep half sin(0 25u 40)
vn en half sin(0 -25u 40)
rep ep inp 10k
cep ep inp 47n
ren en inn 10k
cen en inn 47n

* MEASUREMENTS
* Gain fits over 2.1 periods: wide-band 75 to 127.5 ms, low-power 210 to 262.5 ms. Each starts
* about 75 ms after a release (rst_n at 0.22 ms, the end of the mode change's hold near 131.5 ms),
* once the restore phase has taken the lower corner below 0.01 Hz for this 5 mV output; the fit's
* drift term takes the rest of the phase's slow return. The shorted output from 285 to 337.5 ms
* is written beside the low-power output of three periods earlier, so the fit of one against the
* other is the shorted gain less the low-power gain.
* The 100 us step limit, 250 steps a period at 40 Hz, moved gain_db by less than 0.001 dB,
* short_residual_db by 0.04 dB and mode_offset_mv by 0.013 mV against 50 us at tt, and took two
* thirds of the time; 50 us had moved no figure by more than 0.1 dB against 20 us at tt.
* The output offset after the mode change is the mean of out less vdd/2 over the 40 Hz period
* centred 50 ms after it, preset far out of range and checked after its meas.
.save v(ep) v(en) v(out) v(half)
.control
set wr_singlescale
tran 10u 337.5m 0 100u
let out_mean = 1e9
meas tran out_mean avg v(out) from=165m to=190m
let half_mean = 1e9
meas tran half_mean avg v(half) from=165m to=190m
if abs(out_mean) + abs(half_mean) > 1e8
  echo "error: the output mean after the mode change was not measured"
else
  let mode_offset_mv = 1e3*abs(out_mean - half_mean)
  print mode_offset_mv
end
linearize v(ep) v(en) v(out)
set grid = $curplot
wrdata function.txt v(ep)-v(en) v(out)

* indices on the 10 us grid
setplot new
let first = 28500
let last = 33750
let shift = 7500
let time = {$grid}.time[first, last]
let lowpower = {$grid}.v(out)[first - shift, last - shift]
let shorted = {$grid}.v(out)[first, last]
setscale time
wrdata short.txt lowpower shorted
.endc
.end
