epistep sine, 32 points with 15 cycles at -1 dBFS
.include spice/epistep.spice
.include benches/fixture.spice

* 10 MS/s, first fall only takes EN in, then 32 conversions
.param period=100n high=20n
.param fin={15/32/period}
.param amplitude={0.5*10**(-1/20)*2*vref/2}
vclk clk_source 0 pulse(0 {vdd} 10n 0.2n 0.2n {high-0.2n} {period})
ven en_source 0 {vdd}
vpd pd_source 0 0
vinp vinp_source 0 sin({vcm} {amplitude} {fin} 0 0 17)
vinn vinn_source 0 sin({vcm} {-amplitude} {fin} 0 0 17)

.save v(clk) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(vsupply) i(vrefp_source)
.control
tran 0.1n 3312n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(clk) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(vsupply) i(vrefp_source)
.endc
.end
