Loop gain of the channel at the op-amp output, Tian's method
* MODELS AND CELLS
.include ../spice/biopreamp.spice
.param mode_level=1 settle_level=0
.csparam supply = {vdd}
.include channel_static.inc
.include settle_state.inc

* ELECTRODES
rep half inp 10k
cep half inp 47n
ren half inn 10k
cen half inn 47n

* DEVICE UNDER TEST
xdut inp inn amp_out out atb iref mode settle short_en inject_en monitor_en vdd 0 channel

* TIAN PROBE
* plus side on the op-amp output, minus side on the loads and the feedback network
vi amp_out out dc 0 ac 1
ii 0 amp_out dc 0 ac 0

* MEASUREMENTS
* each state (mode, settle) runs the voltage and the current injection in turn
* With settle asserted the channel's distributor forces the low-power currents whatever the mode
* pin says, so the settle rows see the currents at which the settle loop runs.
.control
foreach settle_state 0 1
  foreach mode_state 1 0
    let mode_v = $mode_state*supply
    let settle_v = $settle_state*supply
    alter vmodesrc dc = $&mode_v
    alter vsettlesrc dc = $&settle_v
    alter vi ac = 1
    alter ii ac = 0
    ac dec 20 1 100meg
    set vinj = $curplot
    alter vi ac = 0
    alter ii ac = 1
    ac dec 20 1 100meg
    set iinj = $curplot
    wrdata tian_mode{$mode_state}_settle{$settle_state}.txt {$vinj}.v(amp_out) {$vinj}.i(vi) {$iinj}.v(amp_out) {$iinj}.i(vi)
  end
end
.endc
.end
