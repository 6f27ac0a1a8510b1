* SUPPLY AND REFERENCE
* the inverters and iref have supplies of their own, so i(vdd) is the channel's alone
vdd vdd 0 pwl(0 0 20u {vdd})
vlogic logic 0 pwl(0 0 20u {vdd})
vrefsupply refsupply 0 pwl(0 0 20u {vdd})
iref refsupply iref pwl(0 0 20u 1u)
rref refsupply iref 100meg
vhalf half 0 pwl(0 0 20u {vdd/2})

.include channel_shared.inc
