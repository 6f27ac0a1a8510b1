Common-mode rejection of the channel at 50 Hz
* MODELS AND CELLS
.include ../spice/biopreamp.spice
.param mode_level={mode}
.param settle_level=0
.include channel_static.inc
.include settle_state.inc

* ELECTRODES
vp ep half dc 0 ac 0.5
vn en half dc 0 ac 0.5 180
rep ep inp 10k
cep ep inp 47n
ren en inn 10k
cen en inn 47n

* DEVICE UNDER TEST
xdut inp inn out out atb iref mode settle short_en inject_en monitor_en vdd 0 channel

* MEASUREMENTS
.control
ac lin 1 50 50
wrdata differential.txt v(out) v(ep)-v(en)
alter vn acphase = 0
ac lin 1 50 50
wrdata common.txt v(out) (v(ep)+v(en))/2
.endc
.end
