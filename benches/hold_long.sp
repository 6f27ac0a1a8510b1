Output operating point of the whole channel over 120 s after the settle pulse, logic idle
* MODELS AND CELLS
.include ../spice/biopreamp.spice
.include channel_powered.inc

* LOGIC INPUTS
vmodesrc modesrc 0 pwl(0 0 20u {mode*vdd})
vrstsrc rstsrc 0 pwl(0 0 220u 0 220.001u {vdd})
vclksrc clksrc 0 pwl(0 0 1 0)
vdatasrc datasrc 0 pwl(0 0 1 0)

* ELECTRODES
rep half inp 10k
cep half inp 47n
ren half inn 10k
cen half inn 47n

* SOLVER
* p and n float on femtoamperes for 120 s, far below the default abstol and vntol, and every step
* leaves its residual charge on them. Tighter limits keep the out figures from depending on the
* step length.
.option abstol=1e-15 vntol=1e-9

* STEP GUIDE
* The edges of this pulse train are breakpoints every 10 us from the reset edge to 2 ms, which
* holds the step short while the settle switches open and the loop settles. After that the step
* grows up to the limit in the tran line.
vguide guide 0 pulse(0 1 200u 10u 10u 10u 40u 45)

* MEASUREMENTS
* Each figure is preset far out of range and checked after its meas, since a failed meas keeps
* the old value.
.save v(out) v(half)
.control
tran 10u 120 0 100m
let offset_mv = 1e3*(v(out) - v(half))

let signed_1s_mv = 1e9
meas tran signed_1s_mv find offset_mv at=1
let signed_10s_mv = 1e9
meas tran signed_10s_mv find offset_mv at=10
let signed_30s_mv = 1e9
meas tran signed_30s_mv find offset_mv at=30
let signed_60s_mv = 1e9
meas tran signed_60s_mv find offset_mv at=60
let signed_120s_mv = 1e9
meas tran signed_120s_mv find offset_mv at=120
let out_1s_mv = abs(signed_1s_mv)
let out_10s_mv = abs(signed_10s_mv)
let out_30s_mv = abs(signed_30s_mv)
let out_60s_mv = abs(signed_60s_mv)
let out_120s_mv = abs(signed_120s_mv)
let spread = vector(5)
let spread[0] = out_1s_mv
let spread[1] = out_10s_mv
let spread[2] = out_30s_mv
let spread[3] = out_60s_mv
let spread[4] = out_120s_mv
let out_max_mv = vecmax(spread)
if out_max_mv > 1e8
  echo "error: out was not measured at every time"
else
  print out_1s_mv out_10s_mv out_30s_mv out_60s_mv out_120s_mv out_max_mv
end
let steps = length(time)
print steps
.endc
.end
