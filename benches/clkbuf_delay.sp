clkbuf_delay: the clock buffer alone into the estimated ck tree, clk from a kit buffer

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tper=4n
.param tedge=50p
* ck tree of rolid_top: 210 fF of wire and 42 driver ck inputs of 39.1 fF each, the charge
* that one drawn rolid_driver's ck input takes on the rising ck at tt (benches/driver_ck_load.sp),
* tt, where the schematic driver's input was larger than at ss_hot and sf_cold (34.4, 36.5 fF)
.param cload=1.85p

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vddd_src vddd_src 0 {vddd}

* clk as the decoder's output stage gives it, as in the driver bench
vclk clk0 0 pulse(0 {vddd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
xbclk clk clk0 vddd_src 0 sg13g2_buf_16

xcb clk ck vdd vddd 0 rolid_clkbuf
cck ck 0 {cload}

.nodeset v(ck)=0 v(xcb.a)={vdd} v(xcb.b)=0 v(xcb.k)={vdd} v(xcb.ckb0)={vddd} v(xcb.ckd0)=0
.nodeset v(clk)=0 v(xcb.na)={vdd-0.5} v(xcb.pb)={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(clk) v(ck) v(vdd) v(vddd)
* three rising clk edges at 2, 6 and 10 ns; the first brings the buffer into its running state
tran 5p 13n 0 20p
wrdata clkbuf_tran.txt v(clk) v(ck) v(vdd) v(vddd)
.endc
.end
