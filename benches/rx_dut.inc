* ------------------------------------------------------------------------------
* rx_dut.inc  receiver under test with its output loads
* ------------------------------------------------------------------------------
xdut    rfin clkp clkn bias_en cmfb_en precharge lo_run ioutp ioutn qoutp qoutn vdd 0 rx_top
cloadip ioutp 0 1p
cloadin ioutn 0 1p
cloadqp qoutp 0 1p
cloadqn qoutn 0 1p
rloadip ioutp 0 10k
rloadin ioutn 0 10k
rloadqp qoutp 0 10k
rloadqn qoutn 0 10k
