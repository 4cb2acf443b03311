epistep wake from power-down, released at the worst CLK phases
.include spice/epistep.spice
.include benches/fixture.spice

* clock rises at 10 ns + k 100 ns and falls 20 ns later
vclk clk_source 0 pulse(0 {vdd} 10n 0.2n 0.2n 19.8n 100n)

* burst a: PD released 2 ns before the fall at 1030 ns, EN already high
* burst b: EN raised 1 ns after the fall at 3030 ns, after a second power-down
vpd pd_source 0 pwl(0 {vdd} 1027.9n {vdd} 1028.1n 0 1809.9n 0 1810.1n {vdd} 2499.9n {vdd} 2500.1n 0)
ven en_source 0 pwl(0 {vdd} 1849.9n {vdd} 1850.1n 0 3030.9n 0 3031.1n {vdd})

* a fixed input, code near 666
vinp vinp_source 0 {vcm+0.15}
vinn vinn_source 0 {vcm-0.15}

.save v(clk) v(done) v(pd) v(en) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.control
tran 0.1n 3812n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(clk) v(done) v(pd) v(en) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
