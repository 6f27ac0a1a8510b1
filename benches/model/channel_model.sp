Channel model in both modes, with the electrodes and load of the AC bench

* SUPPLY AND CONTROL PINS
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vwide wide 0 {vdd}
vlow low 0 0
vsettle settle 0 0
vinject inject 0 0

* ELECTRODES
vp ep half dc 0 ac 0.5
vn en half dc 0 ac 0.5 180
rep_w ep inp_w 10k
cep_w ep inp_w 47n
ren_w en inn_w 10k
cen_w en inn_w 47n
rep_l ep inp_l 10k
cep_l ep inp_l 47n
ren_l en inn_l 10k
cen_l en inn_l 47n

* DEVICES UNDER TEST
nwide inp_w inn_w out_w atb_w wide settle inject vdd 0 channel_model
nlow inp_l inn_l out_l atb_l low settle inject vdd 0 channel_model

* LOADS
rl_w out_w half 22k
cl_w out_w half 13.5p
ratb_w atb_w half 1meg
rl_l out_l half 22k
cl_l out_l half 13.5p
ratb_l atb_l half 1meg

* MEASUREMENTS
.control
op
ac dec 20 1m 1meg
wrdata model_wide.txt v(out_w)
wrdata model_low.txt v(out_l)
.endc
.end
