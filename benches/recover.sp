Overload recovery block: window edges, hold time and idle current
* MODELS AND CELLS
.include ../spice/bias.spice
.include ../spice/recover.spice

* SUPPLY AND REFERENCE
* recover has a supply of its own, so i(vrec) is its current alone
vdd vdd 0 pwl(0 0 20u {vdd})
vrec vrec 0 pwl(0 0 20u {vdd})
vlogic logic 0 pwl(0 0 20u {vdd})
iref vdd iref pwl(0 0 20u 1u)
rref vdd iref 100meg
vhalf half 0 pwl(0 0 20u {vdd/2})

* CONTROL PINS
* settle_in high for the first 220 us, as rst_n holds it in the channel
* mode changes once at 34 ms, which trips recover as a spike does
vmodesrc modesrc 0 pwl(0 0 20u {mode*vdd} 34m {mode*vdd} 34.00001m {(1-mode)*vdd})
xmode1 modesrc 0 0 logic logic modeb sky130_fd_sc_hd__inv_1
xmode2 modeb 0 0 logic logic mode sky130_fd_sc_hd__inv_1
vsettlesrc settlesrc 0 pwl(0 0 20u {vdd} 220u {vdd} 220.001u 0)
xsettle1 settlesrc 0 0 logic logic settleb sky130_fd_sc_hd__inv_1
xsettle2 settleb 0 0 logic logic settle_in sky130_fd_sc_hd__inv_1

* WATCHED OUTPUT
* ramps from vdd/2 to 0.46 vdd either side, 0.4 mV/us at 1.8 V, and jumps back at 10 and 18 ms
* The 1 us spikes at 23 and 28.5 ms, one past each edge, are as short as a trip in the channel,
* where settle pulls out back within a microsecond.
vout out half pwl(0 0 8m 0 10m {0.46*vdd} 10.001m 0 16m 0 18m {-0.46*vdd} 18.001m 0
+ 23m 0 23.0001m {0.46*vdd} 23.001m {0.46*vdd} 23.0011m 0
+ 28.5m 0 28.5001m {-0.46*vdd} 28.501m {-0.46*vdd} 28.5011m 0)

* DEVICE UNDER TEST
xbias iref vcp vpf vcm vwh vwl vch vcl vbr vdd 0 bias
xrecover out settle_in vwh vwl vbr mode 0 settle vrec 0 recover

* SOLVER
* Trapezoidal ringing on holdb, on 30 us steps late in a hold, fired the keeper early and cut the
* hold after the mode edge by 0.28 ms at tt.
.option method=gear

* MEASUREMENTS
* idle current over 6 to 8 ms, with out inside the window
.save v(out) v(vcm) v(settle) i(vrec)
.csparam supply = {vdd}
.control
set wr_singlescale
tran 2u 40m 0 10u
linearize v(out) v(vcm) v(settle) i(vrec)
let flag = v(settle)/supply
let idd = -i(vrec)
wrdata recover.txt v(out)-v(vcm) flag idd
.endc
.end
