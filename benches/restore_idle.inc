* RESTORE IDLE
* The restore block's element gates held where its ramps leave them, at the rails, as after every
* restore phase. The operating point would otherwise find the gates at their reset levels, since
* the ramps run for hundreds of milliseconds.
vrestoreidlen xdut.xrestore.gn 0 0
vrestoreidlep xdut.xrestore.gp 0 {vdd}
