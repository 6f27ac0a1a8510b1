Input-referred noise of the channel
* MODELS AND CELLS
.include ../spice/biopreamp.spice
.param mode_level={mode}

.param settle_level=0
.include channel_static.inc
.include settle_state.inc

* ELECTRODES
* noiseless, so the figure is the channel's own
vin ep half dc 0 ac 1
rep ep inp 10k noisy=0
cep ep inp 47n
ren half inn 10k noisy=0
cen half inn 47n

* DEVICE UNDER TEST
xdut inp inn out out atb iref mode settle short_en inject_en monitor_en vdd 0 channel

* JUNCTION NOISE
* BSIM4 junctions are silent in ngspice. Each loop below carries the thermal noise current of a
* 1 TOhm resistor, and its copy into p or n is scaled after the operating point to 4kT n G of the
* junctions on that node. The loops carry no signal current, so gain and bias are untouched.
rjp jp 0 1e12
vjp jp 0 0
fjp xdut.vcm xdut.p vjp 0
rjn jn 0 1e12
vjn jn 0 0
fjn xdut.vcm xdut.n vjn 0
* the same for the inner node x of each feedback element, whose two junctions face its wells
rjxp jxp 0 1e12
vjxp jxp 0 0
fjxp xdut.vcm xdut.xprp.x vjxp 0
rjxn jxn 0 1e12
vjxn jxn 0 0
fjxn xdut.vcm xdut.xprn.x vjxn 0

* MEASUREMENTS
.csparam fstop = {250 + 1750*mode_level}
.csparam points = {2*(250 + 1750*mode_level)}
.control
op
let emission = 1.08
let gjp = @m.xdut.xprp.xma.msky130_fd_pr__pfet_01v8_lvt[gbd] + @m.xdut.xsetp.xs1a.msky130_fd_pr__pfet_01v8_lvt[gbd] + @m.xdut.xsetp.xs1b.msky130_fd_pr__pfet_01v8_lvt[gbd] + @m.xdut.xsetp.xs1c.msky130_fd_pr__pfet_01v8_lvt[gbd] + @m.xdut.xsetp.xs1d.msky130_fd_pr__pfet_01v8_lvt[gbd] + @m.xdut.xrestore.xap.msky130_fd_pr__pfet_01v8_lvt[gbd]
let gjn = @m.xdut.xprn.xma.msky130_fd_pr__pfet_01v8_lvt[gbd] + @m.xdut.xsetn.xs1a.msky130_fd_pr__pfet_01v8_lvt[gbd] + @m.xdut.xsetn.xs1b.msky130_fd_pr__pfet_01v8_lvt[gbd] + @m.xdut.xsetn.xs1c.msky130_fd_pr__pfet_01v8_lvt[gbd] + @m.xdut.xsetn.xs1d.msky130_fd_pr__pfet_01v8_lvt[gbd] + @m.xdut.xrestore.xan.msky130_fd_pr__pfet_01v8_lvt[gbd]
let gjxp = @m.xdut.xprp.xma.msky130_fd_pr__pfet_01v8_lvt[gbs] + @m.xdut.xprp.xmb.msky130_fd_pr__pfet_01v8_lvt[gbd]
let gjxn = @m.xdut.xprn.xma.msky130_fd_pr__pfet_01v8_lvt[gbs] + @m.xdut.xprn.xmb.msky130_fd_pr__pfet_01v8_lvt[gbd]
let kjp = sqrt(emission*gjp*1e12)
let kjn = sqrt(emission*gjn*1e12)
let kjxp = sqrt(emission*gjxp*1e12)
let kjxn = sqrt(emission*gjxn*1e12)
alter fjp gain = $&kjp
alter fjn gain = $&kjn
alter fjxp gain = $&kjxp
alter fjxn gain = $&kjxn
let gjpps = gjp*1e12
let gjnps = gjn*1e12
echo "junction_p_ps = $&gjpps"
echo "junction_n_ps = $&gjnps"
let gjxnps = gjxn*1e12
echo "junction_x_ps = $&gjxnps"
echo "noise_band_hz = $&fstop"
* linear points so the sweep ends exactly on the band edge, where ngspice's totals stop
noise v(out) vin lin $&points 0.5 $&fstop 1
setplot noise2
print all > contributors.txt
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
