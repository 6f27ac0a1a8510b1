Test injection through atb against an electrode step, whole channel with its mode register
* MODELS AND CELLS
.include ../spice/biopreamp.spice
.include channel_powered.inc

* LOGIC INPUTS
* bias monitor frame at 155 ms, inject frame at 156.2 ms, after the restore phase of the
* power-up release
vmodesrc modesrc 0 pwl(0 0 20u {mode*vdd})
vrstsrc rstsrc 0 pwl(0 0 220u 0 220.001u {vdd})
xmonitor clkmid 0 datamid 0 frame start=155m settle=0 mode1=1 mode0=1
xinject clksrc clkmid datasrc datamid frame start=156.2m settle=0 mode1=0 mode0=1

* ELECTRODES
* 100 uV differential step at 150 ms on the common mode
vp ep half pwl(0 0 150m 0 150.001m 50u)
vn en half pwl(0 0 150m 0 150.001m -50u)
rep ep inp 10k
cep ep inp 47n
ren en inn 10k
cen en inn 47n

* TESTER
* Tracks atb through an ideal buffer until 156 ms and holds the reading, which is vcm once the
* monitor frame has loaded. From 156.1 ms it parks atb there through 1 kOhm, and at 162 ms it
* steps atb by 10 mV.
.model tester_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
esense sense 0 atb 0 1
strack sense held track 0 tester_switch
chold held 0 1n
vtrack track 0 pwl(0 1 156m 1 156.001m 0)
ebuffer buffered 0 held 0 1
vtest drive buffered pwl(0 0 162m 0 162.001m 10m)
spark drive parked park 0 tester_switch
vpark park 0 pwl(0 0 156.1m 0 156.101m 1)
rpark parked atb 1k

* MEASUREMENTS
* Each step is the mean of out over 2 to 4 ms after it less that over 2 ms before it: the
* electrode step at 150 ms, the atb step at 162 ms. The windows are kept close to the steps because
* the high-pass droop is not the same for the two steps and is large at ff_hot.
* The 50 us step limit moved gain_delta_db by less than 0.001 dB against 20 us (tt and ff_hot,
* both modes); the clock edges still get their own short steps.
.save v(out)
.control
set wr_singlescale
tran 10u 166m 0 50u
linearize v(out)
wrdata inject.txt v(out)
.endc
.end
