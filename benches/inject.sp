Test injection through atb against an electrode step, whole channel with its register held
* MODELS AND CELLS
.include ../spice/biopreamp.spice
.include channel_held.inc

* LOGIC INPUTS
* The register is held, with its outputs where its frames leave them: settle follows rst_n,
* released at 220 us; the bias monitor frame that starts at 155 ms sets monitor_en on its last
* clock edge, 1.351 us in, and the inject frame that starts at 156.2 ms swaps it for inject_en.
* The function bench loads these frames into the register itself.
vmodesrc modesrc 0 pwl(0 0 20u {mode*vdd})
vsettlesrc settlesrc 0 pwl(0 {vdd} 220u {vdd} 220.001u 0)
vshortsrc shortsrc 0 0
vmonitorsrc monitorsrc 0 pwl(0 0 155.001351m 0 155.001352m {vdd} 156.201351m {vdd} 156.201352m 0)
vinjectsrc injectsrc 0 pwl(0 0 156.201351m 0 156.201352m {vdd})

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
* both modes), and 250 us by less than 0.002 dB against 50 us at the five corners in both modes,
* in two thirds of the time; the enable edges still get their own short steps.
.save v(out)
.control
set wr_singlescale
tran 10u 166m 0 250u
linearize v(out)
wrdata inject.txt v(out)
.endc
.end
