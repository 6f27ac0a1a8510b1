* SOLVER
* At the default reltol the register's flops drop bits (at ff_hot even with 100 ns steps), and a
* frame then never loads. The same setting keeps the charge error on p and n, which reached 30 mV
* of output offset, out of the figures. Gear keeps trapezoidal ringing off the logic nets and i(vdd).
.option method=gear reltol=1e-4

* LOGIC INPUT DRIVERS
* each deck drives modesrc, rstsrc, clksrc and datasrc
xmode1 modesrc 0 0 logic logic modeb sky130_fd_sc_hd__inv_1
xmode2 modeb 0 0 logic logic mode sky130_fd_sc_hd__inv_1
xrst1 rstsrc 0 0 logic logic rstb sky130_fd_sc_hd__inv_1
xrst2 rstb 0 0 logic logic rst_n sky130_fd_sc_hd__inv_1
xclk1 clksrc 0 0 logic logic clkb sky130_fd_sc_hd__inv_1
xclk2 clkb 0 0 logic logic test_clk sky130_fd_sc_hd__inv_1
xdata1 datasrc 0 0 logic logic datab sky130_fd_sc_hd__inv_1
xdata2 datab 0 0 logic logic test_data sky130_fd_sc_hd__inv_1

* One register frame at 10 MHz, key first. Data change with the falling clock edge, and the
* clock idles low. Frames in series add up on one pin.
.subckt frame clk clkref data dataref start=0 settle=0 mode1=0 mode0=0
vclk clk clkref pwl(0 0
+ 50n 0 51n {vdd} 100n {vdd} 101n 0
+ 150n 0 151n {vdd} 200n {vdd} 201n 0
+ 250n 0 251n {vdd} 300n {vdd} 301n 0
+ 350n 0 351n {vdd} 400n {vdd} 401n 0
+ 450n 0 451n {vdd} 500n {vdd} 501n 0
+ 550n 0 551n {vdd} 600n {vdd} 601n 0
+ 650n 0 651n {vdd} 700n {vdd} 701n 0
+ 750n 0 751n {vdd} 800n {vdd} 801n 0
+ 850n 0 851n {vdd} 900n {vdd} 901n 0
+ 950n 0 951n {vdd} 1000n {vdd} 1001n 0
+ 1050n 0 1051n {vdd} 1100n {vdd} 1101n 0
+ 1150n 0 1151n {vdd} 1200n {vdd} 1201n 0
+ 1250n 0 1251n {vdd} 1300n {vdd} 1301n 0
+ 1350n 0 1351n {vdd} 1400n {vdd} 1401n 0) td={start}
* key 8'hA6, then settle, mode[1], mode[0] and their complements
vdata data dataref pwl(0 0
+ 1n {vdd} 100n {vdd} 101n 0 200n 0 201n {vdd} 300n {vdd} 301n 0
+ 500n 0 501n {vdd} 700n {vdd} 701n 0
+ 800n 0 801n {settle*vdd} 900n {settle*vdd} 901n {mode1*vdd}
+ 1000n {mode1*vdd} 1001n {mode0*vdd} 1100n {mode0*vdd} 1101n {(1-settle)*vdd}
+ 1200n {(1-settle)*vdd} 1201n {(1-mode1)*vdd} 1300n {(1-mode1)*vdd} 1301n {(1-mode0)*vdd}
+ 1400n {(1-mode0)*vdd} 1401n 0) td={start}
.ends

* DEVICE UNDER TEST
xdut inp inn out atb iref mode test_clk test_data rst_n vdd 0 biopreamp

* LOAD
rl out half 22k
cl out half 13.5p
