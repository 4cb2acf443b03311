* bench around the converter

* supply and references, powered up from zero so that the operating point is trivial. the ramp
* is written in 0.1 ns steps because each corner is a breakpoint, which keeps the integrator's
* steps short while every latch and floating stack node settles
vsupply vdd_source 0 pwl(0 0 0.1n {vdd*0.02} 0.2n {vdd*0.04} 0.3n {vdd*0.06} 0.4n {vdd*0.08} 0.5n {vdd*0.10} 0.6n {vdd*0.12} 0.7n {vdd*0.14} 0.8n {vdd*0.16} 0.9n {vdd*0.18} 1.0n {vdd*0.20} 1.1n {vdd*0.22} 1.2n {vdd*0.24} 1.3n {vdd*0.26} 1.4n {vdd*0.28} 1.5n {vdd*0.30} 1.6n {vdd*0.32} 1.7n {vdd*0.34} 1.8n {vdd*0.36} 1.9n {vdd*0.38} 2.0n {vdd*0.40} 2.1n {vdd*0.42} 2.2n {vdd*0.44} 2.3n {vdd*0.46} 2.4n {vdd*0.48} 2.5n {vdd*0.50} 2.6n {vdd*0.52} 2.7n {vdd*0.54} 2.8n {vdd*0.56} 2.9n {vdd*0.58} 3.0n {vdd*0.60} 3.1n {vdd*0.62} 3.2n {vdd*0.64} 3.3n {vdd*0.66} 3.4n {vdd*0.68} 3.5n {vdd*0.70} 3.6n {vdd*0.72} 3.7n {vdd*0.74} 3.8n {vdd*0.76} 3.9n {vdd*0.78} 4.0n {vdd*0.80} 4.1n {vdd*0.82} 4.2n {vdd*0.84} 4.3n {vdd*0.86} 4.4n {vdd*0.88} 4.5n {vdd*0.90} 4.6n {vdd*0.92} 4.7n {vdd*0.94} 4.8n {vdd*0.96} 4.9n {vdd*0.98} 5.0n {vdd*1.00})
rsupply vdd_source vdd 1
vrefp_source vrefp_source 0 pwl(0 0 0.1n {vref*0.02} 0.2n {vref*0.04} 0.3n {vref*0.06} 0.4n {vref*0.08} 0.5n {vref*0.10} 0.6n {vref*0.12} 0.7n {vref*0.14} 0.8n {vref*0.16} 0.9n {vref*0.18} 1.0n {vref*0.20} 1.1n {vref*0.22} 1.2n {vref*0.24} 1.3n {vref*0.26} 1.4n {vref*0.28} 1.5n {vref*0.30} 1.6n {vref*0.32} 1.7n {vref*0.34} 1.8n {vref*0.36} 1.9n {vref*0.38} 2.0n {vref*0.40} 2.1n {vref*0.42} 2.2n {vref*0.44} 2.3n {vref*0.46} 2.4n {vref*0.48} 2.5n {vref*0.50} 2.6n {vref*0.52} 2.7n {vref*0.54} 2.8n {vref*0.56} 2.9n {vref*0.58} 3.0n {vref*0.60} 3.1n {vref*0.62} 3.2n {vref*0.64} 3.3n {vref*0.66} 3.4n {vref*0.68} 3.5n {vref*0.70} 3.6n {vref*0.72} 3.7n {vref*0.74} 3.8n {vref*0.76} 3.9n {vref*0.78} 4.0n {vref*0.80} 4.1n {vref*0.82} 4.2n {vref*0.84} 4.3n {vref*0.86} 4.4n {vref*0.88} 4.5n {vref*0.90} 4.6n {vref*0.92} 4.7n {vref*0.94} 4.8n {vref*0.96} 4.9n {vref*0.98} 5.0n {vref*1.00})
rrefp vrefp_source vrefp_wire 20
lrefp vrefp_wire vrefp 1n
vrefn_source vrefn_source 0 0
rrefn vrefn_source vrefn_wire 20
lrefn vrefn_wire vrefn 1n

* inputs through their source impedance
rinp vinp_source vinp 50
rinn vinn_source vinn 50
rclk clk_source clk 50
ren en_source en 50
rpd pd_source pd 50

xadc vinp vinn clk en pd vrefp vrefn d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 epistep

* outputs into standard-cell inputs
xload9 load9 d9 vdd 0 sg13g2_buf_1
xload8 load8 d8 vdd 0 sg13g2_buf_1
xload7 load7 d7 vdd 0 sg13g2_buf_1
xload6 load6 d6 vdd 0 sg13g2_buf_1
xload5 load5 d5 vdd 0 sg13g2_buf_1
xload4 load4 d4 vdd 0 sg13g2_buf_1
xload3 load3 d3 vdd 0 sg13g2_buf_1
xload2 load2 d2 vdd 0 sg13g2_buf_1
xload1 load1 d1 vdd 0 sg13g2_buf_1
xload0 load0 d0 vdd 0 sg13g2_buf_1
xloaddone loaddone done vdd 0 sg13g2_buf_1
