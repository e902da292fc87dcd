* shelteredsigma modulator

.subckt modulator vdd vss vref clk inp inn tm apos aneg por_n chop_en dout

* clock phases and bias
xclock vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
xbias vdd vss ib1 ib2 bias
xchop vdd vss p1 por_n chop_en ch1 ch1b ch2 ch2b chopclock

* loop
xinteg1 vdd vss vref inp inn p1 p1b p1e p1eb p2 p2b p2e p2eb ch1 ch1b ch2 ch2b y yb tm_int apos_int aneg_int ib1
+ out1p out1n sum1p sum1n cmc1 integ1
xinteg2 vdd vss vref out1p out1n p1 p1b p1e p1eb p2 p2b p2e p2eb y yb ib2
+ out2p out2n sum2p sum2n cmc2 integ2
xquant vdd vss out2p out2n p1 y yb comparator

* output and test-control buffers
xbuffer_dout y vss vss vdd vdd dout sky130_fd_sc_hd__buf_2
xbuffer_tm tm vss vss vdd vdd tm_int sky130_fd_sc_hd__buf_1
xbuffer_apos apos vss vss vdd vdd apos_int sky130_fd_sc_hd__buf_1
xbuffer_aneg aneg vss vss vdd vdd aneg_int sky130_fd_sc_hd__buf_1

* estimated wire loads, dropped once the top level is drawn
cwire_p1 p1 vss 30f
cwire_p1b p1b vss 30f
cwire_p1e p1e vss 30f
cwire_p1eb p1eb vss 30f
cwire_p2 p2 vss 30f
cwire_p2b p2b vss 30f
cwire_p2e p2e vss 30f
cwire_p2eb p2eb vss 30f
cwire_ch1 ch1 vss 30f
cwire_ch1b ch1b vss 30f
cwire_ch2 ch2 vss 30f
cwire_ch2b ch2b vss 30f
cwire_y y vss 15f
cwire_yb yb vss 15f
cwire_out1p out1p vss 10f
cwire_out1n out1n vss 10f
cwire_out2p out2p vss 10f
cwire_out2n out2n vss 10f
cwire_ib1 ib1 vss 10f
cwire_ib2 ib2 vss 10f

.ends modulator
